* wacmd_cp: replica-matched charge pump
.subckt wacmd_cp VDD VSS UP UPB DN DNB EN PRESET D0 D1 D2 D3 IREF OUT NZ

* ---- nMOS reference: IREF (10 uA) into a self-biased cascode diode ----
* cascode gate VBCN = VBN + 10 uA x 25 kOhm: 0.2 V over the main device's Vdsat (wide swing)
* res_high_po 0.35 um x 23 um, ~25 kOhm at 10 uA: sets the mains' Vds ~0.2 V (saturated)
XRN IREF VBN VSS sky130_fd_pr__res_high_po_0p35 L=23
* reference cascode, 10 units (W = 10 x 8): the legs' cascodes' density; L=0.5 is enough
XNCR VBN IREF NXR VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 AD=23.2 AS=23.2 PD=160.58 PS=160.58
* reference main, half of 10 units of 1 uA: the reference twice as wide as the 2 uA unit's, so
* the legs carry half for the same IREF (legs unchanged: their area and match kept); two
* devices of W=40 (L=2: area for match) keep the width ratio to the legs, and the kit's
* narrow-width error with it (one W=80 device gave Iup 1 % high)
XNMR NXR VBN NSR VSS sky130_fd_pr__nfet_01v8 W=40 L=2 AD=11.6 AS=11.6 PD=80.58 PS=80.58
* reference main, the other half, as XNMR
XNMR2 NXR VBN NSR VSS sky130_fd_pr__nfet_01v8 W=40 L=2 AD=11.6 AS=11.6 PD=80.58 PS=80.58
* replica of the bit switch (always on): same drop as in the legs, 10 units (W = 10 x 4)
XNSR NSR VDD VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 AD=11.6 AS=11.6 PD=80.58 PS=80.58

* ---- nMOS sink legs, binary 1,2,4,8 units, drains joined at NN ----
* D0 leg main, 1 unit
XNM0 NX0 VBN NS0 VSS sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* D0 bit switch in the main's source: wide, ~1 mV drop; same cell as XNSR
XNS0 NS0 D0 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* D0 leg cascode, as XNCR
XNC0 NN IREF NX0 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* D1 leg main, 2 units
XNM1 NX1 VBN NS1 VSS sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* D1 bit switch, 2 units
XNS1 NS1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* D1 leg cascode, 2 units
XNC1 NN IREF NX1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* D2 leg main, 4 units
XNM2 NX2 VBN NS2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* D2 bit switch, 4 units
XNS2 NS2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* D2 leg cascode, 4 units
XNC2 NN IREF NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* D3 leg main, 8 units
XNM3 NX3 VBN NS3 VSS sky130_fd_pr__nfet_01v8 W=64 L=2 AD=18.56 AS=18.56 PD=128.58 PS=128.58
* D3 bit switch, 8 units
XNS3 NS3 D3 VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* D3 leg cascode, 8 units
XNC3 NN IREF NX3 VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 AD=18.56 AS=18.56 PD=128.58 PS=128.58

* ---- pMOS reference: a 5 uA copy of IREF pulls on a self-biased pMOS cascode diode ----
* nMOS copy of the reference, 5 units (5 uA), cascoded like the legs (same Vds as the reference)
XNMP NXP VBN NSP VSS sky130_fd_pr__nfet_01v8 W=40 L=2 AD=11.6 AS=11.6 PD=80.58 PS=80.58
* its always-on switch, as XNSR
XNSP NSP VDD VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 AD=5.8 AS=5.8 PD=40.58 PS=40.58
* its cascode, as XNCR
XNCP VBCP IREF NXP VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 AD=11.6 AS=11.6 PD=80.58 PS=80.58
* res_high_po ~50 kOhm: VBCP = VBP - 0.25 V at 5 uA, the pMOS cascode's wide-swing bias
XRP VBP VBCP VSS sky130_fd_pr__res_high_po_0p35 L=46
* pMOS reference cascode, 5 units (W = 5 x 16, L=0.5), wide for a low Vdsat
XPCR VBP VBCP PXR VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 AD=23.2 AS=23.2 PD=160.58 PS=160.58
* pMOS reference main, 5 units of 1 uA (W = 5 x 16, L=2: pMOS is weaker, twice the nMOS width)
XPMR PXR VBP PSR VDD sky130_fd_pr__pfet_01v8 W=80 L=2 AD=23.2 AS=23.2 PD=160.58 PS=160.58
* replica of the pMOS bit switch (always on), 5 units (W = 5 x 8)
XPSR PSR VSS VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 AD=11.6 AS=11.6 PD=80.58 PS=80.58

