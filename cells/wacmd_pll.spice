* wacmd_pll: the whole PLL, tying the nine leaf blocks (not a leaf: decks .include it after the
* cells). Block diagram and budgets: the architecture, "The loop" and "Blocks and ports".
*
* Ports
*   VDD VSS        1.8 V supply and ground
*   REF            100 MHz reference, CMOS at VDD levels
*   EN             bias enable (VRING, IREF)
*   RSTB           divider reset, active low
*   INJ_EN         injection enable (0: injection off, bring-up mode)
*   CP_EN PRESET   pump enable; PRESET ties the pump output to the window centre (band search)
*   TRK_EN         CTRL-centring integrator enable (0 holds VTRK at mid-range)
*   CLK_EN         output gate (glitch-free, in wacmd_obuf)
*   B0 B1 B2       band; D0..D3 divide ratio D = 2N; T0..T2 REFD trim (code 4 nominal)
*   CLKOUT DIV PHERR  output clock, divided clock, phase-window flag (to the logic)
*   REFD PREF      REFD leaves the injector; PREF is the PFD's reference input
*   FBD            the PFD's feedback input (DIV leaves the divider)
*   CPO            the pump's output (CP is the filter's input)
*                  A chip's top level ties REFD to PREF, DIV to FBD and CPO to CP; the loop
*                  bench puts its ideal REFD-to-PFD offset (the review's F4 runs) between the
*                  first pair, and counts the pump's own charge between the last.
*   CP CTRL VTRK VRING  the pump/filter node, the control voltage, the tracking voltage, the ring
*                  rail: brought out for benches and for observing, loaded by nothing outside.
.subckt wacmd_pll VDD VSS REF EN RSTB INJ_EN CP_EN PRESET TRK_EN CLK_EN B0 B1 B2 D0 D1 D2 D3
+ T0 T1 T2 CLKOUT DIV PHERR REFD PREF FBD CPO CP CTRL VTRK VRING
* supply-referred bias: the quiet ring rail and the pump's reference current
Xbias VDD VSS EN VRING IREF wacmd_bias
* injection pulse generator and its REFD replica, on VRING
Xinj VRING VSS REF INJ_EN T0 T1 T2 INJ REFD wacmd_inj
* the ring with its shadow stage (SHP/SHN clock the divider) and level shifter
Xring VRING VSS CTRL VTRK B0 B1 B2 INJ O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN wacmd_ring
* divide by D half-cycles of the shadow
Xdiv VDD VSS SHP SHN RSTB D0 D1 D2 D3 DIV wacmd_div
* phase-frequency detector with the phase window
Xpfd VDD VSS PREF FBD UP UPB DN DNB PHERR wacmd_pfd
* replica-matched pump, Icp = D x 2 uA
Xcp VDD VSS UP UPB DN DNB CP_EN PRESET D0 D1 D2 D3 IREF CPO wacmd_cp
* passive loop filter, capacitors to VRING
Xlpf VRING CP CTRL wacmd_lpf
* slow CTRL-centring integrator onto VTRK
Xtrk VRING VSS CTRL VTRK TRK_EN wacmd_trk
* differential to CMOS output buffer with glitch-free enable, from stage 3
Xobuf VDD VSS O3P O3N CLK_EN CLKOUT wacmd_obuf
.ends wacmd_pll
