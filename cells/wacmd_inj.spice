* wacmd_inj: injection pulse generator and REFD replica (release 0.1, first cut)
*
* What it does: on each rising edge of REF it makes INJ, a rail-to-rail (0..VRING) pulse of
* 80..150 ps that drives the gate of the nMOS injection switch across the ring's stage 1 outputs.
*   D2  = REF delayed through three inverting stages (RB, D1, D2): falls after REF's rise. Its
*         one slow edge (D1's rise) is a pMOS charging gate loads, which spreads least over the
*         corners in this kit (measured: a pMOS edge ~1.2-1.5x ff_cold to ss_hot, nMOS ~2x).
*   PB  = NAND2(REF, D2): low for the pulse, from REF's rise to D2's fall. Shared by INJ and
*         the replica, so the pulse itself has no mismatch between them.
*   INJ = NOR2(PB, ENB) = NOT(PB) AND EN: EN = 0 holds INJ low.
* REFD = REF delayed through the pulse's own chain to its end: X = NOT NOT D2 falls on the D2
* edge that makes INJ fall (the lock point is near the pulse's trailing edge, review F1/F3), then the REFD
* driver. The delay after INJ's fall is short: it was set in the closed loop (loop bench) so
* that the PLL's aim, through the divider's clock-to-DIV, the PFD's offset and the shadow's
* skew, meets the injection's lock point. TRIM (T2 T1 T0, binary-weighted loads on X, ~8 ps a
* step, code 4 nominal) moves it. REFD is not gated by EN: the PFD needs it with injection off
* (band search, PLL_ACQ).
*
* Ports: VRING (quiet ring rail, supply of the whole cell), VSS, REF (0..VDD, VDD = VRING+0.2 V),
*        EN (0/VDD), T0 T1 T2 (trim, 0/VDD, T0 LSB), INJ (0..VRING pulse; load: the ring's
*        W=4 L=0.15 nMOS switch gate + ~10 fF wire), REFD (0..VRING, to the PFD's REF input,
*        ~5 fF, PFD on VDD).
* Budget (shared/architecture.md): injector 0.5 mW at tt, 100 MHz REF; INJ-to-REFD mismatch
*        3 sigma <= 7 ps; its share of random jitter (with the REF path) 2.5 ps rms; ripple 2 ps.
* Inputs at VDD levels: a pMOS on VRING with its gate at VDD has Vgs = +0.2 V, i.e. off.
* Wire loads Cw...: floorplan sketch of a ~30 um x 15 um block, ~0.1 fF/um plus fan-out.

.subckt wacmd_inj VRING VSS REF EN T0 T1 T2 INJ REFD

* ---- input stage: RB = NOT(REF), falls on REF's rise; starts the width chain
* 2x min n: modest load on the REF driver; RB's fall is a fast nMOS edge
XMI1N RB REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* p twice n: balanced edges
XMI1P RB REF VRING VRING sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
* wire load, floorplan sketch
Cw1 RB VSS 1f

* ---- enable: ENB = NOT(EN), static
* minimum: static signal (EN at VDD levels)
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* minimum: static signal
XMENP ENB EN VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* wire load, floorplan sketch
Cw2 ENB VSS 1f

* ---- pulse-width chain: RB falls -> D1 rises (slow, pMOS) -> D2 falls (fast, strong nMOS)
* D1's pMOS: its rise into D2's gate is most of INJ's width (a pMOS edge: small corner spread);
* W = 1.8 sets the width to ~120 ps at tt
XMD1P D1 RB VRING VRING sky130_fd_pr__pfet_01v8 W=1.8 L=0.15
* n resets D1 after REF falls, not timed; minimum
XMD1N D1 RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* strong n (W = 8): D2 falls as soon as D1 crosses its low threshold (a short nMOS edge)
XMD2N D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15
* p resets D2 after REF falls, not timed
XMD2P D2 D1 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* wire load, floorplan sketch
Cw3 D1 VSS 1f
* wire load, floorplan sketch (D2 runs to the NAND2 and K1)
Cw4 D2 VSS 1.5f

* ---- pulse gate PB = NAND2(REF, D2), shared by INJ and the replica. REF comes straight in at
* VDD levels, so INJ rises only two stages after REF (the path subtracted from the width).
* REF at the top (the late rising input nearest PB); W = 5 for the 2-stack into PB's load
* (44 um of NOR2 gates, roughly 60 fF)
XMG1N PB REF G1 VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
* D2 at the bottom; as the top device
XMG2N G1 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
* pull-up on REF: resets PB after REF falls, not timed
XMG1P PB REF VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* pull-up on D2: ends the pulse (PB rises into both NOR2 drivers); a pMOS edge, W = 5 for speed
XMG2P PB D2 VRING VRING sky130_fd_pr__pfet_01v8 W=5 L=0.15
* wire load, floorplan sketch (PB runs to both NOR2 drivers)
Cw5 PB VSS 2f

* ---- INJ driver: NOR2(PB, ENB). Series pMOS: ENB header at the rail (static), PB at the output.
* header, on while EN = 1; W = 12 (series pair, as the PB pMOS)
XMJ1P J1 ENB VRING VRING sky130_fd_pr__pfet_01v8 W=12 L=0.15
* PB pMOS: INJ's rise (~40 ps 20-80% at tt into ~25 fF); W = 12 for the series pair
XMJ2P INJ PB J1 VRING sky130_fd_pr__pfet_01v8 W=12 L=0.15
* PB nMOS: INJ's fall, the edge that REFD replicates; W = 10: short nMOS edge, small mismatch
XMJ1N INJ PB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
* ENB nMOS: holds INJ low when EN = 0; W = 5 keeps the coupled bump from PB at ~40 mV pp
XMJ2N INJ ENB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
* wire load, floorplan sketch (internal node of the series pair)
Cw6 J1 VSS 0.5f

* ---- REFD edge former: K1 = NOT D2, X = NOT K1 with the trim load, then the REFD driver. D2's
* fall is the edge that ends the pulse (PB, then INJ, fall one and two gates after it), so REFD
* shares the pulse's delay chain (RB, D1, D2) and follows its trailing edge over the corners.
* REFD rises about 25 ps after INJ's fall at tt, where the loop bench found the PLL's aim
* (through the divider's clock-to-DIV, the PFD's own offset and the shadow's skew) meets the
* injection's lock point (design notes, release 0.1: REFD moved about 129 ps earlier than the
* first cut's). REFD is REF delayed (K1 low from REF's fall on): no gating, no glitch; its fall
* is not timed.
* K1 n: K1's fall after REF's fall, not timed; minimum
XMK1N K1 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
* K1 p: K1's timed rise on D2's fall; W = 5: fast, a light load on D2 (driven by W = 8)
XMK1P K1 D2 VRING VRING sky130_fd_pr__pfet_01v8 W=5 L=0.15
* wire load, floorplan sketch
Cw9 K1 VSS 1f
* X n: X's timed fall into the trim load; L = 0.3 for match (a small nMOS at L = 0.15
* mismatches ~30 mV in this kit); W = 6 sets REFD's place (the loop bench's alignment)
XMX1N X K1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.3
* X p: resets X after REF's fall, not timed; W = 2: recharges the trim load within REF's low half
XMX1P X K1 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=0.15
* REFD driver n: REFD's fall, not timed; small, a light load on X
XMT3N REFD X VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
* REFD driver p: REFD's timed rise into ~5 fF PFD input + wire; W = 5 for small mismatch
XMT3P REFD X VRING VRING sky130_fd_pr__pfet_01v8 W=5 L=0.15
* wire load, floorplan sketch
Cw13 X VSS 1f

* ---- TRIM: binary-weighted switched MIM loads on X; T0 1 unit, T1 2, T2 4 (code 4 nominal)
* T0 switch: nMOS, gate at VDD level; L = 0.3 for mismatch, W = 3 so that its on-resistance
* lets the unit cap load X (step ~6 ps at tt, over 4 ps at ff_cold: X's pull-down is strong)
XMS0 X T0 C0 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3
* T0 unit load: 3 um x 1.6 um MIM (~10 fF), linear over the swing
XC0 C0 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.6
* T1 switch: 2 units (2x the T0 switch)
XMS1 X T1 C1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.3
* T1 load: unit MIM (units, not one larger plate: binary weights)
XC1A C1 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.6
* T1 load, second unit
XC1B C1 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.6
* T2 switch: 4 units (4x the T0 switch)
XMS2 X T2 C2 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3
* T2 load: unit MIM
XC2A C2 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.6
* T2 load, second unit
XC2B C2 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.6
* T2 load, third unit
XC2C C2 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.6
* T2 load, fourth unit
XC2D C2 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.6

.ends wacmd_inj
