* wacmd_lpf: passive loop filter of the frequency-tracking PLL (third order, type II)
*
* What it does: the charge pump's current into CP sees R in series with C1 (the integrator
* plus the stabilising zero), with C2 in parallel (first ripple pole); R3 and C3 then make a
* second ripple pole from CP to CTRL, the ring's control input. Every capacitor returns to
* VRING, the quiet supply-referred ring rail, so that CTRL moves with VRING and the ring's
* pMOS loads see no supply step through the filter (architecture, F2).
*
* Ports: VRING  quiet ring rail (AC ground of the filter; every capacitor's bottom plate)
*        CP     charge-pump output node (pump OUT)
*        CTRL   filtered control voltage to the ring's level shifter and to wacmd_trk
*
* Budget (architecture, Budgets "Bandwidth"): zero 1/(2 pi R C1) <= 0.25 MHz, C2 pole
* 1/(2 pi R C2) >= 10 MHz, R3-C3 pole 1/(2 pi R3 C3) >= 40 MHz, at every corner;
* R ~ 14 kOhm sets the crossover (fc ~ Icp/N * R * Kvco = 4 uA * 14 kOhm * 180 MHz/V ~ 1.6 MHz).
* Passive: no current from any supply.
*
* Devices: res_high_po (about 325 ohm/sq, +14/-15% over the res corners, +0.05%/K) and
* cap_mim_m3_1 (about 2 fF/um2, +-11% over the cap corners). The RC product therefore spans
* about 0.74x (ff_cold) ... 1.35x (ss_hot) of nominal: C1 is sized so that the zero stays
* <= 0.25 MHz at ff_cold (0.18 MHz nominal), and C2, C3, R3 so that the poles stay >= 10 and
* >= 40 MHz at ss_hot.
*
* Layout intent: MIM top plate (c0) on the signal node, bottom plate (c1, the plate with the
* substrate parasitic) on VRING; the poly resistors lie over an n-well tied to VRING, so their
* body terminal is VRING (quiet shield, no VSS port on this block).
*
* ---------------------------------------------------------------------------------------------
* FILTER VALUES: the one place to retune them once the ring's Kvco is measured.
*   R  = lpf_r_l   : res_high_po_1p41 length (um); R  = 221 + 325*(L+0.247)/1.409 ohm (tt)
*   C1 = lpf_c1_n  : number of 30 um x 30 um MIM units; about 1.82 pF each (tt)
*   C2 = lpf_c2_w  : side (um) of one square MIM unit; C2 = 2 fF/um2 * (W+0.15)^2
*   R3 = lpf_r3_l  : res_high_po_1p41 length (um)
*   C3 = lpf_c3_w  : side (um) of one square MIM unit
* ---------------------------------------------------------------------------------------------
.subckt wacmd_lpf VRING CP CTRL NZ
* R = 14.0 kOhm at tt
.param lpf_r_l = 59.5
* C1 = 36 x 1.82 pF = 65.4 pF at tt: zero 0.174 MHz at tt, <= 0.25 MHz at ff_cold
.param lpf_c1_n = 36
* C2 = 0.30 pF at tt (with C3: first pole 19 MHz at tt, >= 10 MHz at ss_hot)
.param lpf_c2_w = 12.1
* R3 = 10.0 kOhm at tt
.param lpf_r3_l = 42.15
* C3 = 0.20 pF at tt (R3-C3 alone 74 MHz at tt; second pole of the whole filter ~140 MHz)
.param lpf_c3_w = 9.85

* R: 1.41 um wide (not minimum) for matching to the bias resistor and low 1/f noise; L sets 14 kOhm
XR1 CP NZ VRING sky130_fd_pr__res_high_po_1p41 l={lpf_r_l}
* C1: integrating capacitor, parallel 30x30 um units (largest unit allowed), count sets the zero
XC1 NZ VRING sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m={lpf_c1_n}
* C2: ripple capacitor at CP, one square unit; size sets the first ripple pole (>= 10 MHz)
XC2 CP VRING sky130_fd_pr__cap_mim_m3_1 W={lpf_c2_w} L={lpf_c2_w}
* R3: second ripple section's resistor, same width as R for one resistor style
XR3 CP CTRL VRING sky130_fd_pr__res_high_po_1p41 l={lpf_r3_l}
* C3: CTRL capacitor, one square unit; with R3 sets the second pole (>= 40 MHz); it also holds
* CTRL against the ring level shifter's gate kickback
XC3 CTRL VRING sky130_fd_pr__cap_mim_m3_1 W={lpf_c3_w} L={lpf_c3_w}

* wire load, floorplan sketch: CP runs from the pump across the cap array (about 200 um)
Cw1 CP VRING 8f
* wire load, floorplan sketch: R to the C1 array's top plates (about 100 um)
Cw2 NZ VRING 5f
* wire load, floorplan sketch: CTRL to the ring's level shifter and wacmd_trk (about 200 um)
Cw3 CTRL VRING 8f
.ends wacmd_lpf