* ---- pMOS source legs, binary 1,2,4,8 units, drains joined at NP ----
* D0 leg main, 1 unit
XPM0 PX0 VBP PS0 VDD sky130_fd_pr__pfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* D0 bit switch (on when D0 = 1, gate D0B), as XPSR
XPS0 PS0 D0B VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* D0 leg cascode, as XPCR
XPC0 NP VBCP PX0 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* D1 leg main, 2 units
XPM1 PX1 VBP PS1 VDD sky130_fd_pr__pfet_01v8 W=32 L=2 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* D1 bit switch, 2 units
XPS1 PS1 D1B VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* D1 leg cascode, 2 units
XPC1 NP VBCP PX1 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* D2 leg main, 4 units
XPM2 PX2 VBP PS2 VDD sky130_fd_pr__pfet_01v8 W=64 L=2 AD=18.56 AS=18.56 PD=128.58 PS=128.58
* D2 bit switch, 4 units
XPS2 PS2 D2B VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* D2 leg cascode, 4 units
XPC2 NP VBCP PX2 VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 AD=18.56 AS=18.56 PD=128.58 PS=128.58
* D3 leg main, 8 units
XPM3 PX3 VBP PS3 VDD sky130_fd_pr__pfet_01v8 W=128 L=2 AD=37.12 AS=37.12 PD=256.58 PS=256.58
* D3 bit switch, 8 units
XPS3 PS3 D3B VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.15 AD=18.56 AS=18.56 PD=128.58 PS=128.58
* D3 leg cascode, 8 units
XPC3 NP VBCP PX3 VDD sky130_fd_pr__pfet_01v8 W=128 L=0.5 AD=37.12 AS=37.12 PD=256.58 PS=256.58

* ---- bit inverters for the pMOS bit switches (static) ----
* D0 inverter pMOS, min size: static control
XID0P D0B D0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* D0 inverter nMOS, min size
XID0N D0B D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* D1 inverter pMOS, min size
XID1P D1B D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* D1 inverter nMOS, min size
XID1N D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* D2 inverter pMOS, min size
XID2P D2B D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* D2 inverter nMOS, min size
XID2N D2B D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* D3 inverter pMOS, min size
XID3P D3B D3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* D3 inverter nMOS, min size
XID3N D3B D3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* ---- switch drives gated by EN: GUN = UP.EN, GUP = not GUN, GDN = DN.EN, GDP = not GDN;
*      NAND and NOR, then a strong inverter each, the pair tied by a cross-coupled aligner so
*      both halves of each steering gate switch at the same instant ----
* EN inverter pMOS, min size (static)
XIENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* EN inverter nMOS, min size
XIENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* GUA = NAND(UP, EN): pull-up pMOS (UP input), 1 um: ~25 ps edges into the small gates
XGU1 GUA UP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* GUA pull-up pMOS (EN input)
XGU2 GUA EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* GUA series pull-down nMOS (UP input), 1 um (two in series)
XGU3 GUA UP GUX VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* GUA series pull-down nMOS (EN input)
XGU4 GUX EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* GUB = NOR(UPB, ENB): series pull-up pMOS (UPB input), 2 um (two pMOS in series)
XGU5 GUY UPB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* GUB series pull-up pMOS (ENB input)
XGU6 GUB ENB GUY VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* GUB pull-down nMOS (UPB input), 0.5 um
XGU7 GUB UPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* GUB pull-down nMOS (ENB input)
XGU8 GUB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* GDA = NAND(DN, EN): the DN copy of XGU1..4 (same sizes: symmetric timing)
XGD1 GDA DN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* as XGU2
XGD2 GDA EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* as XGU3
XGD3 GDA DN GDX VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* as XGU4
XGD4 GDX EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* GDB = NOR(DNB, ENB): as XGU5..8
XGD5 GDY DNB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* as XGU6
XGD6 GDB ENB GDY VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* as XGU7
XGD7 GDB DNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* as XGU8
XGD8 GDB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* UP side second stage: GUN = not GUA, pMOS 3 um: ~10 ps edges into the four steering gates
XGU9 GUN GUA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* GUN inverter nMOS, 1.5 um (2:1 for equal rise and fall)
XGU10 GUN GUA VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* GUP = not GUB, same size as XGU9: the two edges are made alike
XGU11 GUP GUB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* GUP inverter nMOS, as XGU10
XGU12 GUP GUB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* cross-coupled aligner GUP -> GUN, 0.4x the drive inverters: pulls the crossing of GUN
* and GUP together (NAND vs NOR skew), weak enough to flip with them
XGU13 GUN GUP VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 AD=0.348 AS=0.348 PD=2.98 PS=2.98
* aligner nMOS
XGU14 GUN GUP VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78
* aligner GUN -> GUP, as XGU13
XGU15 GUP GUN VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 AD=0.348 AS=0.348 PD=2.98 PS=2.98
* aligner nMOS
XGU16 GUP GUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78
* DN side second stage: GDN = not GDA, pMOS 3 um: ~10 ps edges into the four steering gates
XGD9 GDN GDA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* GDN inverter nMOS, 1.5 um (2:1 for equal rise and fall)
XGD10 GDN GDA VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* GDP = not GDB, same size as XGD9: the two edges are made alike
XGD11 GDP GDB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* GDP inverter nMOS, as XGD10
XGD12 GDP GDB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* cross-coupled aligner GDP -> GDN, 0.4x the drive inverters: pulls the crossing of GDN
* and GDP together (NAND vs NOR skew), weak enough to flip with them
XGD13 GDN GDP VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 AD=0.348 AS=0.348 PD=2.98 PS=2.98
* aligner nMOS
XGD14 GDN GDP VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78
* aligner GDN -> GDP, as XGD13
XGD15 GDP GDN VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 AD=0.348 AS=0.348 PD=2.98 PS=2.98
* aligner nMOS
XGD16 GDP GDN VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78

