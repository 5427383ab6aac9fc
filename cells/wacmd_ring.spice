* wacmd_ring: latch ring, shadow stage and its buffer
.subckt wacmd_ring VRING VSS CTRL VTRK B0 B1 B2 INJ O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN
* ---- reference without a resistor: about 25 uA, set by the nMOS betas and kT/q (review R33) ----
* core: XCA and XCM2 (8x) in weak inversion put kT/q ln 8 (about 54 mV at 27 C) on XCR, an nMOS in
* triode whose gate XCD holds at a fixed overdrive, so I = 2n a (bR^2/bD) (kT/q ln 8)^2: no
* resistor's corner, and a mild rise with temperature (mu T^2) that offsets the stages' slowing hot
* core pMOS diode: lvt for a small Vsg, W/L 4 at the core's 3.1 uA; L = 4 um, whose output
* resistance keeps the copies within about 1 % per 100 mV of VRING
XCM3 PB PB VRING VRING sky130_fd_pr__pfet_01v8_lvt W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* copy into the nMOS diode NB: 8 units of XCM3, about 25 uA, as the old reference gave
XCM4 NB PB VRING VRING sky130_fd_pr__pfet_01v8_lvt W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58 m=8
* copy into the core's diode XCA, one unit: the core's 3.1 uA
XCM5 NC PB VRING VRING sky130_fd_pr__pfet_01v8_lvt W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* copy into XCD, 4 units (12.5 uA): a = 4 sets XCD's overdrive near 0.3 V (strong inversion)
XCM6 G PB VRING VRING sky130_fd_pr__pfet_01v8_lvt W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58 m=4
* nMOS diode NB (feeds the shifters' sinks and PBL's copy): L = 2 um as they, unchanged
XCM1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* core diode: 8 units W/L 10, weak inversion (about 0.1 of the specific current) at 3.1 uA
XCA NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 m=8
* 8x XCA on the same gate, source on XCR: weak inversion gives kT/q ln 8 across XCR
XCM2 X2 NC CGS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 m=64
* cascode of XCM2 on NB: holds XCM2's drain while PB follows VRING; lvt, W/L 16 for a small Vgs
XCC2 PB NB X2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* the core's resistor, an nMOS in triode (about 60 mV on it) with XCD's gate: W/L 0.68 sets 3.1 uA;
* L = 4 um as XCD so that their thresholds match
XCR CGS G VSS VSS sky130_fd_pr__nfet_01v8 W=2.7 L=4 AD=0.783 AS=0.783 PD=5.98 PS=5.98
* gate of XCR: diode at 12.5 uA, W/L 1, overdrive about 0.3 V; L = 4 um as XCR
XCD G G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* start-up: weak long pMOS pull-up (about 1 uA) holds SU high while the reference is off
XSU1 SU VSS VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* start-up: once NB is up this pulls SU low and ends the start-up current
XSU2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* start-up: injects current from PB into the core's diode NC while SU is high (off in operation)
XSU3 PB SU NC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* wire load, floorplan sketch
Cw_pb PB VSS 20f
* wire load, floorplan sketch
Cw_nb NB VSS 20f
*
* ---- copies of the reference: PBL for the band legs, NF for the feet ----
* copy of NB's current into PBL: four units of XCM1, about 100 uA
XBMN PBL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=4
* the band legs' diode: four units of W 8, L 2 lvt at about 25 uA each, the gate voltage the
* band legs are sized for, with four times a unit's gm (back within a few ns after a band
* switches on and pulls its legs' gates down from VRING)
XBMD PBL PBL VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=4
* wire load of a rail along the stages, floorplan sketch
Cw_pbl PBL VSS 20f
* copy of PBL's current into NF: four units of XBMD's, about 100 uA
XFMP NF PBL VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=4
* the feet's diode: four units of XCM1 at four times its current, so that a foot of 22 units
* takes 22x the reference, with four times XCM1's gm on the five feet (about 8 pF)
XFMD NF NF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=4
* wire load of a rail along the stages, floorplan sketch
Cw_nf NF VSS 20f
*
* ---- level shifter CTRL -> BIAS (V-to-I from VRING, subtracted from a fixed sink) ----
* sink: 5x the reference (about 120 uA), the most the tuning leg can take
XLSI BIAS NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 AD=5.8 AS=5.8 PD=40.58 PS=40.58
* V-to-I resistor about 6 kohm from VRING: sets Kvco (I = (VRING-CTRL-Vsg)/R)
XLSR VRING LSS VSS sky130_fd_pr__res_high_po_0p35 L=6.45
* V-to-I pMOS, lvt and wide with its body on its source: small Vsg, so it conducts over the window
XLSP BIAS CTRL LSS LSS sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* diode of the tuning mirror: takes sink - V-to-I current, which rises with CTRL
XLSD BIAS BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* wire load, floorplan sketch
Cw_bias BIAS VSS 20f
*
* ---- VTRK -> TBIAS, the same shifter, smaller ----
* sink: 3x the reference (about 75 uA), the most the VTRK leg can take
XTSI TBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2 AD=3.48 AS=3.48 PD=24.58 PS=24.58
* V-to-I resistor about 12 kohm: sets the VTRK gain (its pMOS stops near VTRK = VRING - 0.65 V)
XTSR VRING TSS VSS sky130_fd_pr__res_high_po_0p35 L=12.9
* V-to-I pMOS, as XLSP
XTSP TBIAS VTRK TSS TSS sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* diode of the VTRK mirror
XTSD TBIAS TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* wire load, floorplan sketch
Cw_tbias TBIAS VSS 20f
*
* ---- band gate steering: BGk = PBL when Bk = 1 (legs on), VRING when Bk = 0 (legs off) ----
* band 0 pass: nMOS on B0 (a VDD level), about 1 kohm at 1.1 V over PBL; a pMOS pass at PBL's
* level sat below its threshold and left the legs' gates floating
XBG0 PBL B0 BG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* band 0 pull-up: legs' gates to VRING when off (B0 = 0; off while B0 is at VDD)
XBU0 BG0 B0 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* wire load, floorplan sketch
Cw_bg0 BG0 VSS 20f
* band 1 pass: nMOS on B1 (a VDD level), about 1 kohm at 1.1 V over PBL; a pMOS pass at PBL's
* level sat below its threshold and left the legs' gates floating
XBG1 PBL B1 BG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* band 1 pull-up: legs' gates to VRING when off (B1 = 0; off while B1 is at VDD)
XBU1 BG1 B1 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* wire load, floorplan sketch
Cw_bg1 BG1 VSS 20f
* band 2 pass: nMOS on B2 (a VDD level), about 1 kohm at 1.1 V over PBL; a pMOS pass at PBL's
* level sat below its threshold and left the legs' gates floating
XBG2 PBL B2 BG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* band 2 pull-up: legs' gates to VRING when off (B2 = 0; off while B2 is at VDD)
XBU2 BG2 B2 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* wire load, floorplan sketch
Cw_bg2 BG2 VSS 20f
*
* ---- stage 1 (injected; O4 -> O1 crossed, which inverts the ring): outputs O1P/O1N ----
* foot: 22 units of NF's diode (at most about 550 uA), a light starve whose fixed limit
* offsets the swing's supply sensitivity; L = 2 um as the diode
XF1 FT1 NF VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=2 AD=25.52 AS=25.52 PD=176.58 PS=176.58
* wire load, floorplan sketch
Cw_ft1 FT1 VSS 3f
* input pair: twice the minimum L (flicker noise), W = 4 um for speed at ss_hot
XN1_1 O1N O4N FT1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input pair, other side
XN2_1 O1P O4P FT1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* latch pMOS: minimum W at twice the minimum L, a weak latch so that the legs set the speed
XLP1_1 O1N O1P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* latch nMOS: minimum W at twice the minimum L, as the latch pMOS
XLN1_1 O1N O1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, pMOS
XLP2_1 O1P O1N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, nMOS
XLN2_1 O1P O1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* tuning leg of O1P: 5/8 of the diode XLSD's width, sets Kvco
XT_1_O1P O1P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* VTRK leg of O1P: half the width of the diode XTSD
XV_1_O1P O1P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* band leg B0 of O1P: unit leg, W/L 0.43x an XBMD unit's, the shorter L carrying more
XB0_1_O1P O1P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5 AD=0.2494 AS=0.2494 PD=2.3 PS=2.3
* band leg B1 of O1P: twice the unit width (binary weight)
XB1_1_O1P O1P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B2 of O1P: four times the unit width (binary weight)
XB2_1_O1P O1P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* wire load of a stage output, floorplan sketch (15 um pitch)
Cw_1_O1P O1P VSS 12f
* tuning leg of O1N: 5/8 of the diode XLSD's width, sets Kvco
XT_1_O1N O1N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* VTRK leg of O1N: half the width of the diode XTSD
XV_1_O1N O1N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* band leg B0 of O1N: unit leg, W/L 0.43x an XBMD unit's, the shorter L carrying more
XB0_1_O1N O1N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5 AD=0.2494 AS=0.2494 PD=2.3 PS=2.3
* band leg B1 of O1N: twice the unit width (binary weight)
XB1_1_O1N O1N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B2 of O1N: four times the unit width (binary weight)
XB2_1_O1N O1N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* wire load of a stage output, floorplan sketch (15 um pitch)
Cw_1_O1N O1N VSS 12f
* injection switch: W = 2 at minimum L, the lowest on-resistance for the short (gate INJ)
XS1 O1P INJ O1N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
*
* ---- stage 2: outputs O2P/O2N ----
* foot: 22 units of NF's diode (at most about 550 uA), a light starve whose fixed limit
* offsets the swing's supply sensitivity; L = 2 um as the diode
XF2 FT2 NF VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=2 AD=25.52 AS=25.52 PD=176.58 PS=176.58
* wire load, floorplan sketch
Cw_ft2 FT2 VSS 3f
* input pair: twice the minimum L (flicker noise), W = 4 um for speed at ss_hot
XN1_2 O2N O1P FT2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input pair, other side
XN2_2 O2P O1N FT2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* latch pMOS: minimum W at twice the minimum L, a weak latch so that the legs set the speed
XLP1_2 O2N O2P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* latch nMOS: minimum W at twice the minimum L, as the latch pMOS
XLN1_2 O2N O2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, pMOS
XLP2_2 O2P O2N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, nMOS
XLN2_2 O2P O2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* tuning leg of O2P: 5/8 of the diode XLSD's width, sets Kvco
XT_2_O2P O2P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* VTRK leg of O2P: half the width of the diode XTSD
XV_2_O2P O2P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* band leg B0 of O2P: unit leg, W/L 0.43x an XBMD unit's, the shorter L carrying more
XB0_2_O2P O2P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5 AD=0.2494 AS=0.2494 PD=2.3 PS=2.3
* band leg B1 of O2P: twice the unit width (binary weight)
XB1_2_O2P O2P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B2 of O2P: four times the unit width (binary weight)
XB2_2_O2P O2P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* wire load of a stage output, floorplan sketch (15 um pitch)
Cw_2_O2P O2P VSS 12f
* tuning leg of O2N: 5/8 of the diode XLSD's width, sets Kvco
XT_2_O2N O2N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* VTRK leg of O2N: half the width of the diode XTSD
XV_2_O2N O2N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* band leg B0 of O2N: unit leg, W/L 0.43x an XBMD unit's, the shorter L carrying more
XB0_2_O2N O2N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5 AD=0.2494 AS=0.2494 PD=2.3 PS=2.3
* band leg B1 of O2N: twice the unit width (binary weight)
XB1_2_O2N O2N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B2 of O2N: four times the unit width (binary weight)
XB2_2_O2N O2N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* wire load of a stage output, floorplan sketch (15 um pitch)
Cw_2_O2N O2N VSS 12f
* injection switch: W = 2 at minimum L, the lowest on-resistance for the short (gate VSS, as stage 1's)
XS2 O2P VSS O2N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
*
* ---- stage 3: outputs O3P/O3N ----
* foot: 22 units of NF's diode (at most about 550 uA), a light starve whose fixed limit
* offsets the swing's supply sensitivity; L = 2 um as the diode
XF3 FT3 NF VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=2 AD=25.52 AS=25.52 PD=176.58 PS=176.58
* wire load, floorplan sketch
Cw_ft3 FT3 VSS 3f
* input pair: twice the minimum L (flicker noise), W = 4 um for speed at ss_hot
XN1_3 O3N O2P FT3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input pair, other side
XN2_3 O3P O2N FT3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* latch pMOS: minimum W at twice the minimum L, a weak latch so that the legs set the speed
XLP1_3 O3N O3P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* latch nMOS: minimum W at twice the minimum L, as the latch pMOS
XLN1_3 O3N O3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, pMOS
XLP2_3 O3P O3N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, nMOS
XLN2_3 O3P O3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* tuning leg of O3P: 5/8 of the diode XLSD's width, sets Kvco
XT_3_O3P O3P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* VTRK leg of O3P: half the width of the diode XTSD
XV_3_O3P O3P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* band leg B0 of O3P: unit leg, W/L 0.43x an XBMD unit's, the shorter L carrying more
XB0_3_O3P O3P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5 AD=0.2494 AS=0.2494 PD=2.3 PS=2.3
* band leg B1 of O3P: twice the unit width (binary weight)
XB1_3_O3P O3P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B2 of O3P: four times the unit width (binary weight)
XB2_3_O3P O3P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* wire load of a stage output, floorplan sketch (15 um pitch)
Cw_3_O3P O3P VSS 12f
* tuning leg of O3N: 5/8 of the diode XLSD's width, sets Kvco
XT_3_O3N O3N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* VTRK leg of O3N: half the width of the diode XTSD
XV_3_O3N O3N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* band leg B0 of O3N: unit leg, W/L 0.43x an XBMD unit's, the shorter L carrying more
XB0_3_O3N O3N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5 AD=0.2494 AS=0.2494 PD=2.3 PS=2.3
* band leg B1 of O3N: twice the unit width (binary weight)
XB1_3_O3N O3N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B2 of O3N: four times the unit width (binary weight)
XB2_3_O3N O3N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* wire load of a stage output, floorplan sketch (15 um pitch)
Cw_3_O3N O3N VSS 12f
* injection switch: W = 2 at minimum L, the lowest on-resistance for the short (gate VSS, as stage 1's)
XS3 O3P VSS O3N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
*
* ---- stage 4: outputs O4P/O4N ----
* foot: 22 units of NF's diode (at most about 550 uA), a light starve whose fixed limit
* offsets the swing's supply sensitivity; L = 2 um as the diode
XF4 FT4 NF VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=2 AD=25.52 AS=25.52 PD=176.58 PS=176.58
* wire load, floorplan sketch
Cw_ft4 FT4 VSS 3f
* input pair: twice the minimum L (flicker noise), W = 4 um for speed at ss_hot
XN1_4 O4N O3P FT4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input pair, other side
XN2_4 O4P O3N FT4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* latch pMOS: minimum W at twice the minimum L, a weak latch so that the legs set the speed
XLP1_4 O4N O4P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* latch nMOS: minimum W at twice the minimum L, as the latch pMOS
XLN1_4 O4N O4P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, pMOS
XLP2_4 O4P O4N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, nMOS
XLN2_4 O4P O4N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* tuning leg of O4P: 5/8 of the diode XLSD's width, sets Kvco
XT_4_O4P O4P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* VTRK leg of O4P: half the width of the diode XTSD
XV_4_O4P O4P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* band leg B0 of O4P: unit leg, W/L 0.43x an XBMD unit's, the shorter L carrying more
XB0_4_O4P O4P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5 AD=0.2494 AS=0.2494 PD=2.3 PS=2.3
* band leg B1 of O4P: twice the unit width (binary weight)
XB1_4_O4P O4P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B2 of O4P: four times the unit width (binary weight)
XB2_4_O4P O4P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* wire load of a stage output, floorplan sketch (15 um pitch)
Cw_4_O4P O4P VSS 12f
* tuning leg of O4N: 5/8 of the diode XLSD's width, sets Kvco
XT_4_O4N O4N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* VTRK leg of O4N: half the width of the diode XTSD
XV_4_O4N O4N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* band leg B0 of O4N: unit leg, W/L 0.43x an XBMD unit's, the shorter L carrying more
XB0_4_O4N O4N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5 AD=0.2494 AS=0.2494 PD=2.3 PS=2.3
* band leg B1 of O4N: twice the unit width (binary weight)
XB1_4_O4N O4N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B2 of O4N: four times the unit width (binary weight)
XB2_4_O4N O4N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* wire load of a stage output, floorplan sketch (15 um pitch)
Cw_4_O4N O4N VSS 12f
* injection switch: W = 2 at minimum L, the lowest on-resistance for the short (gate VSS, as stage 1's)
XS4 O4P VSS O4N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
*
* ---- shadow stage (a copy of stage 1, never shorted): outputs O5P/O5N ----
* foot: 22 units of NF's diode (at most about 550 uA), a light starve whose fixed limit
* offsets the swing's supply sensitivity; L = 2 um as the diode
XF5 FT5 NF VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=2 AD=25.52 AS=25.52 PD=176.58 PS=176.58
* wire load, floorplan sketch
Cw_ft5 FT5 VSS 3f
* input pair: twice the minimum L (flicker noise), W = 4 um for speed at ss_hot
XN1_5 O5N O4N FT5 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input pair, other side
XN2_5 O5P O4P FT5 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* latch pMOS: minimum W at twice the minimum L, a weak latch so that the legs set the speed
XLP1_5 O5N O5P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* latch nMOS: minimum W at twice the minimum L, as the latch pMOS
XLN1_5 O5N O5P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, pMOS
XLP2_5 O5P O5N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, nMOS
XLN2_5 O5P O5N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* tuning leg of O5P: 5/8 of the diode XLSD's width, sets Kvco
XT_5_O5P O5P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* VTRK leg of O5P: half the width of the diode XTSD
XV_5_O5P O5P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* band leg B0 of O5P: unit leg, W/L 0.43x an XBMD unit's, the shorter L carrying more
XB0_5_O5P O5P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5 AD=0.2494 AS=0.2494 PD=2.3 PS=2.3
* band leg B1 of O5P: twice the unit width (binary weight)
XB1_5_O5P O5P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B2 of O5P: four times the unit width (binary weight)
XB2_5_O5P O5P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* wire load of a stage output, floorplan sketch (15 um pitch)
Cw_5_O5P O5P VSS 12f
* tuning leg of O5N: 5/8 of the diode XLSD's width, sets Kvco
XT_5_O5N O5N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58
* VTRK leg of O5N: half the width of the diode XTSD
XV_5_O5N O5N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* band leg B0 of O5N: unit leg, W/L 0.43x an XBMD unit's, the shorter L carrying more
XB0_5_O5N O5N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5 AD=0.2494 AS=0.2494 PD=2.3 PS=2.3
* band leg B1 of O5N: twice the unit width (binary weight)
XB1_5_O5N O5N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B2 of O5N: four times the unit width (binary weight)
XB2_5_O5N O5N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* wire load of a stage output, floorplan sketch (15 um pitch)
Cw_5_O5N O5N VSS 12f
* injection switch: W = 2 at minimum L, the lowest on-resistance for the short (gate VSS, as stage 1's off)
XS5 O5P VSS O5N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
*
* ---- shadow buffer: O5P/O5N -> SHP/SHN, the divider's CKP/CKN ----
* Each side: one input device on a shadow output, a pseudo-nMOS load, two inverters. A side trips
* on its input's fast falling edge, so SHP rises as O5N falls and SHN rises as O5P falls.
* input of the SHN side: a stage's input device (W = 4, L = 0.3), so O5P carries a stage input
XBI1 BFN O5P VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input of the SHP side, the same
XBI2 BFP O5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* load: W = 2 at minimum L (about 0.4 mA on): the input trips it near the crossing level and it
* pulls up in about 40 ps; the input device at full gate voltage holds it under 0.1 V
XBL1 BFN VSS VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* load of the SHP side, the same
XBL2 BFP VSS VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* wire load, floorplan sketch (local)
Cw_bfn BFN VSS 2f
* wire load, floorplan sketch (local)
Cw_bfp BFP VSS 2f
* first inverter pMOS: small (W = 1.5, twice the nMOS), a light load on the pseudo-nMOS node
XBA1P BGN BFN VRING VRING sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* first inverter nMOS
XBA1N BGN BFN VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 AD=0.2175 AS=0.2175 PD=2.08 PS=2.08
* first inverter of the SHP side, pMOS
XBA2P BGP BFP VRING VRING sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* first inverter of the SHP side, nMOS
XBA2N BGP BFP VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 AD=0.2175 AS=0.2175 PD=2.08 PS=2.08
* wire load, floorplan sketch (local)
Cw_bgn BGN VSS 1f
* wire load, floorplan sketch (local)
Cw_bgp BGP VSS 1f
* output inverter pMOS: W = 3 drives the divider's clock input (about 6 fF) and the wire with
* 60-70 ps edges at every corner
XBO1P SHN BGN VRING VRING sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* output inverter nMOS: half the pMOS
XBO1N SHN BGN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* output inverter of SHP, pMOS
XBO2P SHP BGP VRING VRING sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* output inverter of SHP, nMOS
XBO2N SHP BGP VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* wire load to the divider beside the shadow, floorplan sketch
Cw_shp SHP VSS 10f
* wire load to the divider beside the shadow, floorplan sketch
Cw_shn SHN VSS 10f
*
* ---- dummy cell inputs: O1, O2 and O5 carry one cell input beyond their next stage ----
* dummy input of O1P: an input-pair nMOS of the same size, drain and source at VSS
XD_O1P VSS O1P VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* dummy input of O1N: an input-pair nMOS of the same size, drain and source at VSS
XD_O1N VSS O1N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* dummy input of O2P: an input-pair nMOS of the same size, drain and source at VSS
XD_O2P VSS O2P VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* dummy input of O2N: an input-pair nMOS of the same size, drain and source at VSS
XD_O2N VSS O2N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* dummy input of O5P: an input-pair nMOS of the same size, drain and source at VSS
XD_O5P VSS O5P VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* dummy input of O5N: an input-pair nMOS of the same size, drain and source at VSS
XD_O5N VSS O5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 AD=1.16 AS=1.16 PD=8.58 PS=8.58
.ends wacmd_ring
