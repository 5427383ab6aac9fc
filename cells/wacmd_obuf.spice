* wacmd_obuf: output clock buffer
.subckt wacmd_obuf VDD VSS INP INN EN OUT

* ---- input stage: one inverter per ring output (equal ring loading), cross-coupled --------
* CKB = NOT INP, CK = NOT INN: three inversions to OUT keep the delay and its VDD sensitivity short
* CKB's nMOS, 1.2 um: about 4 fF on a ring output, yet it drives the NAND2 and both flops' clocks
XA1N CKB INP VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 AD=0.348 AS=0.348 PD=2.98 PS=2.98
* its pMOS, 1.8 um = 1.5 x nMOS: trip point near VRING/2
XA1P CKB INP VDD VDD sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 AD=0.522 AS=0.522 PD=4.18 PS=4.18
* the same on INN: equal load on both ring outputs
XA2N CK INN VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 AD=0.348 AS=0.348 PD=2.98 PS=2.98
* its pMOS, 1.8 um = 1.5 x nMOS: trip point near VRING/2
XA2P CK INN VDD VDD sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 AD=0.522 AS=0.522 PD=4.18 PS=4.18
* cross-coupled keepers CK<->CKB, about 40 % of the input stage's drive: the two sides cross
* together at the input's differential crossing (duty cycle), CK and CKB stay complementary
XAK1N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* keeper half of the pair, sized as XAK1N/XAK1P (40 % of the input stage)
XAK1P CK CKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=0.15 AD=0.2175 AS=0.2175 PD=2.08 PS=2.08
* keeper half of the pair, sized as XAK1N/XAK1P (40 % of the input stage)
XAK2N CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* keeper half of the pair, sized as XAK1N/XAK1P (40 % of the input stage)
XAK2P CKB CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=0.15 AD=0.2175 AS=0.2175 PD=2.08 PS=2.08

