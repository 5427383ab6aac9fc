* wacmd_inj: injection pulse and REFD replica

.subckt wacmd_inj VRING VSS REF EN T0 T1 T2 INJ REFD

* ---- input stage: RB = NOT(REF), falls on REF's rise; starts the width chain
* 2x min n: modest load on the REF driver; RB's fall is a fast nMOS edge
XMI1N RB REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* p twice n: balanced edges
XMI1P RB REF VRING VRING sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* wire load, floorplan sketch
Cw1 RB VSS 1f

* ---- enable: ENB = NOT(EN), static
* minimum: static signal (EN at VDD levels)
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum: static signal
XMENP ENB EN VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* wire load, floorplan sketch
Cw2 ENB VSS 1f

* ---- pulse-width chain: RB falls -> D1 rises (slow, pMOS) -> D2 falls (fast, strong nMOS)
* D1's pMOS: its rise into D2's gate is most of INJ's width (a pMOS edge: small corner spread);
* W = 1.4 sets the width to about 115 ps at tt
XMD1P D1 RB VRING VRING sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 AD=0.406 AS=0.406 PD=3.38 PS=3.38
* n resets D1 after REF falls, not timed; minimum
XMD1N D1 RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* strong n (W = 8): D2 falls as soon as D1 crosses its low threshold (a short nMOS edge)
XMD2N D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* p resets D2 after REF falls, not timed
XMD2P D2 D1 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* wire load, floorplan sketch
Cw3 D1 VSS 1f
* wire load, floorplan sketch (D2 runs to the NAND2 and K1)
Cw4 D2 VSS 1.5f

* ---- pulse gate PB = NAND2(REF, D2), shared by INJ and the replica. REF comes straight in at
* VDD levels, so INJ rises only two stages after REF (the path subtracted from the width).
* REF at the top (the late rising input nearest PB); W = 5 for the 2-stack into PB's load
* (44 um of NOR2 gates, roughly 60 fF)
XMG1N PB REF G1 VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* D2 at the bottom; as the top device
XMG2N G1 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* pull-up on REF: resets PB after REF falls, not timed
XMG1P PB REF VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* pull-up on D2: ends the pulse (PB rises into both NOR2 drivers); W = 8: a steep PB, so the
* NOR2's threshold mismatch moves INJ's fall little (INJ-to-REFD match)
XMG2P PB D2 VRING VRING sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* wire load, floorplan sketch (PB runs to both NOR2 drivers)
Cw5 PB VSS 2f

* ---- INJ driver: NOR2(PB, ENB). Series pMOS: ENB header at the rail (static), PB at the output.
* header, on while EN = 1; W = 12 (series pair, as the PB pMOS)
XMJ1P J1 ENB VRING VRING sky130_fd_pr__pfet_01v8 W=12 L=0.15 AD=3.48 AS=3.48 PD=24.58 PS=24.58
* PB pMOS: INJ's rise (~40 ps 20-80% at tt into ~25 fF); W = 12 for the series pair
XMJ2P INJ PB J1 VRING sky130_fd_pr__pfet_01v8 W=12 L=0.15 AD=3.48 AS=3.48 PD=24.58 PS=24.58
* PB nMOS: INJ's fall (the pulse's trailing edge); W = 10: short nMOS edge, small mismatch
XMJ1N INJ PB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 AD=2.9 AS=2.9 PD=20.58 PS=20.58
* ENB nMOS: holds INJ low when EN = 0; W = 5 keeps the coupled bump from PB at ~40 mV pp
XMJ2N INJ ENB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* wire load, floorplan sketch (internal node of the series pair)
Cw6 J1 VSS 0.5f

