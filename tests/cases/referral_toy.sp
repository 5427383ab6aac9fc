* A toy of the ring's bias lines in ideal elements (test input of tests/test_model_bench.py):
* a common source S, two lines fed from it with unequal gains of opposite sign, line 2 also
* fed from line 1 (as NF is from PBL), and a "ring" whose output Y (Hz) is K1 v(L1) + K2 v(L2).
* Parameters: k1, k2 (Hz/V).
.subckt referral_toy ref
* the common source: 100 uA into 10 kohm (1 V); its thermal noise feeds both lines
I0 ref s DC 100u
Rs s ref 10k
* line 1: half the source, through 2 kohm (its own noise and impedance)
E1 e1 ref s ref 0.5
R1 e1 l1 2k
* line 2: -0.8 of the source plus 0.3 of line 1, through 5 kohm
E2a e2a ref s ref -0.8
E2b e2 e2a l1 ref 0.3
R2 e2 l2 5k
* the ring: a noiseless behavioural source
By y ref V = {k1}*v(l1) + {k2}*v(l2)
.ends referral_toy
