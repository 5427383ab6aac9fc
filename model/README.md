# wacmd_model: the loop model

The wacmd loop edge by edge in time (Python 3.11, numpy, scipy), its linear analysis and a random
jitter estimate, as the architecture's section "Model" describes them ("wacmd: architecture,
ports and budgets"). Put `model/` on `sys.path`.

    from wacmd_model import Params, Loop
    p = Params.nominal("tt")              # tt, ss_hot, ff_cold; or Params.load(path); p.save(path)
    lp = Loop(p, seed=1)                  # powered=True: VRING already up; emit=(...) names
    lp.set(bias_en=1, bias_su=1, preset=1, trk_en=0, cp_en=0, inj_en=0, rstb=0, clk_en=0,
           band=4, d=15, trim=4)          # effective from lp.t on
    ev = lp.advance(t_end)                # events before t_end: [(t, name, value)]
    ev = lp.advance_ref()                 # through the REF edge due now to the next one

Events: `div` (1 at DIV's rise, 0 at its fall), `pherr`, `ctrl_hi`, `ctrl_lo` (each on a change);
on request (`emit=`) also `ref`, `refd`, `inj`. REF rises at k x Tref (+ any phase step); an event
exactly at t_end comes in the next call, after any set() at t_end.

Other calls: `lp.ref_phase_step(dt)` (later REF edges dt later), `lp.ref_enable(flag)`,
`lp.set_temperature(T)`, `lp.set_supply(vdd)`, `lp.next_ref_time()`, `lp.t`, `lp.state()` (ctrl,
cp, nz, vtrk, vring, f_ring, phase_ring, phase_error = DIV - REFD of the last PFD cycle,
inj_error = the shadow's crossing against the lock point at the last pulse, inj_correction,
pherr, flags, div, the inputs), `lp.sample(t_sample, t_change, before, after)` (a synchroniser:
random within `sync_window`), `lp.settle_constant(t0, t1, step, "inj" | "pfd")`, and the
records `lp.pfd_log` (t, offset, charge) and `lp.inj_log` (t, error, correction).

- `linear.margins(p, n, band=None)`: phase margin and unity-gain bandwidth with injection off,
  the PFD's e^(-sT/2) and the charge curve's measured slope; `linear.tracking(p, n)`: the
  tracking loop with injection on; `linear.hold_range(p, n)`: temperatures one band holds.
- `jitter.random_jitter(p, n)`: integrated random jitter, 10 kHz to 50 MHz, with each source's
  share. An estimate: linear transfers of the ISF and .noise inputs.
- `sequencer.Sequencer(lp, d)`: a plain start-up sequence for the model's own tests (the lock
  and relock rows are the RTL's on the model).

Every nominal parameter is a first estimate (`p.source` says from what) until the model bench
measures it. The PRC table covers one half ring period at the frequency it was measured at.
