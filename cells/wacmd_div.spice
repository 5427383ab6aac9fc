* wacmd_div: TSPC feedback divider

.subckt wacmd_div VDD VSS CKP CKN RSTB D0 D1 D2 D3 DIV

* ================= static decode (static CMOS, no speed needed) ===============================
* RST = NOT RSTB: min n; it fans out to two NOR2s and three reset nMOS
XR1N RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XR1P RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* D0B = NOT D0: min n (static)
XD0N D0B D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XD0P D0B D0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* D2B = NOT D2: min n (static)
XD2N D2B D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XD2P D2B D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* wire load, floorplan sketch (RST runs along the flip-flop row)
Cw1 RST VSS 2f

* ================= clock selector ============================================================
* NP = NAND(CKP, SELP). CKP's high level is VRING = VDD - 0.2: its pMOS sees Vsg = 0.2 V, off.
* n 1.0 (two in series): pulls NP down fast on CKP's rise (CK's edge); small CKP load
XNP1 NP CKP npm VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* series nMOS on SELP, same size as its partner
XNP2 npm SELP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* pull-up on CKP: 0.84, a few fF on the ring's shadow
XNP3 NP CKP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on SELP: keeps NP high while deselected, same size
XNP4 NP SELP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* NN = NAND(CKN, SELN): the exact mirror of NP (equal loads on CKP and CKN, equal t_div)
XNN1 NN CKN nnm VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* series nMOS on SELN, as XNP2
XNN2 nnm SELN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* pull-up on CKN, as XNP3
XNN3 NN CKN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on SELN, as XNP4
XNN4 NN SELN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* CK = NAND(NP, NN) drives the CK tree (~25 fF): pMOS 3 um, a sharp edge for the counter
XCK1 CK NP VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* the other pull-up, equal, so CKN edges see the same drive as CKP edges
XCK2 CK NN VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* pull-down stack 2 x 3 um: CK's falling edge about as fast as its rising one
XCK3 CK NP ckm VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* second nMOS of the stack, same size
XCK4 ckm NN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* wire load, floorplan sketch
Cw2 NP VSS 1f
* wire load, floorplan sketch
Cw3 NN VSS 1f
* wire load, floorplan sketch (CK tree to four flip-flops and the G latch)
Cw4 CK VSS 6f