* ---- FF1: positive-edge static master-slave flip-flop, D = EN, Q = Q1 ------------------------
* master input gate, open while CK is low; minimum width: it only moves a small flop node
XF1T1N EN CKB M1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pMOS half of the transmission gate, minimum width: it only moves a small flop node
XF1T1P EN CK M1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* master inverter M1 -> M1B, minimum: it drives only flop nodes
XF1I1N M1B M1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its pMOS, 1.5 x minimum nMOS: about equal edges inside the flop
XF1I1P M1B M1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 AD=0.1827 AS=0.1827 PD=1.84 PS=1.84
* master feedback inverter M1B -> M1F, minimum: a keeper, weaker than the input gate
XF1I2N M1F M1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its pMOS, 1.5 x minimum nMOS: about equal edges inside the flop
XF1I2P M1F M1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 AD=0.1827 AS=0.1827 PD=1.84 PS=1.84
* master feedback gate, closed while CK is high (holds the sample); minimum: a keeper's path
XF1T2N M1F CK M1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pMOS half of the transmission gate, minimum width: it only moves a small flop node
XF1T2P M1F CKB M1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave input gate, open while CK is high; minimum width: it only moves a small flop node
XF1T3N M1B CK S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pMOS half of the transmission gate, minimum width: it only moves a small flop node
XF1T3P M1B CKB S1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave inverter S1 -> Q1 (EN sampled), minimum: it drives only FF2's input gate
XF1I3N Q1 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its pMOS, 1.5 x minimum nMOS: about equal edges inside the flop
XF1I3P Q1 S1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 AD=0.1827 AS=0.1827 PD=1.84 PS=1.84
* slave feedback inverter Q1 -> S1F, minimum: a keeper, weaker than the input gate
XF1I4N S1F Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its pMOS, 1.5 x minimum nMOS: about equal edges inside the flop
XF1I4P S1F Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 AD=0.1827 AS=0.1827 PD=1.84 PS=1.84
* slave feedback gate, closed while CK is low; minimum: a keeper's path
XF1T4N S1F CKB S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pMOS half of the transmission gate, minimum width: it only moves a small flop node
XF1T4P S1F CK S1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* ---- FF2: negative-edge static master-slave flip-flop, D = Q1, Q = ENL -----------------------
* the same cell with CK and CKB swapped: ENL changes just after CK falls (CK low)
* master input gate, open while CK is high; minimum width: it only moves a small flop node
XF2T1N Q1 CK M2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pMOS half of the transmission gate, minimum width: it only moves a small flop node
XF2T1P Q1 CKB M2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* master inverter M2 -> M2B, minimum: it drives only flop nodes
XF2I1N M2B M2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its pMOS, 1.5 x minimum nMOS: about equal edges inside the flop
XF2I1P M2B M2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 AD=0.1827 AS=0.1827 PD=1.84 PS=1.84
* master feedback inverter M2B -> M2F, minimum: a keeper, weaker than the input gate
XF2I2N M2F M2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its pMOS, 1.5 x minimum nMOS: about equal edges inside the flop
XF2I2P M2F M2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 AD=0.1827 AS=0.1827 PD=1.84 PS=1.84
* master feedback gate, closed while CK is low; minimum: a keeper's path
XF2T2N M2F CKB M2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pMOS half of the transmission gate, minimum width: it only moves a small flop node
XF2T2P M2F CK M2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave input gate, open while CK is low; minimum width: it only moves a small flop node
XF2T3N M2B CKB S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pMOS half of the transmission gate, minimum width: it only moves a small flop node
XF2T3P M2B CK S2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave inverter S2 -> ENL; Wn 0.84 / Wp 1.26: it also drives the two NAND2 gates
XF2I3N ENL S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* its pMOS, 1.5 x nMOS: equal edges on ENL
XF2I3P ENL S2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* slave feedback inverter ENL -> S2F, minimum: a keeper, weaker than the input gate
XF2I4N S2F ENL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its pMOS, 1.5 x minimum nMOS: about equal edges inside the flop
XF2I4P S2F ENL VDD VDD sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 AD=0.1827 AS=0.1827 PD=1.84 PS=1.84
* slave feedback gate, closed while CK is high; minimum: a keeper's path
XF2T4N S2F CK S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pMOS half of the transmission gate, minimum width: it only moves a small flop node
XF2T4P S2F CKB S2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* ---- gate: X = NAND(CK, ENL), OUT = NOT X ----------------------------------------------------
* CK on the top nMOS (nearest X) for speed; 2.5 um, two in series act as one of 1.25 um:
* fan-out about 3 into the output driver
XG1N X CK NG VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 AD=0.725 AS=0.725 PD=5.58 PS=5.58
* series nMOS on ENL (static while CK is high), as XG1N: the stack's strength
XG2N NG ENL VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 AD=0.725 AS=0.725 PD=5.58 PS=5.58
* pull-up on CK, 3 um: rise of X about equal to its fall
XG1P X CK VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* pull-up on ENL (holds X high while the clock is gated), as XG1P: X's rise the same either way
XG2P X ENL VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* dummy NAND2 on CKB: the same gate load on CKB as the real NAND2 puts on CK
XD1N XD CKB ND VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 AD=0.725 AS=0.725 PD=5.58 PS=5.58
* dummy series nMOS, as XG2N
XD2N ND ENL VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 AD=0.725 AS=0.725 PD=5.58 PS=5.58
* dummy pull-up, as XG1P
XD1P XD CKB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* dummy pull-up, as XG2P
XD2P XD ENL VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* output driver: Wn 6 / Wp 13 for about 50 ps edges into 100 fF, rise equal to fall
XO1N OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 AD=1.74 AS=1.74 PD=12.58 PS=12.58
* driver pMOS, 13 um (about 2.2 x nMOS): OUT's rise equal to its fall (duty cycle)
XO1P OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=13 L=0.15 AD=3.77 AS=3.77 PD=26.58 PS=26.58

* ---- wire loads, floorplan sketch (block about 25 um x 15 um) --------------------------------
* wire load, floorplan sketch: clocks run to both flip-flops and the gates (about 20 um)
Cw3 CK VSS 3f
* wire load, floorplan sketch: CKB, the same route
Cw4 CKB VSS 3f
* wire load, floorplan sketch: ENL to both NAND2
Cw5 ENL VSS 2f
* wire load, floorplan sketch: NAND2 to the output driver
Cw6 X VSS 2f
* wire load, floorplan sketch: dummy NAND2 output, as X
Cw7 XD VSS 2f
* wire load, floorplan sketch: EN from the block edge to FF1
Cw8 EN VSS 2f
* wire load, floorplan sketch: FF1 to FF2
Cw9 Q1 VSS 1f
.ends wacmd_obuf
