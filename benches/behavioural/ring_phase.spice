* Phase-domain ring and divider
.subckt wacmd_ring_phase VRING CTRL VTRK INJ DIV VDD PSI RSTB
+ n=7.5 fref=100e6 f0=750e6 k1=190e6 k2=0 u0=-0.8 kt=90e6 i0=1.4e-3 ki=0
+ area=1e-10 fnom=750e6 tdly=0.8n ttot=0.16n hold=0.2 kdiv=40 phs=0
* phase integrator: 1 F, current in cycles a second
Cpsi PSI 0 1
Bpsi 0 PSI I = {f0} + {k1}*(v(CTRL,VRING)-{u0}) + {k2}*(v(CTRL,VRING)-{u0})**2
+ + {kt}*(v(VTRK)-0.5*v(VRING)) - {n*fref}
+ - v(held)*1e-12*{fnom}*max(0, min(1, 2*v(INJ)/v(VRING)-1))/{area}
* the correction (ps) the curve gives at the sample's phase, held exactly once INJ passes
* (HOLD + 0.05) x VRING; at the operating point (time 0, no pulse) it tracks: a hold there
* would leave HELD with no DC path whenever a Newton step takes INJ over the level
Bprc prc 0 V = PRCEXPR
Bheld 0 held I = (time > 0 ? max(0, min(1, 20*({hold}+0.05-v(INJ)/v(VRING)))) : 1)
+ *(v(prc)-v(held))
Cheld held 0 5p
* the shadow's phase: the ring's, half a ring cycle and the clock-to-DIV time later
Adly PSI psid dlym
.model dlym delay(delay={tdly})
* RSTB's release: the time (ns) and the shadow's phase, tracked while RSTB is low (the
* tracking's conductance is exactly zero once RSTB passes 0.6 VDD: the hold does not leak)
Btr 0 trel I = max(0, min(1, 10*(0.6-v(RSTB)/v(VDD))))*(time*1e9-v(trel))
Ctr trel 0 5p
Bth 0 hpsi I = max(0, min(1, 10*(0.6-v(RSTB)/v(VDD))))*(v(psid)-v(hpsi))
Cth hpsi 0 5p
* the count's origin: the third rising crossing of the shadow after the release
Bfirst first 0 V = ceil({n*fref}*1e-9*v(trel) + v(hpsi)) + 2
Bdiv DIV 0 V = 0.25*v(VDD)*(1+tanh({kdiv}*sin(2*pi*({fref}*(time-{ttot}) + (v(psid)-v(first))/{n}))))
+ *(1+tanh(20*(v(RSTB)/v(VDD)-0.5)))
* the ring's current from VRING
Bir VRING 0 I = {i0} + {ki}*(v(CTRL,VRING)-{u0})
.ends wacmd_ring_phase