* ---- local clock inverters: each select latch is clocked from its own clock alone (review R25:
* a latch clocked from the other clock too conducted while SHP and SHN were both high)
* CKPB = NOT CKP, n min (0.42): with the p below, the gate widths of the two SELN latch
* devices that CKP no longer drives (n 0.42, p 0.42); its output swinging against CKP still
* adds 0.38-0.39 fF to CKP (6.49 -> 6.87 fF at tt), as much to CKN, and the injector's replica
* loads follow it
XIP1 CKPB CKP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p min (0.42), not 2x n: a small load on CKP; it drives only two minimum gates (CKPB's rise
* opens the latch's nMOS half, about half a cycle before it is needed)
XIP2 CKPB CKP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* CKNB = NOT CKN: the mirror of XIP1 (equal CKP and CKN loads)
XIN1 CKNB CKN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p min, as XIP2
XIN2 CKNB CKN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* wire load, floorplan sketch (the inverter beside its latch)
Cw48 CKPB VSS 0.5f
* wire load, floorplan sketch
Cw49 CKNB VSS 0.5f

* ---- SELP latch: transparent while CKP is low (pMOS on CKP, nMOS on CKPB), SELP = NOR(LP, RST)
* DP = NOR(WE, SELN): series pMOS 1.0 (two in series, static-rate), min nMOS
XDP1 DP WE dpm VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* second series pMOS of the NOR, same size
XDP2 dpm SELN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* NOR pull-down, min
XDP3 DP WE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* NOR pull-down, min
XDP4 DP SELN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* forward clocked inverter LP = NOT DP while CKP is low: pMOS on DP, 0.84 (two in series)
XLP1 lpa DP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* its clock pMOS on CKP (on while CKP is low), 0.84: small load on CKP
XLP2 LP CKP lpa VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* its clock nMOS on CKPB (on while CKP is low), min: a small load on CKPB
XLP3 LP CKPB lpb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* nMOS on DP, min
XLP4 lpb DP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* feedback clocked inverter LP = NOT SELP while CKP is high (holds; in reset it clears the
* latch): min sizes, a keeper
XLP5 lpc SELP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its clock pMOS on CKPB (on while CKP is high), min
XLP6 LP CKPB lpc VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its clock nMOS on CKP, min
XLP7 LP CKP lpd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* nMOS on SELP, min
XLP8 lpd SELP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* SELP = NOR(LP, RST): series pMOS 1.0, drives the NAND's two gates and DN's NOR
XSP1 spm RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* second series pMOS of the NOR, same size
XSP2 SELP LP spm VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* NOR pull-down, min
XSP3 SELP LP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* NOR pull-down (reset), min
XSP4 SELP RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* wire load, floorplan sketch
Cw5 DP VSS 1f
* wire load, floorplan sketch
Cw6 LP VSS 0.5f
* wire load, floorplan sketch
Cw7 SELP VSS 1f

* ---- SELN latch: the mirror, transparent while CKN is low (pMOS on CKN, nMOS on CKNB)
* DN = NOR(WEB, SELP): series pMOS 1.0 (two in series, static-rate)
XDN1 DN WEB dnm VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* second series pMOS of the NOR, same size
XDN2 dnm SELP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* NOR pull-down, min
XDN3 DN WEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* NOR pull-down, min
XDN4 DN SELP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* forward clocked inverter LN = NOT DN while CKN is low: pMOS on DN, as XLP1
XLN1 lna DN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* its clock pMOS on CKN, as XLP2 (equal CKP/CKN loads)
XLN2 LN CKN lna VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* its clock nMOS on CKNB, as XLP3
XLN3 LN CKNB lnb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* nMOS on DN, min
XLN4 lnb DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* feedback keeper LN = NOT SELN while CKN is high, min sizes
XLN5 lnc SELN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its clock pMOS on CKNB, min
XLN6 LN CKNB lnc VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its clock nMOS on CKN, min
XLN7 LN CKN lnd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* nMOS on SELN, min
XLN8 lnd SELN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* SELN = NOR(LN, RST): as SELP
XSN1 snm RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* second series pMOS of the NOR, same size
XSN2 SELN LN snm VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* NOR pull-down, min
XSN3 SELN LN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* NOR pull-down (reset), min
XSN4 SELN RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* wire load, floorplan sketch
Cw8 DN VSS 1f
* wire load, floorplan sketch
Cw9 LN VSS 0.5f
* wire load, floorplan sketch
Cw10 SELN VSS 1f

* ================= counter: TSPC flip-flops on CK ============================================
* Each flip-flop (positive edge): stage 1 X = NOT(in) while CK is low (pMOS 1.0 in series with
* the CK pMOS 1.0, nMOS min); stage 2 Y precharged high while CK is low, Y = in after CK rises
* (pMOS 1.0, nMOS stack 0.84); stage 3 out = NOT Y while CK is high (pMOS 1.0, nMOS stack
* 0.84); a keeper inverter (min) and a weak feedback inverter (W 0.42, L 1) hold the output
* while CK is low. Sizes: small for power, settling a 1.5 GHz cycle at ss_hot with margin.

* ---- F1: in = q1_next = NAND(Q3B, PB) made in stage 1, out Q1B (= NOT q1), keeper output Q1
* stage 1 NAND pull-up on Q3B, 1.0 (in series with the CK pMOS)
XF1A f1a Q3B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 NAND pull-up on PB, 1.0, parallel to XF1A
XF1B f1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 clock pMOS, 1.0
XF1C X1 CK f1a VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 NAND pull-down on Q3B, 0.84 (two in series)
XF1D X1 Q3B f1b VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 1 NAND pull-down on PB, 0.84
XF1E f1b PB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 2 precharge pMOS, 1.0
XF1F Y1 CK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 2 evaluate nMOS on X1, 0.84 (two in series)
XF1G Y1 X1 f1c VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 2 clock nMOS, 0.84
XF1H f1c CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 3 pull-up on Y1, 1.0
XF1I Q1B Y1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 3 pull-down on Y1, 0.84 (two in series)
XF1J Q1B Y1 f1d VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 3 clock nMOS, 0.84
XF1L f1d CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* keeper inverter Q1 = NOT Q1B: min n
XF1M Q1 Q1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XF1N Q1 Q1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* weak feedback nMOS, L = 1: holds Q1B while CK is low, far weaker than stage 3
XF1O Q1B Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* weak feedback pMOS, L = 1: as XF1O
XF1P Q1B Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* reset to q1 = NOT D2 (Q1B = D2) while RSTB = 0 (CK held low), the reset state 1101 at /5,
* 0100 at /6 and /7 (review R29: DIV's first edge a whole count after the first CK rise)
* reset pMOS on RSTB, 0.84 (two in series): Q1B = 1 at D2 = 1, beats the weak keeper
XF1R Q1B RSTB f1r VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* its series pMOS on D2B (on at D2 = 1), 0.84, as XF1R
XF1S f1r D2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* reset nMOS on RST, 0.42 (two in series): Q1B = 0 at D2 = 0; the keeper is weaker still (L 1)
XF1T Q1B RST f1s VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its series nMOS on D2B (on at D2 = 0), 0.42, as XF1T
XF1U f1s D2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* wire load, floorplan sketch
Cw11 X1 VSS 0.5f
* wire load, floorplan sketch
Cw12 Y1 VSS 0.5f
* wire load, floorplan sketch (Q1B to F2 and T)
Cw13 Q1B VSS 1f
* wire load, floorplan sketch (Q1 to the G latch)
Cw14 Q1 VSS 1f

* ---- F2: in Q1B, out Q2 (= q2), keeper output Q2B
* stage 1 pull-up on Q1B, 1.0 (in series with the CK pMOS)
XF2A f2a Q1B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 clock pMOS, 1.0
XF2C X2 CK f2a VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 pull-down on Q1B, min
XF2D X2 Q1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 2 precharge pMOS, 1.0
XF2F Y2 CK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 2 evaluate nMOS on X2, 0.84 (two in series)
XF2G Y2 X2 f2c VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 2 clock nMOS, 0.84
XF2H f2c CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 3 pull-up on Y2, 1.0
XF2I Q2 Y2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 3 pull-down on Y2, 0.84 (two in series)
XF2J Q2 Y2 f2d VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 3 clock nMOS, 0.84
XF2L f2d CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* keeper inverter Q2B = NOT Q2: min n
XF2M Q2B Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XF2N Q2B Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* weak feedback nMOS, L = 1: holds Q2 while CK is low
XF2O Q2 Q2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* weak feedback pMOS, L = 1: as XF2O
XF2P Q2 Q2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* reset pMOS 0.84: Q2 = 1 while RSTB = 0 (CK held low; review R29's reset state), beats the
* weak keeper as XF3R does
XF2R Q2 RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* wire load, floorplan sketch
Cw15 X2 VSS 0.5f
* wire load, floorplan sketch
Cw16 Y2 VSS 0.5f
* wire load, floorplan sketch (Q2 to F3, PB and T)
Cw17 Q2 VSS 1.5f
* wire load, floorplan sketch
Cw18 Q2B VSS 0.5f

* ---- F3: in Q2, out Q3B (= NOT q3), keeper output Q3
* stage 1 pull-up on Q2, 1.0 (in series with the CK pMOS)
XF3A f3a Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 clock pMOS, 1.0
XF3C X3 CK f3a VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 pull-down on Q2, min
XF3D X3 Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 2 precharge pMOS, 1.0
XF3F Y3 CK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 2 evaluate nMOS on X3, 0.84 (two in series)
XF3G Y3 X3 f3c VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 2 clock nMOS, 0.84
XF3H f3c CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 3 pull-up on Y3, 1.0
XF3I Q3B Y3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 3 pull-down on Y3, 0.84 (two in series)
XF3J Q3B Y3 f3d VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 3 clock nMOS, 0.84
XF3L f3d CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* keeper inverter Q3 = NOT Q3B: min n
XF3M Q3 Q3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XF3N Q3 Q3B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* weak feedback nMOS, L = 1: holds Q3B while CK is low
XF3O Q3B Q3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* weak feedback pMOS, L = 1: as XF3O
XF3P Q3B Q3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* reset pMOS 0.84: Q3B = 1 while RSTB = 0 (CK held low), beats the weak keeper
XF3R Q3B RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* wire load, floorplan sketch
Cw19 X3 VSS 0.5f
* wire load, floorplan sketch
Cw20 Y3 VSS 0.5f
* wire load, floorplan sketch (Q3B to F4 and F1)
Cw21 Q3B VSS 1f
* wire load, floorplan sketch
Cw22 Q3 VSS 0.5f

* ---- F4: in Q3B, out Q4 (= q4), keeper output Q4B
* stage 1 pull-up on Q3B, 1.0 (in series with the CK pMOS)
XF4A f4a Q3B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 clock pMOS, 1.0
XF4C X4 CK f4a VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 pull-down on Q3B, min
XF4D X4 Q3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 2 precharge pMOS, 1.0
XF4F Y4 CK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 2 evaluate nMOS on X4, 0.84 (two in series)
XF4G Y4 X4 f4c VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 2 clock nMOS, 0.84
XF4H f4c CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 3 pull-up on Y4, 1.0
XF4I Q4 Y4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 3 pull-down on Y4, 0.84 (two in series)
XF4J Q4 Y4 f4d VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 3 clock nMOS, 0.84
XF4L f4d CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* keeper inverter Q4B = NOT Q4: min n
XF4M Q4B Q4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XF4N Q4B Q4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* weak feedback nMOS, L = 1: holds Q4 while CK is low
XF4O Q4 Q4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* weak feedback pMOS, L = 1: as XF4O
XF4P Q4 Q4B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* reset to q4 = NOT D2 while RSTB = 0 (CK held low), as F1 (review R29's reset state)
* reset nMOS on RST, 0.42 (two in series): Q4 = 0 at D2 = 1, beats the weak keeper (L 1)
XF4R Q4 RST f4r VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its series nMOS on D2 (on at D2 = 1), 0.42, as XF4R
XF4S f4r D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* reset pMOS on RSTB, 0.84 (two in series): Q4 = 1 at D2 = 0
XF4T Q4 RSTB f4s VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* its series pMOS on D2 (on at D2 = 0), 0.84, as XF4T
XF4U f4s D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* wire load, floorplan sketch
Cw23 X4 VSS 0.5f
* wire load, floorplan sketch
Cw24 Y4 VSS 0.5f
* wire load, floorplan sketch
Cw25 Q4 VSS 1f
* wire load, floorplan sketch (Q4B to the G latch)
Cw26 Q4B VSS 1f

* ---- modulus select PB = NOT F, F = (D2B + q4).(q2 + D1.D2), in the counter loop, one gate:
* F = q2 at /5 (D2 = 0), q2.q4 at /6 (D2 D1 = 10), q4 at /7 (D2 D1 = 11). At /6 the q2.q4 term
* sends the Johnson counter's unused pair 010/101 back to the count (design review, R17).
* pull-down on D2B, 0.84 (first level, parallel to XPB7; two levels in series)
XPB6 PB D2B pbn VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-down on Q4, 0.84, parallel to XPB6
XPB7 PB Q4 pbn VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-down on Q2, 0.84 (second level)
XPB8 pbn Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-down D1 . D2 parallel to XPB8: static, 1.26 so that /7's three in series (Q4, D1, D2)
* pull PB down about as fast as two of 0.84
XPB9 pbn D1 pbo VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* second nMOS of the static branch, on D2, 1.26
XPB10 pbo D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* pull-up P(D2B) . P(Q4): 1.26 each (two in series)
XPB1 pua D2B VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* pull-up on Q4 in series with XPB1, 1.26
XPB2 PB Q4 pua VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* pull-up P(D1) || P(D2), then P(Q2) in series: static pair 1.26 each
XPB3 pub D1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* pull-up on D2, parallel to XPB3, 1.26
XPB4 pub D2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* pull-up on Q2 in series with XPB3/XPB4, 1.26
XPB5 PB Q2 pub VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* wire load, floorplan sketch
Cw27 PB VSS 1f

* ================= WANT: toggles on each DIV rising edge when D0 = 1 ======================
* FW is a TSPC flip-flop clocked by DIVW (DIVI through two inverters, so that WANT's switching
* at odd D does not load DIVI and move t_div): WANT <- D0 . NOT WANT (stage 1 makes
* NOR(D0B, WANT) inverted), so WANT toggles just after each DIV edge, and the selector swaps
* within the next clock cycle (one swap a DIV period). D0 = 0 holds WANT = 0 (CKP).
* stage 1 pull-up on D0B, 1.0 (in series with WANT's pMOS and the clock pMOS)
XFWA fwa D0B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 pull-up on WANT, 1.0
XFWB fwb WANT fwa VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 clock pMOS on DIVW, 1.0
XFWC XW DIVW fwb VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* stage 1 pull-down on D0B, min
XFWD XW D0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 1 pull-down on WANT, min
XFWE XW WANT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 2 precharge pMOS on DIVW, min (DIV-rate flip-flop: small load on DIVW)
XFWF YW DIVW VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 2 evaluate nMOS on XW, 0.42 (two in series)
XFWG YW XW fwc VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 2 clock nMOS on DIVW, 0.42
XFWH fwc DIVW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 3 pull-up on YW, 0.84
XFWI WANT YW VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 3 pull-down on YW, 0.42 (two in series)
XFWJ WANT YW fwd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 3 clock nMOS on DIVW, 0.42
XFWL fwd DIVW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* keeper inverter WANTB = NOT WANT: min n (it also drives WE's gate)
XFWM WANTB WANT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XFWN WANTB WANT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* weak feedback nMOS, L = 1: holds WANT while DIV is low (several cycles)
XFWO WANT WANTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* weak feedback pMOS, L = 1: as XFWO
XFWP WANT WANTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* reset nMOS 0.42: WANT = 0 (CKP) while RST = 1 (DIV held low), beats the weak keeper
XFWR WANT RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* wire load, floorplan sketch
Cw31 XW VSS 0.5f
* wire load, floorplan sketch
Cw32 YW VSS 0.5f
* wire load, floorplan sketch (WANT to DP's NOR and its own stage 1)
Cw33 WANT VSS 1f
* wire load, floorplan sketch
Cw34 WANTB VSS 1f

* ================= WE: the selector's want, WANT swapped once at the first CK rise ==========
* NF (0 in reset) is set by the first CK rise after RSTB rises when D0 = 1, and WE = WANT XOR
* NF: at odd D the selector swaps within the first period as it does after each DIV edge, so
* that the first period, counted from the first CK rise, is D half-cycles (review R29). At
* even D NF stays 0 and WE = WANT = 0.
* reset pMOS on RSTB, 0.84: NFB = 1 while RSTB = 0, beats the weak keeper
XNF1 NFB RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* set nMOS on CK next to NFB, 0.84 (three in series, each against the weak L = 1 keeper)
XNF2 NFB CK nfs1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* set nMOS on D0 (odd D only), 0.84
XNF3 nfs1 D0 nfs2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* set nMOS on RSTB, 0.84: no fight with XNF1 while CK falls at the start of a reset
XNF4 nfs2 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* NF = NOT NFB: min n (static after the first CK rise)
XNF5 NF NFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XNF6 NF NFB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* weak keeper nMOS, L = 1: holds NFB low once set
XNF7 NFB NF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* weak keeper pMOS, L = 1: holds NFB high after the release until the first CK rise
XNF8 NFB NF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* WEB = NOT(WANT.NFB + WANTB.NF) (= WANT XNOR NF): nMOS on WANT, 0.84 (two in series)
XWE1 WEB WANT wen1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* nMOS on NFB, 0.84
XWE2 wen1 NFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* nMOS on WANTB, 0.84
XWE3 WEB WANTB wen2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* nMOS on NF, 0.84
XWE4 wen2 NF VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up P(WANT) || P(NFB), then P(WANTB) || P(NF): 1.0 each (two in series), the swap's
* path one complex gate longer
XWE5 wep WANT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* pull-up on NFB, parallel to XWE5, 1.0
XWE6 wep NFB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* pull-up on WANTB in series, 1.0
XWE7 WEB WANTB wep VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* pull-up on NF, parallel to XWE7, 1.0
XWE8 WEB NF wep VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* WE = NOT WEB: min n, it drives DP's NOR as WANT did
XWE9 WE WEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XWE10 WE WEB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* wire load, floorplan sketch
Cw50 NFB VSS 0.5f
* wire load, floorplan sketch
Cw51 NF VSS 0.5f
* wire load, floorplan sketch (WEB to DN's NOR)
Cw52 WEB VSS 1f
* wire load, floorplan sketch (WE to DP's NOR)
Cw53 WE VSS 1f

* ================= DIV output: set straight from the selected ring clock ===================
* SET: DIV rises on the rising edge of CKP (SELP = 1) or of CKN (SELN = 1) in the cycle where
* G = 1; the output gate takes CKP/CKN directly, so the clock-to-DIV delay t_div is one complex
* gate and the output inverter, the same for every D and for both clocks.
* G = q1.q2.NOT(q3).NOT(q4) (state 1100 of the count, once a cycle, and no unused state),
* latched while CK is low: it is steady from half a cycle before the set edge until half a
* cycle after it.
* RESET: in the CK low phase of state 0001 (q4.NOT(q3)), DIV falls:
* DIV is high for 3 of 5, 4 of 6 or 4 of 7 CK cycles (plus the half cycle for odd D).
* RSTB = 0 forces DIV low (the set terms are idle then, as CK and the selects are off).

* CKB = NOT CK for the G latch and RB: min n
XCB1 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XCB2 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* wire load, floorplan sketch
Cw35 CKB VSS 1f

* ---- G latch: G = q1.q2.NOT(q3).NOT(q4) (state 1100 alone: DIV never rises from an unused
* state), transparent while CK is low, so G is steady through the CK high phase of the set
* edge (the counter changes just after CK rises)
* forward clocked NAND LG = NAND(Q1, Q2, Q3B, Q4B) while CK is low: pull-up on Q2, 0.84
XLG1 lga Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on Q3B, parallel, 0.84
XLG2 lga Q3B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on Q1, parallel, 0.84
XLG13 lga Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on Q4B, parallel, 0.84
XLG14 lga Q4B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* its clock pMOS on CK, 0.84
XLG3 LG CK lga VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* its clock nMOS on CKB, 0.84 (five in series; LG has the whole CK low phase to fall)
XLG4 LG CKB lgb VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* nMOS on Q2, 0.84
XLG5 lgb Q2 lge VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* nMOS on Q3B, 0.84
XLG6 lge Q3B lgf VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* nMOS on Q1, 0.84 (Q1 and Q4B are keeper outputs, settled well before CK falls)
XLG15 lgf Q1 lgh VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* nMOS on Q4B, 0.84
XLG16 lgh Q4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* G = NOT LG: n 0.84, it drives the output gate's set stack and the feedback
XLG7 G LG VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* p 2x n: balanced edges
XLG8 G LG VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* feedback clocked inverter LG = NOT G while CK is high (holds): min sizes
XLG9 lgc G VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its clock pMOS on CKB, min
XLG10 LG CKB lgc VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* its clock nMOS on CK, min
XLG11 LG CK lgd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* nMOS on G, min
XLG12 lgd G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* wire load, floorplan sketch
Cw37 LG VSS 0.5f
* wire load, floorplan sketch (G to the output gate)
Cw38 G VSS 1.5f

* ---- reset gate RB = NAND3(CKB, Q4, Q3B): low for the CK low phase of state 0001 (q4 = 1,
* q3 = 0), a full half cycle wide at any rate (the state changes just after CK rises)
* nMOS on CKB, 0.84 (three in series; DIV's fall is not timed)
XRB1 RB CKB rba VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* nMOS on Q4, 0.84
XRB2 rba Q4 rbb VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* nMOS on Q3B, 0.84
XRB5 rbb Q3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on CKB, 0.84
XRB3 RB CKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on Q4, 0.84
XRB4 RB Q4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on Q3B, 0.84
XRB6 RB Q3B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* wire load, floorplan sketch
Cw42 RB VSS 0.5f

* ---- output latch: DIVX = NOT((CKP.SELP + CKN.SELN).G + DIV.RB.RSTB), DIV = NOT DIVX
* Set: DIVX falls as soon as CKP (or CKN) rises with its select and G (the t_div path, one
* complex gate and the output inverter). Hold: DIV.RB.RSTB keeps DIVX low after the clock
* falls. Reset: RB's low pulse (or RSTB = 0) lets DIVX rise, DIV falls.
* The selects sit next to DIVX: the idle clock's device is cut off from DIVX, so its edge (the
* ring's SHN falls up to a few hundred ps after SHP rises at low rates) does not move t_div.
* set nMOS on CKP in the middle (the last input to arrive), 1.5: fast fall of DIVX
XOX1 oxa CKP oxg VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* set nMOS on SELP next to DIVX, 1.5
XOX2 DIVX SELP oxa VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* set nMOS on CKN in the middle, 1.5: the mirror of XOX1 (equal t_div for CKN edges)
XOX3 oxb CKN oxg VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* set nMOS on SELN next to DIVX, 1.5
XOX4 DIVX SELN oxb VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* set nMOS on G, shared by both branches at the bottom, 2.0
XOX5 oxg G VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* hold nMOS on DIV, 0.42 (three in series: only holds, never races the set)
XOX6 DIVX DIVI oxh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* hold nMOS on RB, 0.42
XOX7 oxh RB oxi VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* hold nMOS on RSTB, 0.42
XOX8 oxi RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pull-up (dual): P(DIV) || P(RB) || P(RSTB) next to DIVX, 0.84 each (DIV's fall, not timed)
XOX9 DIVX DIVI oxp VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on RB, 0.84 (the reset)
XOX10 DIVX RB oxp VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on RSTB, 0.84 (the global reset)
XOX11 DIVX RSTB oxp VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* then P(G) in parallel with P(SELN).P(CKP) and P(SELP).P(CKN), the selects next to oxp: at a
* set edge of either clock the same node (its branch's) goes with DIVX, the other branch is
* cut off (one select is high), 0.84 each
XOX12 oxp G VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on SELN, CKP's branch, 0.84
XOX13 oxp SELN oxq VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on CKP, 0.84 (Vsg = 0.2 V when CKP is high: off)
XOX16 oxq CKP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on SELP, CKN's branch, 0.84
XOX14 oxp SELP oxr VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-up on CKN, 0.84 (the mirror of XOX16)
XOX15 oxr CKN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* reset pull-up straight from VDD on RSTB: min (0.42), DIV low within 0.37 ns of RSTB at ss_hot
* (0.51 ns through XOX11 and XOX12 alone) for under 1 ps more clock-to-DIV
XOX17 DIVX RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* DIV = NOT DIVX: p 3.0 for a fast, clean rise into ~15 fF (PFD input and wire)
XDV1 DIVI DIVX VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* n 1.5: balanced fall
XDV2 DIVI DIVX VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* wire load, floorplan sketch
Cw43 DIVX VSS 1f
* wire load, floorplan sketch (inside the block; the route to the PFD is the integrator's)
Cw44 DIVI VSS 1f

* ---- DIVW: FW's clock, DIVI through two inverters (the same load on DIVI at every D)
* first inverter n: min, a small fixed load on DIVI
XDW1N dwb DIVI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XDW1P dwb DIVI VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* second inverter n: min, drives FW's four clock gates (2.3 um)
XDW2N DIVW dwb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* p 2x n: balanced edges
XDW2P DIVW dwb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* wire load, floorplan sketch
Cw46 dwb VSS 0.5f
* wire load, floorplan sketch (DIVW to FW)
Cw47 DIVW VSS 1f

* ---- output delay: two inverters from the internal DIVI to the port DIV. The loop bench
* found the PLL's aim ahead of the injection's lock point (the ring ran slow between
* injections at the zero of the pump's charge, 748.2 MHz at tt, 746.5 MHz at ss_hot): DIV, the
* PFD's FB, comes about 35 ps later at tt, more at ss_hot, where more was wanted. The counter
* and the swap keep the undelayed DIVI (the swap through DIVW).
* first inverter n: DIVB's timed fall; W = 1.5 sets the added delay (about 35 ps at tt)
XDB1N DIVB DIVI VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* first inverter p: DIVB's rise, not timed
XDB1P DIVB DIVI VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* output inverter n: DIV's fall, not timed
XDB2N DIV DIVB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* output inverter p: DIV's timed rise into the PFD's FB input and wire, as the old output stage
XDB2P DIV DIVB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* wire load, floorplan sketch
Cw45 DIVB VSS 1f
.ends wacmd_div