* ---- REFD edge former: K1 = NOT D2, X = NOT K1 with the trim load. D2's fall ends the pulse
* (PB, then INJ, fall one and two gates after it), so REFD shares the pulse's chain (RB, D1, D2)
* and follows its trailing edge over the corners. K1 low from REF's fall on: no glitch.
* K1 n: K1's fall after REF's fall, not timed; minimum
XMK1N K1 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* K1 p: K1's timed rise on D2's fall; W = 5.5: fast, a light load on D2 (driven by W = 8); with
* the DXR MIM below it sets the aim's split over the corners (tt against ss_hot)
XMK1P K1 D2 VRING VRING sky130_fd_pr__pfet_01v8 W=5.5 L=0.15 AD=1.595 AS=1.595 PD=11.58 PS=11.58
* wire load, floorplan sketch
Cw9 K1 VSS 1f
* X n: X's timed fall into the trim load; L = 0.3 for match (a small nMOS at L = 0.15
* mismatches ~30 mV in this kit); W = 7.5 sets the trim step (about 5 ps at ff_cold, 10 at
* ss_hot) and X's share of REFD's spread over the corners
XMX1N X K1 VSS VSS sky130_fd_pr__nfet_01v8 W=7.5 L=0.3 AD=2.175 AS=2.175 PD=15.58 PS=15.58
* X p: resets X after REF's fall, not timed; W = 2: recharges the trim load within REF's low half
XMX1P X K1 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* wire load, floorplan sketch
Cw13 X VSS 1f

