* wacmd_pfd: tri-state PFD with a phase window
*
* UP rises on REF's rising edge, DN on FB's; when both are high, RST (a NOR of the flip-flops'
* inner nodes) clears them after about 100 ps, longer than the pump's switch turn-on (no dead
* zone). UPB and DNB come through transmission gates matched to the output inverters. PHERR:
* UP OR DN, sampled by a static flip-flop at the earlier input edge delayed by five inverters,
* is high when a pulse outlasts the window (about 165-315 ps over corners).
* Each flip-flop: node A is charged while the input and RST are low and discharged by RST;
* node B (not UP) falls on the input edge while A is high and rises when A falls.
.subckt wacmd_pfd VDD VSS REF FB UP UPB DN DNB PHERR

* ---- input buffers: two inverters each, the same on REF and FB but for XRI1N (equal delay) ----
* REF high is only VDD-0.2: the first inverter's pMOS is then at Vsg 0.2 V (off); its nMOS wins
* 3x the first cut's widths in both input inverters (area for delay matching: their Vt mismatch
* at min size gave ~3-5 ps of the REF-FB offset per sample); 2:1 pMOS: trip near VDD/2
XRI1P RB REF VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 AD=0.7308 AS=0.7308 PD=5.62 PS=5.62
* first-inverter nMOS 1.65 um (FB side 1.26): its gate sees only VDD-0.2 on REF, the extra width
* makes up the lower drive (the REF path was ~9 ps slower with equal sizes); 3x for matching
XRI1N RB REF VSS VSS sky130_fd_pr__nfet_01v8 W=1.65 L=0.15 AD=0.4785 AS=0.4785 PD=3.88 PS=3.88
* second inverter restores a full 0..VDD edge; 2:1 sizing for equal rise and fall, 3x for matching
XRI2P R RB VDD VDD sky130_fd_pr__pfet_01v8 W=3.78 L=0.15 AD=1.0962 AS=1.0962 PD=8.14 PS=8.14
* second inverter nMOS, half the pMOS width
XRI2N R RB VSS VSS sky130_fd_pr__nfet_01v8 W=1.89 L=0.15 AD=0.5481 AS=0.5481 PD=4.36 PS=4.36
* FB buffer: same sizes as the REF buffer so the two paths match
XFI1P FBB FB VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 AD=0.7308 AS=0.7308 PD=5.62 PS=5.62
* FB's first-inverter nMOS, 1.26 um: FB swings the full VDD (see XRI1N)
XFI1N FBB FB VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* same as XRI2P
XFI2P F FBB VDD VDD sky130_fd_pr__pfet_01v8 W=3.78 L=0.15 AD=1.0962 AS=1.0962 PD=8.14 PS=8.14
* same as XRI2N
XFI2N F FBB VSS VSS sky130_fd_pr__nfet_01v8 W=1.89 L=0.15 AD=0.5481 AS=0.5481 PD=4.36 PS=4.36

