"""cppreset bench: the pump's preset settling the loop filter."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import spice, meas  # noqa: E402

T_PR = 10e-9        # PRESET rises here (0.1 ns edge)
T_STOP = 1.5e-6     # over 12 time constants of the slowest corner


def main():
    c = spice.Corner()
    vring = c.vdd - 0.2
    starts = [0.0, vring]
    held = [0.4, vring / 2, vring - 0.4]
    lines = ["VDD vdd 0 {vdd}", "VR vr 0 {vdd-0.2}", "VLO lo 0 0", "VHI hi 0 {vdd}",
             f"VPR pr 0 pwl(0 0 {T_PR:.4e} 0 {T_PR + 1e-10:.4e} {{vdd}})"]
    vecs = []
    for j, v0 in enumerate(starts):
        lines += [f"IREF{j} vdd iref{j} 10u",
                  f"XCP{j} vdd 0 lo hi lo hi lo pr hi hi hi hi iref{j} cp{j} nz{j} wacmd_cp",
                  f"XLPF{j} vr cp{j} ctrl{j} nz{j} wacmd_lpf",
                  f".ic v(cp{j})={v0:.4g} v(nz{j})={v0:.4g} v(ctrl{j})={v0:.4g}"]
        vecs += [f"v(ctrl{j})", f"v(nz{j})"]
    for k, v in enumerate(held):
        j = len(starts) + k
        lines += [f"IREF{j} vdd iref{j} 10u", f"VO{j} out{j} 0 {v:.6g}",
                  f"VZ{j} nz{j} 0 {v:.6g}",
                  f"XCP{j} vdd 0 lo hi lo hi hi lo hi hi hi hi iref{j} out{j} nz{j} wacmd_cp"]
        vecs.append(f"i(vz{j})")
    lines.append(f".tran 0.1n {T_STOP:.4e} 0 2n")
    d = spice.run(c, "cppreset", "\n".join(lines), vectors=vecs, timeout_s=600)
    t = d["x"]
    t_pr = T_PR + 0.5e-10
    tau, settle, final = [], [], []
    for j, v0 in enumerate(starts):
        for node in ("nz", "ctrl"):
            v = d[f"v({node}{j})"]
            vf = float(v[-1])
            step = vf - v0
            if abs(step) < 0.2:
                raise meas.MeasureError(f"{node} from {v0:.3g} V moved only {step:.3g} V")
            tail = (t > T_STOP - 0.1e-6)
            if np.ptp(v[tail]) > 1e-3 * abs(step):
                raise meas.MeasureError(f"{node} from {v0:.3g} V still moves at the end")
            off = np.abs(v - vf) > 0.01 * abs(step)
            last = t[np.nonzero(off)[0][-1]]
            settle.append(last - t_pr)
            if node == "nz":
                x = meas.crossings(t, (v - v0) / step, 1 - np.exp(-1), "rise")
                x = x[x > t_pr]
                if x.size == 0:
                    raise meas.MeasureError(f"NZ from {v0:.3g} V never covers 63 % of its step")
                tau.append(x[0] - t_pr)
            else:
                final.append(vf)
    err = [f - vring / 2 for f in final]
    leak = max(abs(float(d[f"i(vz{len(starts) + k})"][-1])) for k in range(len(held)))
    spice.figure("preset_tau_ns", max(tau) * 1e9)
    spice.figure("preset_settle_ns", max(settle) * 1e9)
    spice.figure("preset_final_error_mv", max(err, key=abs) * 1e3)
    spice.figure("preset_spread_mv", abs(final[0] - final[1]) * 1e3)
    spice.figure("nz_leak_na", leak * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
