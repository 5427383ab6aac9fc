* wacmd_ring: the fabric-clock ring of wacmd (release 0.1, schematic with floorplan wire loads)
*
* What it does: four differential latch delay cells in a ring (O1..O4) and a fifth "shadow"
* stage, identical to stage 1 and driven by O4 like it, never shorted (SHP/SHN clock the
* divider). Each cell: an nMOS input pair pulling the outputs down through a starving nMOS foot,
* cross-coupled inverters between the outputs (rail-to-rail swing), and pMOS load legs from
* VRING to each output, all of them current mirrors (gates referred to VRING):
*   - tuning leg, gate BIAS, from the level shifter CTRL -> BIAS (frequency rises with CTRL);
*   - VTRK leg, gate TBIAS, from an identical shifter VTRK -> TBIAS (rises with VTRK);
*   - three switched band legs (B0 x1, B1 x2, B2 x4), gates steered to PB or to VRING; the legs
*     add a fixed current each, so each band adds frequency (additive bands).
* An nMOS injection switch sits across every stage's outputs: gate INJ on stage 1, VSS on
* stages 2-4 and the shadow (equal loading).
* Supply rejection (review F2): the feet and the band legs take their currents from a
* constant-gm reference on res_high_po inside the cell (PB, NB), nearly independent of VRING;
* the two shifters take the control voltage against VRING (pMOS V-to-I from VRING subtracted
* from a constant-gm sink), so CTRL and VTRK that move with VRING do not move the legs.
* Deviation from the architecture text: one tuning gate BIAS per leg, no second gate BIASN;
* the shifter is a current-mode (V-to-I) shifter, not a ~1 V level shift (see the design notes).
*
* Ports (agreed order): VRING VSS CTRL VTRK B0 B1 B2 INJ O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN
*   VRING  quiet ring rail (VDD - 0.2 V nominal), VSS ground
*   CTRL   control voltage, window 0.4 V ... VRING - 0.4 V, frequency rises with it
*   VTRK   tracking voltage, mid VRING/2, range 0.3 ... VRING - 0.3 V, frequency rises with it
*   B0..B2 band code (CMOS levels 0 / VDD), frequency rises with the code
*   INJ    injection pulse (0 ... VRING), shorts O1P-O1N while high
*   O1P..O4N ring stage outputs (0 ... VRING), O3P/O3N to the output buffer
*   SHP/SHN shadow of stage 1, to the divider
* Budget (shared/architecture.md): ring with shadow <= 5 mW at 750 MHz (tt); range: lowest band
* at the window's low end <= 450 MHz (ff_cold), highest band at the high end >= 825 MHz (ss_hot),
* band overlap >= 30 % (design), Kvco about 180 MHz/V in every band, ring kvdd <= 150 MHz/V,
* VTRK range >= +-12 %. Measured figures: benches/ring.py.
*
* Floorplan sketch for the wire loads (Cw...): stages in a row, 15 um pitch, the shifters and
* the reference at one end: stage outputs 12 fF, the long bias rails (BIAS, TBIAS, PB, NB,
* BG0..2) 20 fF, the feet 3 fF.
*
.subckt wacmd_ring VRING VSS CTRL VTRK B0 B1 B2 INJ O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN
*
* ---- constant-gm reference (beta multiplier): I about 25 uA, set by R and the nMOS beta -----
* pMOS mirror of the reference: lvt for headroom at VRING = 1.51 V, L = 2 um for output
* resistance (the reference current then moves about 2 % per 50 mV of VRING)
XCM3 PB PB VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2
* mirror output into the nMOS diode NB, same size as XCM3: 1:1
XCM4 NB PB VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2
* nMOS diode of the reference (NB feeds the feet and the shifters' sinks): L = 2 um as they
XCM1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2
* 4x wider degenerated nMOS: K = 4 sets I = 2(1-1/sqrt K)^2/(beta R^2)
XCM2 PB NB CGS VSS sky130_fd_pr__nfet_01v8 W=16 L=2
* degeneration resistor about 4.3 kohm: sets the reference current (about 25 uA)
XCR CGS VSS VSS sky130_fd_pr__res_high_po_0p35 L=4.62
* start-up: weak long pMOS pull-up (about 1 uA) holds SU high while the reference is off
XSU1 SU VSS VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=8
* start-up: once NB is up this pulls SU low and ends the start-up current
XSU2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
* start-up: injects current from PB into NB while SU is high (off in operation)
XSU3 PB SU NB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
* wire load, floorplan sketch
Cw_pb PB VSS 20f
* wire load, floorplan sketch
Cw_nb NB VSS 20f
*
* ---- level shifter CTRL -> BIAS (VRING-referred V-to-I, subtracted from a fixed sink) -------
* sink: 5x the reference (about 120 uA), the most the tuning leg can take
XLSI BIAS NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2
* V-to-I resistor about 6 kohm from VRING: sets Kvco (I = (VRING-CTRL-Vsg)/R)
XLSR VRING LSS VSS sky130_fd_pr__res_high_po_0p35 L=6.45
* V-to-I pMOS, lvt and wide with its body on its source: small Vsg, so it conducts over the window
XLSP BIAS CTRL LSS LSS sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5
* diode of the tuning mirror: takes sink - V-to-I current, which rises with CTRL
XLSD BIAS BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5
* wire load, floorplan sketch
Cw_bias BIAS VSS 20f
*
* ---- VTRK -> TBIAS, the same shifter, smaller ------------------------------------------------
* sink: 3x the reference (about 75 uA), the most the VTRK leg can take
XTSI TBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2
* V-to-I resistor about 12 kohm: sets the VTRK gain (its pMOS stops conducting near VTRK = VRING-0.65 V,
* so the upward move is short of the +12 % asked: see the design notes)
XTSR VRING TSS VSS sky130_fd_pr__res_high_po_0p35 L=12.9
* V-to-I pMOS, as XLSP
XTSP TBIAS VTRK TSS TSS sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5
* diode of the VTRK mirror
XTSD TBIAS TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
* wire load, floorplan sketch
Cw_tbias TBIAS VSS 20f
*
* ---- band gate steering: BGk = PB when Bk = 1 (legs on), VRING when Bk = 0 (legs off) --------
* band 0 inverter (Bk is a VDD level; its output BB0 is a VRING level), minimum size
XBP0 BB0 B0 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* band 0 inverter nMOS, minimum size
XBN0 BB0 B0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
* band 0 pass: PB to the legs' gates when on (a gate node: no current, minimum size)
XBG0 PB BB0 BG0 VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* band 0 pull-up: legs' gates to VRING when off (B0 = 0)
XBU0 BG0 B0 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* wire load, floorplan sketch
Cw_bg0 BG0 VSS 20f
* band 1 inverter (Bk is a VDD level; its output BB1 is a VRING level), minimum size
XBP1 BB1 B1 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* band 1 inverter nMOS, minimum size
XBN1 BB1 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
* band 1 pass: PB to the legs' gates when on (a gate node: no current, minimum size)
XBG1 PB BB1 BG1 VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* band 1 pull-up: legs' gates to VRING when off (B1 = 0)
XBU1 BG1 B1 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* wire load, floorplan sketch
Cw_bg1 BG1 VSS 20f
* band 2 inverter (Bk is a VDD level; its output BB2 is a VRING level), minimum size
XBP2 BB2 B2 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* band 2 inverter nMOS, minimum size
XBN2 BB2 B2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
* band 2 pass: PB to the legs' gates when on (a gate node: no current, minimum size)
XBG2 PB BB2 BG2 VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* band 2 pull-up: legs' gates to VRING when off (B2 = 0)
XBU2 BG2 B2 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* wire load, floorplan sketch
Cw_bg2 BG2 VSS 20f
*
* ---- stage 1 (injected; the crossing O4 -> O1 inverts the ring): inputs O4N/O4P, outputs O1P/O1N ----
* foot: 22x the reference (at most about 550 uA): starves the pull-down lightly; its
* VRING-independent limit balances the swing's supply sensitivity; L = 2 um as XCM1
XF1 FT1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=2
* wire load, floorplan sketch
Cw_ft1 FT1 VSS 3f
* input pair: 2x minimum L (flicker noise), W = 4 um for the speed at ss_hot
XN1_1 O1N O4N FT1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* input pair, other side
XN2_1 O1P O4P FT1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* cross-coupled inverter pMOS: minimum W, 2x minimum L: a weak latch, so the legs set the speed
XLP1_1 O1N O1P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* cross-coupled inverter nMOS: minimum W, 2x minimum L
XLN1_1 O1N O1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* other inverter of the latch, pMOS
XLP2_1 O1P O1N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* other inverter of the latch, nMOS
XLN2_1 O1P O1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* tuning leg of O1P: mirror of XLSD, 5/8 of the diode current (Kvco)
XT_1_O1P O1P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
* VTRK leg of O1P: mirror of XTSD, 2/4 of its current
XV_1_O1P O1P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
* band leg B0 of O1P: unit leg, mirror of XCM3 (W/L 0.43x XCM3's; the shorter L makes it carry more)
XB0_1_O1P O1P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5
* band leg B1 of O1P: twice the unit leg's width (binary weight)
XB1_1_O1P O1P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5
* band leg B2 of O1P: four times the unit leg's width (binary weight)
XB2_1_O1P O1P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5
* wire load, floorplan sketch
Cw_1_O1P O1P VSS 12f
* tuning leg of O1N: mirror of XLSD, 5/8 of the diode current (Kvco)
XT_1_O1N O1N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
* VTRK leg of O1N: mirror of XTSD, 2/4 of its current
XV_1_O1N O1N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
* band leg B0 of O1N: unit leg, mirror of XCM3 (W/L 0.43x XCM3's; the shorter L makes it carry more)
XB0_1_O1N O1N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5
* band leg B1 of O1N: twice the unit leg's width (binary weight)
XB1_1_O1N O1N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5
* band leg B2 of O1N: four times the unit leg's width (binary weight)
XB2_1_O1N O1N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5
* wire load, floorplan sketch
Cw_1_O1N O1N VSS 12f
* injection switch across the outputs: W = 2, minimum L for the lowest on-resistance (gate INJ)
XS1 O1P INJ O1N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
*
* ---- stage 2: inputs O1P/O1N, outputs O2P/O2N ----
* foot: 22x the reference (at most about 550 uA): starves the pull-down lightly; its
* VRING-independent limit balances the swing's supply sensitivity; L = 2 um as XCM1
XF2 FT2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=2
* wire load, floorplan sketch
Cw_ft2 FT2 VSS 3f
* input pair: 2x minimum L (flicker noise), W = 4 um for the speed at ss_hot
XN1_2 O2N O1P FT2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* input pair, other side
XN2_2 O2P O1N FT2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* cross-coupled inverter pMOS: minimum W, 2x minimum L: a weak latch, so the legs set the speed
XLP1_2 O2N O2P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* cross-coupled inverter nMOS: minimum W, 2x minimum L
XLN1_2 O2N O2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* other inverter of the latch, pMOS
XLP2_2 O2P O2N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* other inverter of the latch, nMOS
XLN2_2 O2P O2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* tuning leg of O2P: mirror of XLSD, 5/8 of the diode current (Kvco)
XT_2_O2P O2P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
* VTRK leg of O2P: mirror of XTSD, 2/4 of its current
XV_2_O2P O2P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
* band leg B0 of O2P: unit leg, mirror of XCM3 (W/L 0.43x XCM3's; the shorter L makes it carry more)
XB0_2_O2P O2P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5
* band leg B1 of O2P: twice the unit leg's width (binary weight)
XB1_2_O2P O2P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5
* band leg B2 of O2P: four times the unit leg's width (binary weight)
XB2_2_O2P O2P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5
* wire load, floorplan sketch
Cw_2_O2P O2P VSS 12f
* tuning leg of O2N: mirror of XLSD, 5/8 of the diode current (Kvco)
XT_2_O2N O2N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
* VTRK leg of O2N: mirror of XTSD, 2/4 of its current
XV_2_O2N O2N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
* band leg B0 of O2N: unit leg, mirror of XCM3 (W/L 0.43x XCM3's; the shorter L makes it carry more)
XB0_2_O2N O2N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5
* band leg B1 of O2N: twice the unit leg's width (binary weight)
XB1_2_O2N O2N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5
* band leg B2 of O2N: four times the unit leg's width (binary weight)
XB2_2_O2N O2N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5
* wire load, floorplan sketch
Cw_2_O2N O2N VSS 12f
* injection switch across the outputs: W = 2, minimum L for the lowest on-resistance (gate VSS)
XS2 O2P VSS O2N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
*
* ---- stage 3: inputs O2P/O2N, outputs O3P/O3N ----
* foot: 22x the reference (at most about 550 uA): starves the pull-down lightly; its
* VRING-independent limit balances the swing's supply sensitivity; L = 2 um as XCM1
XF3 FT3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=2
* wire load, floorplan sketch
Cw_ft3 FT3 VSS 3f
* input pair: 2x minimum L (flicker noise), W = 4 um for the speed at ss_hot
XN1_3 O3N O2P FT3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* input pair, other side
XN2_3 O3P O2N FT3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* cross-coupled inverter pMOS: minimum W, 2x minimum L: a weak latch, so the legs set the speed
XLP1_3 O3N O3P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* cross-coupled inverter nMOS: minimum W, 2x minimum L
XLN1_3 O3N O3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* other inverter of the latch, pMOS
XLP2_3 O3P O3N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* other inverter of the latch, nMOS
XLN2_3 O3P O3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* tuning leg of O3P: mirror of XLSD, 5/8 of the diode current (Kvco)
XT_3_O3P O3P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
* VTRK leg of O3P: mirror of XTSD, 2/4 of its current
XV_3_O3P O3P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
* band leg B0 of O3P: unit leg, mirror of XCM3 (W/L 0.43x XCM3's; the shorter L makes it carry more)
XB0_3_O3P O3P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5
* band leg B1 of O3P: twice the unit leg's width (binary weight)
XB1_3_O3P O3P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5
* band leg B2 of O3P: four times the unit leg's width (binary weight)
XB2_3_O3P O3P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5
* wire load, floorplan sketch
Cw_3_O3P O3P VSS 12f
* tuning leg of O3N: mirror of XLSD, 5/8 of the diode current (Kvco)
XT_3_O3N O3N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
* VTRK leg of O3N: mirror of XTSD, 2/4 of its current
XV_3_O3N O3N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
* band leg B0 of O3N: unit leg, mirror of XCM3 (W/L 0.43x XCM3's; the shorter L makes it carry more)
XB0_3_O3N O3N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5
* band leg B1 of O3N: twice the unit leg's width (binary weight)
XB1_3_O3N O3N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5
* band leg B2 of O3N: four times the unit leg's width (binary weight)
XB2_3_O3N O3N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5
* wire load, floorplan sketch
Cw_3_O3N O3N VSS 12f
* injection switch across the outputs: W = 2, minimum L for the lowest on-resistance (gate VSS)
XS3 O3P VSS O3N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
*
* ---- stage 4: inputs O3P/O3N, outputs O4P/O4N ----
* foot: 22x the reference (at most about 550 uA): starves the pull-down lightly; its
* VRING-independent limit balances the swing's supply sensitivity; L = 2 um as XCM1
XF4 FT4 NB VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=2
* wire load, floorplan sketch
Cw_ft4 FT4 VSS 3f
* input pair: 2x minimum L (flicker noise), W = 4 um for the speed at ss_hot
XN1_4 O4N O3P FT4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* input pair, other side
XN2_4 O4P O3N FT4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* cross-coupled inverter pMOS: minimum W, 2x minimum L: a weak latch, so the legs set the speed
XLP1_4 O4N O4P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* cross-coupled inverter nMOS: minimum W, 2x minimum L
XLN1_4 O4N O4P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* other inverter of the latch, pMOS
XLP2_4 O4P O4N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* other inverter of the latch, nMOS
XLN2_4 O4P O4N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* tuning leg of O4P: mirror of XLSD, 5/8 of the diode current (Kvco)
XT_4_O4P O4P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
* VTRK leg of O4P: mirror of XTSD, 2/4 of its current
XV_4_O4P O4P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
* band leg B0 of O4P: unit leg, mirror of XCM3 (W/L 0.43x XCM3's; the shorter L makes it carry more)
XB0_4_O4P O4P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5
* band leg B1 of O4P: twice the unit leg's width (binary weight)
XB1_4_O4P O4P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5
* band leg B2 of O4P: four times the unit leg's width (binary weight)
XB2_4_O4P O4P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5
* wire load, floorplan sketch
Cw_4_O4P O4P VSS 12f
* tuning leg of O4N: mirror of XLSD, 5/8 of the diode current (Kvco)
XT_4_O4N O4N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
* VTRK leg of O4N: mirror of XTSD, 2/4 of its current
XV_4_O4N O4N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
* band leg B0 of O4N: unit leg, mirror of XCM3 (W/L 0.43x XCM3's; the shorter L makes it carry more)
XB0_4_O4N O4N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5
* band leg B1 of O4N: twice the unit leg's width (binary weight)
XB1_4_O4N O4N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5
* band leg B2 of O4N: four times the unit leg's width (binary weight)
XB2_4_O4N O4N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5
* wire load, floorplan sketch
Cw_4_O4N O4N VSS 12f
* injection switch across the outputs: W = 2, minimum L for the lowest on-resistance (gate VSS)
XS4 O4P VSS O4N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
*
* ---- shadow stage (copy of stage 1, never shorted): inputs O4N/O4P, outputs SHP/SHN ----
* foot: 22x the reference (at most about 550 uA): starves the pull-down lightly; its
* VRING-independent limit balances the swing's supply sensitivity; L = 2 um as XCM1
XF5 FT5 NB VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=2
* wire load, floorplan sketch
Cw_ft5 FT5 VSS 3f
* input pair: 2x minimum L (flicker noise), W = 4 um for the speed at ss_hot
XN1_5 SHN O4N FT5 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* input pair, other side
XN2_5 SHP O4P FT5 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* cross-coupled inverter pMOS: minimum W, 2x minimum L: a weak latch, so the legs set the speed
XLP1_5 SHN SHP VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* cross-coupled inverter nMOS: minimum W, 2x minimum L
XLN1_5 SHN SHP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* other inverter of the latch, pMOS
XLP2_5 SHP SHN VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* other inverter of the latch, nMOS
XLN2_5 SHP SHN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* tuning leg of SHP: mirror of XLSD, 5/8 of the diode current (Kvco)
XT_5_SHP SHP BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
* VTRK leg of SHP: mirror of XTSD, 2/4 of its current
XV_5_SHP SHP TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
* band leg B0 of SHP: unit leg, mirror of XCM3 (W/L 0.43x XCM3's; the shorter L makes it carry more)
XB0_5_SHP SHP BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5
* band leg B1 of SHP: twice the unit leg's width (binary weight)
XB1_5_SHP SHP BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5
* band leg B2 of SHP: four times the unit leg's width (binary weight)
XB2_5_SHP SHP BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5
* wire load, floorplan sketch
Cw_5_SHP SHP VSS 12f
* tuning leg of SHN: mirror of XLSD, 5/8 of the diode current (Kvco)
XT_5_SHN SHN BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
* VTRK leg of SHN: mirror of XTSD, 2/4 of its current
XV_5_SHN SHN TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
* band leg B0 of SHN: unit leg, mirror of XCM3 (W/L 0.43x XCM3's; the shorter L makes it carry more)
XB0_5_SHN SHN BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=0.86 L=0.5
* band leg B1 of SHN: twice the unit leg's width (binary weight)
XB1_5_SHN SHN BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5
* band leg B2 of SHN: four times the unit leg's width (binary weight)
XB2_5_SHN SHN BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5
* wire load, floorplan sketch
Cw_5_SHN SHN VSS 12f
* injection switch across the outputs: W = 2, minimum L for the lowest on-resistance (gate VSS)
XS5 SHP VSS SHN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
*
* ---- dummy cell inputs: O1 and O2 carry one cell-input load beyond their next stage, as O3 (buffer)
* and O4 (shadow) do
* dummy input of O1P: the gate of an input-pair nMOS, same size, drain and source at VSS
XD_O1P VSS O1P VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* dummy input of O1N: the gate of an input-pair nMOS, same size, drain and source at VSS
XD_O1N VSS O1N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* dummy input of O2P: the gate of an input-pair nMOS, same size, drain and source at VSS
XD_O2P VSS O2P VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
* dummy input of O2N: the gate of an input-pair nMOS, same size, drain and source at VSS
XD_O2N VSS O2N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3
.ends wacmd_ring
