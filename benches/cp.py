"""cp bench: DC figures of wacmd_cp."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import spice, meas  # noqa: E402

CODES = {15: "hi hi hi hi", 10: "lo hi lo hi"}   # D0 D1 D2 D3


def main():
    c = spice.Corner()
    vring = c.vdd - 0.2
    volts = {"low": 0.4, "centre": vring / 2, "high": vring - 0.4}
    lines = ["VHI hi 0 {vdd}", "VLO lo 0 0"]
    cases = []   # (name, vout or None, up, dn, en, pr, code)
    for d in CODES:
        for vn, v in volts.items():
            cases.append((f"up_{d}_{vn}", v, "hi", "lo", "hi", "lo", d))
            cases.append((f"dn_{d}_{vn}", v, "lo", "hi", "hi", "lo", d))
    for vn, v in volts.items():
        cases.append((f"leak_{vn}", v, "hi", "hi", "lo", "lo", 15))
    cases.append(("preset", None, "lo", "lo", "lo", "hi", 15))
    cases.append(("power", volts["centre"], "lo", "lo", "hi", "lo", 15))
    vecs = []
    for j, (name, v, up, dn, en, pr, d) in enumerate(cases):
        upb = "lo" if up == "hi" else "hi"
        dnb = "lo" if dn == "hi" else "hi"
        lines += [f"VS{j} vs{j} 0 {{vdd}}", f"IR{j} vs{j} iref{j} 10u",
                  f"XC{j} vs{j} 0 {up} {upb} {dn} {dnb} {en} {pr} {CODES[d]} iref{j} out{j} nz{j} wacmd_cp"]
        if v is None:
            vecs.append(f"v(out{j})")
        else:
            lines.append(f"VO{j} out{j} 0 {v:.6g}")
            vecs.append(f"i(vo{j})")
        if name == "power":
            vecs.append(f"i(vs{j})")
    ctl = ["op", "set wr_singlescale", f"wrdata {os.path.join(c.dir, 'cp.dat')} " + " ".join(vecs)]
    spice.run(c, "cp", "\n".join(lines), control=ctl)
    path = os.path.join(c.dir, "cp.dat")
    if not os.path.isfile(path):
        raise spice.SimError("ngspice wrote no operating point")
    with open(path) as f:
        names = f.readline().split()
        vals = [float(x) for x in f.readline().split()]
    op = dict(zip([n.lower() for n in names], vals))
    val = {}
    for j, (name, v, *_r) in enumerate(cases):
        key = f"v(out{j})" if v is None else f"i(vo{j})"
        if key not in op:
            raise meas.MeasureError(f"{key} missing from the operating point")
        val[name] = op[key]
    mism = []
    for d in CODES:
        for vn in volts:
            iup = val[f"up_{d}_{vn}"]
            idn = -val[f"dn_{d}_{vn}"]
            if iup <= 0 or idn <= 0:
                raise meas.MeasureError(f"D={d} {vn}: pump currents wrong way ({iup}, {idn})")
            mism.append(abs(iup - idn) / (0.5 * (iup + idn)) * 100)
    icp = 0.5 * (val["up_15_centre"] - val["dn_15_centre"]) * 1e6
    icp10 = 0.5 * (val["up_10_centre"] - val["dn_10_centre"]) * 1e6
    leak = max(abs(val[f"leak_{vn}"]) for vn in volts) * 1e9
    ivdd = -op[f"i(vs{[n for n, *_ in cases].index('power')})"]
    spice.figure("icp_ua", icp)
    spice.figure("icp_d10_ua", icp10)
    spice.figure("cp_mismatch_pct", max(mism))
    for vn in volts:
        iup, idn = val[f"up_15_{vn}"], -val[f"dn_15_{vn}"]
        spice.figure(f"iup_{vn}_ua", iup * 1e6)
        spice.figure(f"idn_{vn}_ua", idn * 1e6)
    spice.figure("tristate_leak_na", leak)
    spice.figure("preset_v", val["preset"])
    spice.figure("preset_error_mv", (val["preset"] - vring / 2) * 1e3)
    spice.figure("power_mw", (ivdd + 10e-6) * c.vdd * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