* ---- replica of the shadow buffer's output inverter: SHR = NOT X (the ring's SHP)
* SHR p: SHR's timed rise; W = 6.7 with the n below places REFD and sets SHR's threshold, where
* the trim loads act
XRO1P SHR X VRING VRING sky130_fd_pr__pfet_01v8 W=6.7 L=0.15 AD=1.943 AS=1.943 PD=13.98 PS=13.98
* SHR n: resets SHR after REF's fall, not timed; W = 2 keeps SHR's threshold low on X's fall
XRO1N SHR X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* wire load, floorplan sketch
Cw_shr SHR VSS 2f
* the divider's clock-input gates on CKP, twice: its selector nMOS (W = 1)
XLD1 VSS SHR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* the selector's pull-up pMOS (W = 0.84), twice
XLD2 VRING SHR VRING VRING sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* the SELP latch's clock pMOS (W = 0.84), twice
XLD3 VRING SHR VRING VRING sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* the divider's CKPB inverter, as an inverter: its output swings against SHR, so its gate loads
* SHR more than a tied device would. The divider's CKP load grew 0.38-0.39 fF with it (6.49 ->
* 6.87 fF at tt); n and p W = 1.03 (not twice 0.42) make the replica's loads grow twice that,
* 0.75-0.77 fF at every corner; its nMOS
XLD4 SKB SHR VSS VSS sky130_fd_pr__nfet_01v8 W=1.03 L=0.15 AD=0.2987 AS=0.2987 PD=2.64 PS=2.64
* its pMOS, W = 1.03 (on VRING: the divider's is on VDD)
XLD5 SKB SHR VRING VRING sky130_fd_pr__pfet_01v8 W=1.03 L=0.15 AD=0.2987 AS=0.2987 PD=2.64 PS=2.64
* CKPB's loads, twice: the SELP latch's clock nMOS (W = 0.42)
XLD7 VSS SKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* and its keeper's clock pMOS (W = 0.42)
XLD8 VRING SKB VRING VRING sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* wire load: twice the divider's 0.5 fF on CKPB
Cw_skb SKB VSS 1f
* the output gate's pull-up on CKP (W = 0.84), twice
XLD6 VRING SHR VRING VRING sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94

* ---- replica of the divider's set gate: DXR = NOT SHR through a three-high stack (DIVX)
* top nMOS on SHR: DXR's timed fall; L = 0.3 for match (about half the threshold spread of
* L = 0.15 at this area), W = 4 for about the divider's set delay
XRX1 DXR SHR dxa VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* middle nMOS, always on (the divider's SELP, W = 1.5), twice
XRX2 dxa VRING dxg VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* bottom nMOS, always on (the divider's G, W = 2), twice
XRX3 dxg VRING VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* pull-up on SHR: twice the divider's W = 0.84 on CKP; resets DXR after REF's fall
XRX4 DXR SHR VRING VRING sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* the divider's DIVX load: its on pull-up branch to the shared node (W = 0.84 x 2), twice
XRX5 DXR VSS dxp VRING sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
* the shared node's off pull-ups (W = 0.84 x 2), twice
XRX6 dxp VRING VRING VRING sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
* the divider's off nMOS drains on DIVX (the CKN branch 1.5 and the hold 0.42), twice
XRX7 DXR VSS VSS VSS sky130_fd_pr__nfet_01v8 W=3.84 L=0.15 AD=1.1136 AS=1.1136 PD=8.26 PS=8.26
* wire load: twice the divider's 1 fF
Cw_dxr DXR VSS 2f
* aim load (resized ring): the shadow buffer's drawn wiring slowed the ring's clock-to-DIV;
* a MIM on DXR (about 13 fF) puts REFD back on it; a MIM's value follows the cap corners (high at
* ss_hot, low at ff_cold), as the drawn wiring's does
XCD DXR VSS sky130_fd_pr__cap_mim_m3_1 W=3.75 L=1.5

* ---- replica of the divider's output inverters: DIR, DBR, REFD (DIVI, DIVB, DIV)
* DIR p: twice the divider's W = 3 (DIVI's timed rise)
XRI1P DIR DXR VRING VRING sky130_fd_pr__pfet_01v8 W=6 L=0.15 AD=1.74 AS=1.74 PD=12.58 PS=12.58
* DIR n: twice the divider's W = 1.5
XRI1N DIR DXR VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* DIVI's other gate loads (its WANT flip-flop's clock and hold devices), pMOS side, twice
XLE1 VRING DIR VRING VRING sky130_fd_pr__pfet_01v8 W=4.52 L=0.15 AD=1.3108 AS=1.3108 PD=9.62 PS=9.62
* DIVI's other gate loads, nMOS side, twice
XLE2 VSS DIR VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.7308 AS=0.7308 PD=5.62 PS=5.62
* wire load: twice the divider's 1 fF
Cw_dir DIR VSS 2f
* DBR p: resets DBR after REF's fall, not timed; W = 2
XRB1P DBR DIR VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* DBR n: DBR's timed fall (DIVB's); L = 0.3 for match, W = 4 for about the divider's delay
XRB1N DBR DIR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* wire load: twice the divider's 1 fF
Cw_dbr DBR VSS 2f
* REFD p: twice the divider's W = 3 (DIV's timed rise); large, so small mismatch
XRD1P REFD DBR VRING VRING sky130_fd_pr__pfet_01v8 W=6 L=0.15 AD=1.74 AS=1.74 PD=12.58 PS=12.58
* REFD n: twice the divider's W = 1.5; REFD's fall, not timed
XRD1N REFD DBR VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* wire load: REFD's route to the PFD, floorplan sketch
Cw_refd REFD VSS 1f

* ---- TRIM: binary-weighted switched MIM loads on X; T0 1 unit, T1 2, T2 4 (code 4 nominal)
* T0 switch: nMOS, gate at VDD level; L = 0.3 for mismatch, W = 3 so that its on-resistance
* lets the unit cap load X as X falls through SHR's threshold
XMS0 X T0 C0 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* T0 unit load: 3 um x 1.25 um MIM (about 9 fF): a step of about 7.5 ps at tt
XC0 C0 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.25
* T1 switch: 2 units (2x the T0 switch)
XMS1 X T1 C1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.3 AD=1.74 AS=1.74 PD=12.58 PS=12.58
* T1 load: unit MIM (units, not one larger plate: binary weights)
XC1A C1 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.25
* T1 load, second unit
XC1B C1 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.25
* T2 switch: 4 units (4x the T0 switch)
XMS2 X T2 C2 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3 AD=3.48 AS=3.48 PD=24.58 PS=24.58
* T2 load: unit MIM
XC2A C2 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.25
* T2 load, second unit
XC2B C2 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.25
* T2 load, third unit
XC2C C2 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.25
* T2 load, fourth unit
XC2D C2 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.25

.ends wacmd_inj
