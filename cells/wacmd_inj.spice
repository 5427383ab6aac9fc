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
*   RF  = NOR2(PB, 0): the replica driver, a copy of INJ's driver with its enable tied on and a
*         copy of INJ's load; RF falls when INJ falls (review F1/F3: the lock point is near the
*         pulse's trailing edge), with or without EN.
* REFD = REF delayed to INJ's fall and then by the t_div section (replica of the divider's
* clock-to-DIV delay, first cut 150 ps at tt, to be fixed at integration): Y = NOR2(RF, K2)
* rises when RF falls, E2 falls with the binary-weighted trim load (T2 T1 T0, ~8 ps a step,
* code 4 nominal), then the REFD driver. REFD is not gated by EN: the PFD needs it with
* injection off (band search, PLL_ACQ).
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

* ---- replica driver RF = NOR2(PB, 0): a copy of the INJ driver with its enable tied on, and a
* copy of INJ's load. RF falls when INJ falls.
* copy of XMJ1P, gate tied on
XMR1P R1 VSS VRING VRING sky130_fd_pr__pfet_01v8 W=12 L=0.15
* copy of XMJ2P
XMR2P RF PB R1 VRING sky130_fd_pr__pfet_01v8 W=12 L=0.15
* copy of XMJ1N: makes the replica edge
XMR1N RF PB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
* copy of XMJ2N, gate tied off, kept for its drain load
XMR2N RF VSS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
* copy of the injection switch's gate: W = 4 L = 0.15 less the NOR2 input (~4.4 um of gate)
* that RF also drives; W = 1.5 brings RF's fall within 2 ps of INJ's at every corner
XMRL VSS RF VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* wire load, floorplan sketch (copy of J1's)
Cw7 R1 VSS 0.5f
* wire load, floorplan sketch: copy of INJ's ~10 fF wire to the ring (a dummy wire)
Cw8 RF VSS 10f

* ---- REFD edge former: Y = NOR2(RF, K2) rises when RF falls. K2 = D2 delayed by two fast
* inverters: it falls well after RF has risen (no glitch at RF's rise) and well before RF falls,
* and returns high after REF's fall, which drops Y (REFD's fall is not timed).
* K1 n: resets K1 after REF's fall, not timed
XMK1N K1 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
* K1 p: strong (W = 3), rises fast off D2's fall
XMK1P K1 D2 VRING VRING sky130_fd_pr__pfet_01v8 W=3 L=0.15
* K2 n: strong (W = 3), falls fast into the NOR2
XMK2N K2 K1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15
* K2 p: resets K2 after REF's fall, not timed
XMK2P K2 K1 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* wire load, floorplan sketch
Cw9 K1 VSS 1f
* wire load, floorplan sketch
Cw10 K2 VSS 1f

* ---- t_div section: replica of the divider's clock-to-DIV delay, first cut 150 ps at tt with
* trim code 4 (to be fixed at integration): RF falls -> Y rises (NOR2) -> E2 falls (trim load)
* -> REFD rises.
* NOR2 pMOS on K2, at the rail side of the series pair (K2 is low first); W = 4 for the pair
XMY1P Y1 K2 VRING VRING sky130_fd_pr__pfet_01v8 W=4 L=0.15
* NOR2 pMOS on RF, at the output side (the late input nearest Y); W = 4: Y's timed rise
XMY2P Y RF Y1 VRING sky130_fd_pr__pfet_01v8 W=4 L=0.15
* NOR2 nMOS on RF: minimum, light load on RF
XMY1N Y RF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* NOR2 nMOS on K2: drops Y after REF's fall
XMY2N Y K2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* E2 n: pulls E2 down into the trim load (the step is ~8 ps); L = 0.3, W = 2: a small nMOS at
* L = 0.15 mismatches ~30 mV in this kit, this one ~6 mV (INJ-to-REFD 3 sigma <= 7 ps)
XMT2N E2 Y VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3
* E2 p: resets E2 after REF's fall, not timed; small, a light load on Y
XMT2P E2 Y VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* REFD driver n: REFD's fall, not timed; small, a light load on E2
XMT3N REFD E2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
* REFD driver p: REFD's timed rise into ~5 fF PFD input + wire; W = 5 for small mismatch
XMT3P REFD E2 VRING VRING sky130_fd_pr__pfet_01v8 W=5 L=0.15
* wire load, floorplan sketch
Cw11 Y1 VSS 0.5f
* wire load, floorplan sketch
Cw12 Y VSS 1f
* wire load, floorplan sketch
Cw13 E2 VSS 1f

* ---- TRIM: binary-weighted switched MIM loads on E2; T0 1 unit, T1 2, T2 4 (code 4 nominal)
* T0 switch: nMOS, gate at VDD level; L = 0.3 for mismatch, W = 1.5 so that its on-resistance
* lets the unit cap load E2 (step ~8 ps at tt)
XMS0 E2 T0 C0 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3
* T0 unit load: 1 um x 1.6 um MIM (~4 fF), linear over the swing
XC0 C0 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1.6
* T1 switch: 2 units (2x the T0 switch)
XMS1 E2 T1 C1 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3
* T1 load: unit MIM (units, not one larger plate: binary weights)
XC1A C1 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1.6
* T1 load, second unit
XC1B C1 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1.6
* T2 switch: 4 units (4x the T0 switch)
XMS2 E2 T2 C2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.3
* T2 load: unit MIM
XC2A C2 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1.6
* T2 load, second unit
XC2B C2 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1.6
* T2 load, third unit
XC2C C2 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1.6
* T2 load, fourth unit
XC2D C2 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1.6

.ends wacmd_inj
