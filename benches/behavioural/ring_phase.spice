* Phase-domain ring and divider
* The loop bench's settle run: the ring as its phase psi (ring cycles, less N fref t), which
* runs at f(CTRL, VTRK) and takes the measured phase-response curve P(theta) at each injection:
* theta is the ring's phase when INJ rises through HOLD x VRING, a fixed time phs/(N fref) after
* each REF edge, so P(psi + phs) moves only with psi; it is held through the pulse and spread
* over it. The divider counts half-cycles of the shadow (the ring's phase half a cycle earlier),
* DIV rises t_tot after the shadow's crossing, and is released at trel. Parameters come from
* the fits of the same bench at the same corner.
.subckt wacmd_ring_phase VRING CTRL VTRK INJ DIV VDD PSI
+ n=7.5 fref=100e6 f0=750e6 k1=190e6 k2=0 u0=-0.8 kt=90e6 i0=1.4e-3 ki=0
+ area=1e-10 fnom=750e6 tdly=0.8n ttot=0.16n th0=0 hold=0.2 kdiv=40 phs=0 trel=0
* phase integrator: 1 F, current in cycles a second
Cpsi PSI 0 1
Bpsi 0 PSI I = {f0} + {k1}*(v(CTRL,VRING)-{u0}) + {k2}*(v(CTRL,VRING)-{u0})**2
+ + {kt}*(v(VTRK)-0.5*v(VRING)) - {n*fref}
+ - v(held)*1e-12*{fnom}*max(0, min(1, 2*v(INJ)/v(VRING)-1))/{area}
* the correction (ps) the curve gives at the sample's phase, held while INJ is high
Bprc prc 0 V = PRCEXPR
Bheld 0 held I = 0.5*(1-tanh(50*(v(INJ)/v(VRING)-{hold})))*(v(prc)-v(held))
Cheld held 0 5p
* the shadow's phase: the ring's, half a ring cycle and the clock-to-DIV time later
Adly PSI psid dlym
.model dlym delay(delay={tdly})
Bdiv DIV 0 V = 0.25*v(VDD)*(1+tanh({kdiv}*sin(2*pi*({fref}*(time-{ttot}) + v(psid)/{n} - {th0}))))
+ *(1+tanh((time-{trel})/50p))
* the ring's current from VRING
Bir VRING 0 I = {i0} + {ki}*(v(CTRL,VRING)-{u0})
.ends wacmd_ring_phase
