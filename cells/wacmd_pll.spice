* wacmd_pll: PLL top level
.subckt wacmd_pll VDD VSS REF EN SU RSTB INJ_EN CP_EN PRESET TRK_EN CLK_EN B0 B1 B2 D0 D1 D2 D3
+ T0 T1 T2 CLKOUT DIV PHERR CTRL_HI CTRL_LO REFD PREF FBD CPO CP CTRL VTRK VRING
* quiet ring rail and pump reference current
Xbias VDD VSS EN SU VRING IREF wacmd_bias
* injection pulse and its REFD replica, on VRING
Xinj VRING VSS REF INJ_EN T0 T1 T2 INJ REFD wacmd_inj
* ring, shadow stage and level shifter; its bias line's fast drive on the bias's start-up (SU)
Xring VRING VSS CTRL VTRK B0 B1 B2 INJ SU O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN wacmd_ring
* divide by D half-cycles of the shadow
Xdiv VDD VSS SHP SHN RSTB D0 D1 D2 D3 DIV wacmd_div
* phase-frequency detector with the phase window
Xpfd VDD VSS PREF FBD RSTB UP UPB DN DNB PHERR wacmd_pfd
* pump, Icp = D x 1 uA; PRESET drives CP and C1's plate NZ
Xcp VDD VSS UP UPB DN DNB CP_EN PRESET D0 D1 D2 D3 IREF CPO NZ wacmd_cp
* passive filter, capacitors to VRING
Xlpf VRING CP CTRL NZ wacmd_lpf
* CTRL-centring integrator and window flags
Xtrk VRING VSS VDD CTRL VTRK TRK_EN CTRL_HI CTRL_LO wacmd_trk
* output buffer from stage 3, gated by CLK_EN
Xobuf VDD VSS O3P O3N CLK_EN CLKOUT wacmd_obuf
.ends wacmd_pll
