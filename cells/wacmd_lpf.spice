* wacmd_lpf: passive loop filter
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
