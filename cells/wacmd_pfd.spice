* wacmd_pfd: tri-state PFD with a phase window
.subckt wacmd_pfd VDD VSS REF FB RSTB UP UPB DN DNB PHERR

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
* pull-up of B when A falls (ends the UP pulse); 6 um: fast reset, beats the weak keeper (4 um
* gave a 151 ps reset at ss_hot once the junctions were in, against 150)
XUB1 UB UA VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 AD=1.74 AS=1.74 PD=12.58 PS=12.58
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
XDB1 DB DA VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 AD=1.74 AS=1.74 PD=12.58 PS=12.58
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

* ---- reset: RST = UP AND DN (NOR of the flip-flops' inner nodes) OR NOT RSTD ----
* three gate delays (RST rises, A falls, B rises) make the reset pulse
* series pull-up pMOS (B_up input); 4 um: the two series pMOS drive four gates on RST (5.5 um cut
* the reset more but a faster RST raised the charge's slope near zero from 27 to 43 uA, review R5)
XRN1 RN1 UB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* series pull-up pMOS (B_dn input), same size
XRN2 RST DB RN1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* RSTD low holds RST high (UP, DN cleared, their A nodes held low); min size: a static level
XRN7 RST RSTD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pull-down nMOS (B_up input); 1 um: RST's fall only re-arms the flip-flops
XRN3 RST UB RN3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* pull-down nMOS (B_dn input)
XRN4 RST DB RN3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* RSTD's foot under both pull-downs; 2 um, their sum, so RST falls as fast as without it
XRN6 RN3 RSTD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ---- phase window: the PFD's pulse X = UP OR DN sets a latch; the latch's edge, delayed by
* the line, samples X into PHERR and then clears the latch ----
* NOR pull-up series pMOS (UP input); 2 um: XB rises as fast as it falls, so X is not stretched
XWN1 WN1 UP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* NOR pull-up series pMOS (DN input)
XWN2 XB DN WN1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* NOR pull-down nMOS (UP input); min size: the same load on UP as on DN
XWN3 XB UP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* NOR pull-down nMOS (DN input)
XWN4 XB DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* X = UP OR DN, the latch's set and the flip-flop's data; 2:1 inverter
XWX1 X XB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* data inverter nMOS
XWX2 X XB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* window latch, the PFD's own flip-flop again: WA is charged while X and CLR are low and
* discharged by CLR; WB falls on X's rise while WA is high (the latch set), rises when WA falls.
* Set only by a rise of X: cleared while X is still high, it stays clear until X falls.
* precharge of WA, X input; min size, as the flip-flops' A: WA carries a fifth of A's gate
* load, so the latch re-arms before the PFD can make its next pulse
XLA1 LN1 X VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* precharge of WA, CLR input (no fight with the discharge), min size
XLA2 WA CLR LN1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* discharge of WA by CLR; min size: the clear has a line's delay to act
XLA3 WA CLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pull-up of WB when WA falls (clears the latch); 0.84 um against the weak keeper
XLB1 WB WA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pull-down of WB: X high AND WA high; 0.84 um each, so the ~75 ps pulse at lock (ff_cold) sets it
XLB2 WB X LN2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* second device of the series pull-down, gated by WA
XLB3 LN2 WA VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* weak keeper of WB high (latch clear): long L, min W, overridden by the set
XLK1 WB W1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* weak keeper of WB low (latch set): long L, min W, overridden by the clear
XLK2 WB W1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* window delay line, WB to CK (CK rises Tw after X rises): three inverters, the first at min L
* (it drives the keepers), the others with 0.5 um channels: slow, low power (five inverters put
* the threshold at about 350 ps at tt; three with 0.35 um channels at about 120 ps)
* stage 1, pMOS: W1 rises as the latch sets
XWD1P W1 WB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 1 nMOS, min size
XWD1N W1 WB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 2 pMOS, 0.5 um channel
XWD2P W2 W1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 2 nMOS: its fall of W2 sets the window; 0.46 um centres it in 150-350 ps over corners
* (0.42: 178-338 ps, 0.5: 170-312)
XWD2N W2 W1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.46 L=0.5 AD=0.1334 AS=0.1334 PD=1.5 PS=1.5
* stage 3 pMOS gives CK's rise, 0.5 um channel
XWD3P CK W2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* stage 3 nMOS, 0.5 um channel
XWD3N CK W2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* CKB = not CK: restores a sharp edge and is the flip-flop's complementary clock; min size
XWC1 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* clock inverter nMOS
XWC2 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* CKD = not CKB: a sharp clock for the flip-flop (CK itself has the delay line's slow edge;
* with slow clock edges the master's input and feedback gates overlapped and M hung mid-rail)
XWC3 CKD CKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* sharp clock inverter nMOS, min size
XWC4 CKD CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* CLR = NAND(CKB, RSTD): clears the latch once CK has risen (the sample is taken), or while
* RSTD is low; min sizes, it drives two min gates. pMOS on CKB
XCL1 CLR CKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pMOS on RSTD
XCL2 CLR RSTD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* series nMOS on CKB
XCL3 CLR CKB CL1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* series nMOS on RSTD
XCL4 CL1 RSTD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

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
* slave gate SB = NAND(S, RSTD): RSTD low makes SB high, so the feedback holds S low (PHERR 1)
* after the release; pMOS on S, 2:1 as the master's inverter
XFS3 SB S VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pMOS on RSTD, min size (a static level)
XFS9 SB RSTD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* series nMOS on S, min size
XFS4 SB S FS1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* series nMOS on RSTD, min size
XFS10 FS1 RSTD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave feedback inverter SB -> SF, min size (as XFM5)
XFS5 SF SB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave feedback inverter nMOS, min size
XFS6 SF SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave feedback gate (closed at CK low)
XFS7 SF CKB S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* slave feedback gate pMOS
XFS8 SF CKD S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* PHERR = NAND(S, RSTD) (S = not X sampled): drives the logic's synchroniser; 1 um pMOS on S
XFO1 PHERR S VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* pMOS on RSTD: PHERR high at once while RSTD is low; min size (a static level)
XFO3 PHERR RSTD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* series nMOS on S; 1 um, twice the inverter's 0.5 for the two-high stack
XFO2 PHERR S FO1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* series nMOS on RSTD, as XFO2
XFO4 FO1 RSTD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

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

* ---- release: RSTD, the PFD's own reset, falls one NAND and one inverter after RSTB falls and
* rises only a delay after RSTB rises, so the REFD edge that comes with the logic's release finds
* the PFD still held (review R29); RSTB drives only this section
* stage 1, RD1 = not RSTB; pMOS min size: RD1 back high at once when RSTB falls
XRD1P RD1 RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 1 nMOS, min W, 2.5 um channel: its weak pull-down discharges XRD2P's long gate slowly,
* half of the delay (L 2.5 for both long devices: release 1.23/1.83/2.77 ns at ff_cold/tt/ss_hot;
* 2 for both: 0.92-2.11 ns; 3 for both: 1.59-3.52 ns)
XRD1N RD1 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 2 pMOS, min W, 2.5 um channel: the load of stage 1 (its gate) and a weak pull-up of RD2,
* the other half of the delay
XRD2P RD2 RD1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* stage 2 nMOS, min size: RD2 back low at once when RSTB falls
XRD2N RD2 RD1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* RSTN = NAND(RSTB, RD2): rises as soon as RSTB falls, falls once RD2 has risen; 2:1 sizes at
* twice the minimum, so it drives the output inverter's 3 um of gate fast. pMOS on RSTB
XRD3P RSTN RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* pMOS on RD2
XRD4P RSTN RD2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* series nMOS on RSTB
XRD3N RSTN RSTB RDN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* series nMOS on RD2
XRD4N RDN RD2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* RSTD = not RSTN; 2:1, 2 um pMOS: drives the 5.5 um of gate that RSTB drove before (RST, CLR,
* the slave's and PHERR's NANDs), the clear 75-120 ps after RSTB's fall over corners
XRD5P RSTD RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* RSTD inverter nMOS
XRD5N RSTD RSTN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends wacmd_pfd