* ---- steering transmission gates: OUT spans 0.4..1.3 V, so both halves; low-Vt (regular
*      devices dropped 0.3-0.5 V mid-window from body effect); small: little channel charge ----
* UP to OUT, nMOS half (on at GUN = 1), low-Vt W=0.5 L=0.15: channel charge weighs twice against
* Icp = 15 uA (W=1: nominal static error 6.8 ps at ff_cold, W=0.5: 5.0; W=2: sigma 1.6x)
XSPON NP GUN OUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* UP to OUT, pMOS half (on at GUP = 0); L=0.35 is the low-Vt pMOS minimum
XSPOP NP GUP OUT VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* UP to DUM, nMOS half (on at GUP = 1), as XSPON
XSPDN NP GUP DUM VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* UP to DUM, pMOS half (on at GUN = 0)
XSPDP NP GUN DUM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* DN from OUT, nMOS half (on at GDN = 1), as XSPON
XSNON NN GDN OUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* DN from OUT, pMOS half (on at GDP = 0)
XSNOP NN GDP OUT VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* DN from DUM, nMOS half (on at GDP = 1), as XSPON
XSNDN NN GDP DUM VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* DN from DUM, pMOS half (on at GDN = 0)
XSNDP NN GDN DUM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ---- OTA: unity-gain follower DUM = OUT, two stages (one stage left tens of mV of offset) ----
* tail: 20 units of the nMOS main (20 uA) from VBN: gm and slew for the follower (10 uA, with a
* 50 uA sink: DUM error 6.0 against 4.2 mV, nominal static error 4.1 against 2.5 ps at tt)
XOT OTS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=2 AD=46.4 AS=46.4 PD=320.58 PS=320.58
* input on DUM (feedback side), native 3.3 V nMOS: Vgs ~0.1 V, works down to OUT = 0.3 V;
* W=64 L=0.9 (the longest binned L): 1.1 mV sigma (offset x steering-node C is charge each cycle)
XOI1 OD1 DUM OTS VSS sky130_fd_pr__nfet_03v3_nvt W=64 L=0.9 AD=18.56 AS=18.56 PD=128.58 PS=128.58
* input on OUT, as XOI1
XOI2 OD2 OUT OTS VSS sky130_fd_pr__nfet_03v3_nvt W=64 L=0.9 AD=18.56 AS=18.56 PD=128.58 PS=128.58
* mirror load diode, low-Vt pMOS: small Vsg leaves the pair headroom at OUT = 1.3 V; L=2 for
* gain; W=64: Vsg ~0.57 V at 10 uA and area for match (low-Vt pMOS mismatch is large)
XOL1 OD1 OD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=2 AD=18.56 AS=18.56 PD=128.58 PS=128.58
* mirror load output side, as XOL1
XOL2 OD2 OD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=2 AD=18.56 AS=18.56 PD=128.58 PS=128.58
* second stage pMOS at 100 uA: L=0.5 keeps OD2's capacitance small (a W=128 L=2 device made the
* follower slew-bound); W=60 puts OD2 at OD1 at the window's centre (offset within 2 mV)
XO2P DUM OD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 AD=17.4 AS=17.4 PD=120.58 PS=120.58
* second stage sink, 100 units (100 uA) from VBN: over 1.5 x the largest Icp (22.5 uA), and sets
* XO2P's gm (the follower's step error is about Icp/gm); kept at 100 uA, as XOT
XO2N DUM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=800 L=2 AD=232 AS=232 PD=1600.58 PS=1600.58
* feed-forward kick: GDN rises when DN conducts (UP's current then runs into DUM), GUP falls when
* UP conducts; each MIM (~3.5 fF) steps OD2 by about what moves XO2P's current by Icp at D = 15
* (15 uA), and the two cancel when UP and DN switch together
XOF1 GDN OD2 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
* feed-forward kick from GUP, as XOF1
XOF2 GUP OD2 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
* Miller capacitor, MIM 10 x 10 um (~0.2 pF): unity gain below the output pole at every corner
XOCC OD2 OCZ sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* nulling resistor ~2.3 kOhm, res_high_po 1.41 um: moves the Miller zero into the left half-plane
XORZ OCZ DUM VSS sky130_fd_pr__res_high_po_1p41 L=9

* ---- PRESET: two switched dividers at 0.444 x VDD, one onto OUT, one onto NZ (C1's plate);
*      current flows only while PRESET ----
* PRESET inverter pMOS, 4 um: the switches' gates (~0.3 pF) within a few ns
XIPRP PRB PRESET VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* PRESET inverter nMOS, 2 um
XIPRN PRB PRESET VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* OUT divider top switch, pMOS 32 um: a few % of the top resistor, as XPOB of the bottom one
* (equal shares keep the ratio over corners)
XPOT POT PRB VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* OUT divider top res_high_po, 2.85 um wide (0.15 mA/um): ~1.95 kOhm
XROT POT POM VSS sky130_fd_pr__res_high_po_2p85 L=15.9
* OUT divider bottom res_high_po: ~1.58 kOhm, 0.444 x VDD at POM with the switches, ~0.9 kOhm
* Thevenin
XROB POM POB VSS sky130_fd_pr__res_high_po_2p85 L=12.6
* OUT divider bottom switch, nMOS 12 um: the same share of its resistor as XPOT
XPOB POB PRESET VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 AD=3.48 AS=3.48 PD=24.58 PS=24.58
* OUT tie, nMOS half, 20 um: with XPOP ~0.15-0.3 kOhm over the window (4 and 8 um gave a
* 92 ns time constant from VRING, both halves weak near the centre)
XPON POM PRESET OUT VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 AD=5.8 AS=5.8 PD=40.58 PS=40.58
* OUT tie, pMOS half, 40 um
XPOP POM PRB OUT VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 AD=11.6 AS=11.6 PD=80.58 PS=80.58
* NZ divider top switch, as XPOT
XPZT PZT PRB VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* NZ divider top resistor, as XROT
XRZT PZT PZM VSS sky130_fd_pr__res_high_po_2p85 L=15.9
* NZ divider bottom resistor, as XROB
XRZB PZM PZB VSS sky130_fd_pr__res_high_po_2p85 L=12.6
* NZ divider bottom switch, as XPOB
XPZB PZB PRESET VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 AD=3.48 AS=3.48 PD=24.58 PS=24.58
* NZ tie onto C1's top plate, nMOS half, as XPON: C1 through about 1.1 kOhm, tau ~70 ns (tt)
XPZN PZM PRESET NZ VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 AD=5.8 AS=5.8 PD=40.58 PS=40.58
* NZ tie, pMOS half, as XPOP
XPZP PZM PRB NZ VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 AD=11.6 AS=11.6 PD=80.58 PS=80.58

* wire loads, floorplan sketch: steering nodes and the OUT stub (~20 um each)
* wire load, floorplan sketch
Cw1 NP VSS 2f
* wire load, floorplan sketch
Cw2 NN VSS 2f
* wire load, floorplan sketch
Cw3 OUT VSS 5f
* wire load, floorplan sketch
Cw4 DUM VSS 3f
.ends wacmd_cp
