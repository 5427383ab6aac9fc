* wacmd behavioural blocks: the nine leaf blocks as ideal models with the leaf cells' names and
* ports, for closing the loop before the transistors exist and for checking the loop bench's
* measurement on a known loop. Benches only: never a product cell. The loop bench uses them with
* --behavioural in place of the cells. Parameter (.param in the deck): beh_d (D = 2N) for the divider and pump.
*
* Ring: four first-order tanh stages, tau = C/G(CTRL, band, VTRK), so f ~ G; injection switch as a
* conductance across stage 1 while INJ is high; a shadow stage like stage 1, never shorted.
.param beh_c = 50f
.param beh_f0 = 500e6 beh_kvco = 180e6 beh_fband = 80e6 beh_ktrk = 100e6 beh_cal = 0.86
.param beh_ginj = 3m beh_d = 15

.subckt beh_stage VR IP IN OP ON CTRL VTRK BAND
* inverting differential stage: OP rises when IP is below IN; v(BAND) is the band code in volts
.param g = {beh_cal*6.2832*beh_c}
Bp 0 OP I = {g}*(beh_f0 + beh_fband*v(BAND) + beh_kvco*(v(CTRL)-0.4) + beh_ktrk*(v(VTRK)-v(VR)/2))
+ * (v(VR)*0.5*(1+tanh(4*(v(IN)-v(IP))/v(VR))) - v(OP))
Bn 0 ON I = {g}*(beh_f0 + beh_fband*v(BAND) + beh_kvco*(v(CTRL)-0.4) + beh_ktrk*(v(VTRK)-v(VR)/2))
+ * (v(VR)*0.5*(1+tanh(4*(v(IP)-v(IN))/v(VR))) - v(ON))
Cp OP 0 {beh_c}
Cn ON 0 {beh_c}
.ends beh_stage

.subckt wacmd_ring VRING VSS CTRL VTRK B0 B1 B2 INJ O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN
Bband BAND 0 V = (v(B0)>0.9 ? 1 : 0) + (v(B1)>0.9 ? 2 : 0) + (v(B2)>0.9 ? 4 : 0)
X1 VRING O4N O4P O1P O1N CTRL VTRK BAND beh_stage
X2 VRING O1P O1N O2P O2N CTRL VTRK BAND beh_stage
X3 VRING O2P O2N O3P O3N CTRL VTRK BAND beh_stage
X4 VRING O3P O3N O4P O4N CTRL VTRK BAND beh_stage
Xsh VRING O4N O4P SHP SHN CTRL VTRK BAND beh_stage
* injection switch across stage 1's outputs
Binj O1P O1N I = {beh_ginj}*max(min(v(INJ)/v(VRING),1),0)*(v(O1P)-v(O1N))
.ends wacmd_ring

* Injector: INJ high while REF's fast copy is high and its 100 ps slower copy still low; REFD is a
* delayed copy of REF (beh_trefd sets its delay, to be aligned by the bench).
.param beh_trefd = 60p
.subckt wacmd_inj VRING VSS REF EN T0 T1 T2 INJ REFD
Ba a 0 V = v(REF)
Ra a a1 1k
Ca a1 0 20f
Rb a b1 1k
Cb b1 0 165f
Rc a c1 1k
Cc c1 0 {beh_trefd/0.69/1k}
Binj INJ 0 V = v(VRING)*(v(EN)>0.9 ? 1 : 0)*0.5*(1+tanh((v(a1)-0.9)/0.03))*0.5*(1+tanh((0.9-v(b1))/0.03))
Brefd REFD 0 V = v(VRING)*0.5*(1+tanh((v(c1)-0.9)/0.03))
.ends wacmd_inj

* Divider: counts both edges of the shadow clock and makes one DIV period every beh_d edges;
* it starts counting when RSTB rises.
.subckt wacmd_div VDD VSS CKP CKN RSTB D0 D1 D2 D3 DIV
Aad [CKP RSTB] [ck rs] adc_ck
.model adc_ck adc_bridge(in_low=0.79 in_high=0.81 rise_delay=1e-12 fall_delay=1e-12)
Abuf ck ckd dbuf
.model dbuf d_buffer(rise_delay=200e-12 fall_delay=200e-12)
Axor [ck ckd] edge dxor
.model dxor d_xor(rise_delay=1e-12 fall_delay=1e-12)
* no counting while RSTB is low
Agate [edge rs] edgeg dand2
.model dand2 d_and(rise_delay=1e-12 fall_delay=1e-12)
Adiv edgeg dq fdiv
.model fdiv d_fdiv(div_factor={beh_d} high_cycles={floor(beh_d/2)} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
Ada [dq] [DIV] dac_v
.model dac_v dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends wacmd_div

* PFD: two resettable flip-flops, reset through an AND with 100 ps delay.
.subckt wacmd_pfd VDD VSS REF FB UP UPB DN DNB PHERR
Aad [REF FB] [r f] adc_p
.model adc_p adc_bridge(in_low=0.79 in_high=0.81 rise_delay=1e-12 fall_delay=1e-12)
Ahi one dhi
.model dhi d_pullup
Alo zero dlo
.model dlo d_pulldown
Aup one r zero rst u ub dff
Adn one f zero rst d db dff
.model dff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=20e-12 fall_delay=20e-12)
Aand [u d] rst dand
.model dand d_and(rise_delay=100e-12 fall_delay=20e-12)
Ada [u ub d db zero] [UP UPB DN DNB PHERR] dac_p
.model dac_p dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
.ends wacmd_pfd

* Pump: ideal sources of D x 2 uA; PRESET holds OUT at the window centre.
.subckt wacmd_cp VDD VSS UP UPB DN DNB EN PRESET D0 D1 D2 D3 IREF OUT
Bcp 0 OUT I = (v(EN)>0.9 ? 1 : 0)*{beh_d}*2u*(0.5*(1+tanh((v(UP)-0.9)/0.05)) - 0.5*(1+tanh((v(DN)-0.9)/0.05)))
Bpre 0 OUT I = (v(PRESET)>0.9 ? 1 : 0)*1m*(0.8 - v(OUT))
Rir IREF 0 70k
.ends wacmd_cp

* Filter: the architecture's values.
.subckt wacmd_lpf VRING CP CTRL
R1 CP n1 14k
C1 n1 VRING 46p
C2 CP VRING 1p
R3 CP CTRL 2k
C3 CTRL VRING 2p
.ends wacmd_lpf

* Bias: VRING = VDD - 0.2 V; IREF a 10 uA source.
.subckt wacmd_bias VDD VSS EN VRING IREF
Bv VRING 0 V = v(VDD) - 0.2
Iir 0 IREF 10u
.ends wacmd_bias

.subckt wacmd_trk VRING VSS CTRL VTRK EN
Et VTRK 0 VRING 0 0.5
.ends wacmd_trk

.subckt wacmd_obuf VDD VSS INP INN EN OUT
Bo o1 0 V = v(VDD)*(v(EN)>0.9 ? 1 : 0)*0.5*(1+tanh((v(INP)-v(INN))/0.05))
Ro o1 OUT 100
Co OUT 0 50f
.ends wacmd_obuf
