wacmd: cases from the second review of the plan
===============================================

The second review read the plan and the specification; nothing was simulated. Both cases below
concern the logic (sequencer, detectors), which release 0.2 builds; each was checked against
the plan by reading it, and each held. The rule each adds is part of the logic's description
in the project's review table, and each case stands on the pending list (logic-case-1,
logic-case-2) until the logic and its test exist.

Case 1: PLL_ACQ can hang after a change of N
--------------------------------------------

What holds for the plan: with CTRL at its rail the ring stops short of the new target, yet the
32-cycle count still reads within one of 32, so the count shows no runaway; the phase keeps
slipping, PHERR never stays clear for 16 cycles, and the sequencer waits in PLL_ACQ with CLKOUT
gated. The band search needs "CTRL runs away", which the logic cannot see: it sees only DIV and
PHERR. A smaller step can also lock outside the control window and be accepted.

Rule for the logic: two comparator flags of CTRL against the control window (above, below) go
to the logic; PLL_ACQ leaves for BAND_SEARCH when either flag persists, or after a fixed number
of REF cycles without 16 clear PHERR cycles. Test: a CFG write from N = 5 to N = 6.5 with the
ring's measured gain, and a step that locks outside the window.

Status: not built yet (listed).

Case 2: loss of reference trips on a good reference when DIV runs fast
----------------------------------------------------------------------

What holds for the plan: REF_LOST sets on fewer than 4 REF counts in 8 DIV cycles, which a
healthy reference gives whenever DIV runs above twice REF: at 2.6 x REF in band search, eight
DIV cycles last about 3.1 REF periods and hold 3 counts. The sequencer then restarts the same
band search and never locks.

Rule for the logic: REF_LOST sets on fewer than 2 REF counts in 8 DIV cycles. Test: a good REF
with DIV at 1.1 x the fastest band-search rate (the ring bench's fastest band at each corner,
divided by the N searched).

Status: not built yet (listed).
