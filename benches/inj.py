#!/usr/bin/env python3
"""wacmd_inj bench"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import meas, spice  # noqa: E402

FREF = 100e6
TREF = 1.0 / FREF
NCYC = 3                # REF periods simulated; the last two are measured
TEDGE = 50e-12          # REF rise and fall time
TSTEP = 5e-12           # max step: 2000 steps a REF period; 5 ps and 1 ps agree within 0.1 ps
CODES = range(8)


def deck(c, mismatch=False):
    lines = [
        f".param vr={{vdd-0.2}}",
        # REF: starts low, first rise at 1 ns, 50 ps edges, 50% duty
        f"VREF REF 0 PULSE(0 {{vdd}} 1n {TEDGE} {TEDGE} {TREF / 2 - TEDGE} {TREF})",
        "VEN1 ENH 0 {vdd}",
        "VEN0 ENL 0 0",
        "VTH TH 0 {vdd}",
        "VTL TL 0 0",
        "VMID MID 0 {vr/2}",
    ]
    if mismatch:
        copies = [("k4", "ENH", 4)]
    else:
        copies = [(f"k{k}", "ENH", k) for k in CODES] + [("off", "ENL", 4)]
    for name, en, code in copies:
        t = ["TH" if (code >> b) & 1 else "TL" for b in range(3)]
        lines += [
            f"VR_{name} VR_{name} 0 {{vr}}",
            f"X{name} VR_{name} 0 REF {en} {t[0]} {t[1]} {t[2]} INJ_{name} REFD_{name} wacmd_inj",
            # the ring's injection switch as INJ's load: gate only, channel at VRING/2
            f"XL{name} MID INJ_{name} MID 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15",
            f"CW{name} INJ_{name} 0 10f",
            f"CP{name} REFD_{name} 0 5f",
        ]
    lines.append(f".tran {TSTEP} {NCYC * TREF + 1e-9} 0 {TSTEP}")
    vecs = ["v(REF)"] + [f"v(INJ_{n})" for n, _, _ in copies] + \
        [f"v(REFD_{n})" for n, _, _ in copies] + ["i(VR_k4)"]
    return "\n".join(lines), copies, vecs


def edge_set(t, v, level, edge, t_ref):
    """For each REF rise in t_ref, the first `edge` crossing of v after it (within a period)."""
    x = meas.crossings(t, v, level, edge)
    out = []
    for tr in t_ref:
        after = x[(x > tr) & (x < tr + TREF)]
        if after.size == 0:
            raise meas.MeasureError(f"no {edge} crossing within a period after REF at {tr:.4g} s")
        out.append(after[0] - tr)
    return np.array(out)


def steady(name, d):
    """Mean of per-period delays; refuse when the last periods disagree (not settled)."""
    if np.ptp(d) > 0.5e-12:
        raise meas.MeasureError(f"{name} moves {np.ptp(d) * 1e12:.2f} ps over the measured periods")
    return float(np.mean(d))


def main():
    mismatch = len(sys.argv) > 1 and sys.argv[1] == "mismatch"
    c = spice.Corner()
    vdd = c.vdd
    vr = vdd - 0.2
    body, copies, vecs = deck(c, mismatch)
    d = spice.run(c, "inj_mm" if mismatch else "inj", body, vectors=vecs)
    t = d["x"]
    ref_rise = meas.crossings(t, d["v(ref)"], vdd / 2, "rise")
    if ref_rise.size < 3:
        raise meas.MeasureError(f"only {ref_rise.size} REF rises")
    t_meas = ref_rise[1:3]          # the 2nd and 3rd REF rises (the 1st starts from DC)

    res = {}
    for name, _, _ in copies:
        if name == "off":
            continue
        inj = d[f"v(inj_{name})"]
        refd = d[f"v(refd_{name})"]
        res[name] = dict(
            rise=steady(f"INJ rise ({name})", edge_set(t, inj, vr / 2, "rise", t_meas)),
            fall=steady(f"INJ fall ({name})", edge_set(t, inj, vr / 2, "fall", t_meas)),
            refd=steady(f"REFD rise ({name})", edge_set(t, refd, vr / 2, "rise", t_meas)),
        )
    # one clean pulse (INJ) and one rising edge (REFD) a REF period, no runt or glitch
    win = (t_meas[0], t_meas[-1] + TREF)
    for name, _, _ in copies:
        for sig in ("inj", "refd"):
            if name == "off" and sig == "inj":
                continue
            x = meas.crossings(t, d[f"v({sig}_{name})"], vr / 2, "rise")
            k = np.count_nonzero((x > win[0]) & (x < win[1]))
            if k != len(t_meas):
                raise meas.MeasureError(f"{sig.upper()} ({name}) rises {k} times in {len(t_meas)} REF periods")
    n = res["k4"]
    width = n["fall"] - n["rise"]
    if width <= 0:
        raise meas.MeasureError("INJ falls before it rises")
    if mismatch:
        spice.figure("refd_minus_injfall_ps", (n["refd"] - n["fall"]) * 1e12)
        spice.figure("inj_width_ps", width * 1e12)
        return
    refd = np.array([res[f"k{k}"]["refd"] for k in CODES])
    steps = np.diff(refd)

    # EN = 0: INJ must stay low; REFD must still run
    sel = t > ref_rise[0] - 0.5e-9
    inj_off = d["v(inj_off)"][sel]
    off_pp = meas.peak_to_peak(inj_off)
    refd_off = steady("REFD rise (EN = 0)", edge_set(t, d["v(refd_off)"], vr / 2, "rise", t_meas))

    # power of the code 4 copy: whole REF periods starting at a REF rise less 1 ns (quiet time)
    t0, t1 = t_meas[0] - 1e-9, t_meas[0] - 1e-9 + 2 * TREF
    if t1 > t[-1]:
        raise meas.MeasureError("run too short for two whole REF periods of power")
    ts = np.linspace(t0, t1, 200001)
    i = np.interp(ts, t, d["i(vr_k4)"])
    p_w = -np.mean(i) * vr          # the source's current is negative when it delivers

    # INJ's peak as a share of VRING (rail to rail?)
    sel = (t > win[0]) & (t < win[1])
    peak_pct = 100 * d["v(inj_k4)"][sel].max() / vr

    spice.figure("inj_width_ps", width * 1e12)
    spice.figure("inj_delay_ps", n["rise"] * 1e12)
    spice.figure("inj_fall_ps", n["fall"] * 1e12)
    spice.figure("inj_peak_pct", peak_pct)
    spice.figure("refd_delay_ps", n["refd"] * 1e12)
    spice.figure("refd_minus_injfall_ps", (n["refd"] - n["fall"]) * 1e12)
    spice.figure("trim_step_ps", (refd[-1] - refd[0]) / 7 * 1e12)
    spice.figure("trim_min_step_ps", steps.min() * 1e12)
    spice.figure("inj_off_pp_mv", off_pp * 1e3)
    spice.figure("refd_en_off_delta_ps", (refd_off - n["refd"]) * 1e12)
    spice.figure("power_mw", p_w * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
