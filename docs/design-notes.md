# wacmd: design notes

Each design failure met while building wacmd: what failed, its cause, its fix; and each attempt
at a limit still missed. Newest release first; within a release, block by block. A figure names
the run that made it (a `signoff sim` or `signoff run` command at a corner).

## Release 0.1

### Loop bench (benches/loop.py) on the behavioural blocks
- The ideal REFD-to-PFD delay (a lossless line) rang to 3 V and hung the event-driven PFD: the
  behavioural REFD edge was a few ps long against 20 ps time steps, and a line is exact only for
  edges slower than the step. Fix: a 15 ps RC ahead of the line, the same network in both paths.
- The behavioural divider lost counts (DIV period 13.3 ns, not 10 ns, at N = 7.5): its both-edge
  pulses were 20 ps wide, as narrow as the analog steps. Fix: 200 ps pulses.
- The divider's reset release alone could not put DIV on the injected crossing: at a whole N the
  injection may hold either crossing of stage 1, and DIV counts one kind. Fix: the search also
  sets the ring's start polarity (an .ic on stage 1 during the operating point), and accepts an
  alignment within a quarter ring cycle.
- A secant search of zero net charge wandered (the charge of a 4-cycle count moves by about
  0.3 fC from run to run at N = 7.5) and left the lock range. Fix: bracketing in 10 mV steps,
  then bisection to 1 mV; a run whose DIV left the injected crossing counts as past the zero.