* ---- UP flip-flop ----
* precharge of A: series pMOS (input low AND reset low); min size: A has the rest of the cycle
XUA1 UN1 R VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* second series pMOS of the precharge, gated by RST (no fight with the discharge)
XUA2 UA RST UN1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* discharge of A by RST; 1.5 um: part of the reset path, kept fast
XUA3 UA RST VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* pull-up of B when A falls (ends the UP pulse); 4 um: fast reset, beats the weak keeper
XUB1 UB UA VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* pull-down of B: input high AND A high; 2 um each (series pair) sets UP fast on the edge
XUB2 UB R UN2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* second device of the series pull-down, gated by A
XUB3 UN2 UA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* weak keeper of B high (UP low): long L, min W, so the set path overrides it easily
XUK1 UB UP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* weak keeper of B low (UP high): long L, min W, overridden by XUB1 at reset
XUK2 UB UP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* output inverter UP = not B; 2:1 sizing, drives the pump's gating logic and the reset NAND
XUO1 UP UB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* output inverter nMOS
XUO2 UP UB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* UPB = B through an always-on transmission gate: delay matched to the inverter making UP
XUT1 UB VDD UPB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* pMOS half of the matching transmission gate
XUT2 UB VSS UPB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ---- DN flip-flop: a copy of the UP flip-flop on FB (same sizes: symmetric timing) ----
* as XUA1
XDA1 DN1 F VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* as XUA2
XDA2 DA RST DN1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* as XUA3
XDA3 DA RST VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* as XUB1
XDB1 DB DA VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* as XUB2
XDB2 DB F DN2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* as XUB3
XDB3 DN2 DA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* as XUK1
XDK1 DB DN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* as XUK2
XDK2 DB DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* as XUO1
XDO1 DN DB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* as XUO2
XDO2 DN DB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* as XUT1
XDT1 DB VDD DNB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* as XUT2
XDT2 DB VSS DNB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ---- reset: RST = NOR(B_up, B_dn) = UP AND DN, taken from the flip-flops' own nodes ----
* three gate delays (NOR, A falls, B rises) make the reset pulse: ~100 ps at tt
* NOR series pull-up pMOS (B_up input); 4 um: the two series pMOS drive four gates on RST
XRN1 RN1 UB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* NOR series pull-up pMOS (B_dn input), same size
XRN2 RST DB RN1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* NOR pull-down nMOS (B_up input); 1 um: RST's fall only re-arms the flip-flops
XRN3 RST UB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* NOR pull-down nMOS (B_dn input)
XRN4 RST DB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ---- phase window: X = UP OR DN, CK = (REF OR FB) delayed, PHERR = X sampled at CK's rise ----
* NOR pull-up series pMOS (UP input); 2 um: XB rises as fast as it falls, so X is not stretched
XWN1 WN1 UP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* NOR pull-up series pMOS (DN input)
XWN2 XB DN WN1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* NOR pull-down nMOS (UP input); min size
XWN3 XB UP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* NOR pull-down nMOS (DN input)
XWN4 XB DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* X = UP OR DN, the flip-flop's data; min-size inverter
XWX1 X XB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* data inverter nMOS
XWX2 X XB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* the delay line starts from the input edges, NOR(R, F), not from UP OR DN: those last only the
* ~100 ps reset pulse at lock, which the slow line swallowed (CK never rose, PHERR stuck once set)
* NOR(R, F) series pull-up pMOS (R input), 2 um: symmetric edges
XWE1 WE1 R VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* NOR(R, F) series pull-up pMOS (F input)
XWE2 RFB F WE1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* NOR(R, F) pull-down nMOS (R input), min size
XWE3 RFB R VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* NOR(R, F) pull-down nMOS (F input), min size
XWE4 RFB F VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* window delay line: four inverters with 0.35 um channels and one of 0.25 um (slow, low power),
* RFB to CK (= the earlier input edge, late): X is sampled at CK's rise
XWD1P W1 RFB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* delay nMOS, 0.35 um channel
XWD1N W1 RFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* delay stage 2
XWD2P W2 W1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* delay stage 2 nMOS
XWD2N W2 W1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* delay stage 3
XWD3P W3 W2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* delay stage 3 nMOS
XWD3N W3 W2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* delay stage 4
XWD4P W4 W3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* delay stage 4 nMOS
XWD4N W4 W3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* delay stage 5 gives CK; L=0.5 sets the window (L=0.25 let PHERR set at 105 ps at ff_cold,
* L=0.35 at 135)
XWD5P CK W4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* delay stage 5 nMOS, L=0.5
XWD5N CK W4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* CKB = not CK: restores a sharp edge and is the flip-flop's complementary clock; min size
XWC1 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* clock inverter nMOS
XWC2 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* CKD = not CKB: a sharp clock for the flip-flop (CK itself has the delay line's slow edge;
* with slow clock edges the master's input and feedback gates overlapped and M hung mid-rail)
XWC3 CKD CKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* sharp clock inverter nMOS, min size
XWC4 CKD CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* static master-slave flip-flop, positive edge: master open while CK low, slave while CK high
* master input gate (open at CK low), min size
XFM1 X CKB M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* master input gate pMOS
XFM2 X CKD M VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* master inverter M -> MB, min size
XFM3 MB M VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* master inverter nMOS
XFM4 MB M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* master feedback inverter MB -> MF, min size: static hold that regenerates fast (a long-L one
* left M near mid-rail for ~0.5 ns at ss_hot)
XFM5 MF MB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* master feedback inverter nMOS, min size
XFM6 MF MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* master feedback gate (closed at CK high), min size
XFM7 MF CKD M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* master feedback gate pMOS
XFM8 MF CKB M VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave input gate (open at CK high), min size
XFS1 MB CKD S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave input gate pMOS
XFS2 MB CKB S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave inverter S -> SB, min size
XFS3 SB S VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* slave inverter nMOS
XFS4 SB S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave feedback inverter SB -> SF, min size (as XFM5)
XFS5 SF SB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave feedback inverter nMOS, min size
XFS6 SF SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave feedback gate (closed at CK low)
XFS7 SF CKB S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave feedback gate pMOS
XFS8 SF CKD S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* PHERR output inverter (S = not X sampled): drives the logic's synchroniser, 2:1 sizing
XFO1 PHERR S VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* PHERR output nMOS
XFO2 PHERR S VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* wire loads, floorplan sketch: PFD outputs run ~30 um to the pump, reset net spans both halves
* wire load, floorplan sketch
Cw1 UP VSS 2f
* wire load, floorplan sketch
Cw2 UPB VSS 2f
* wire load, floorplan sketch
Cw3 DN VSS 2f
* wire load, floorplan sketch
Cw4 DNB VSS 2f
* wire load, floorplan sketch
Cw5 RST VSS 1f
* wire load, floorplan sketch
Cw6 PHERR VSS 5f
.ends wacmd_pfd
