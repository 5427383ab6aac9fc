#!/usr/bin/env python3
"""Crossings table

Writes doc/crossings.md from `make crossings`' runs (build/crossings/BENCH/spec/values.csv):
each block row at each crossing of the corners, and whether it meets its limit.
Usage: python3 doc/crossings_table.py "RUN" [BUILD_DIR]
"""
import csv
import glob
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import results_table as rt  # noqa: E402

CROSSINGS = ("ss_cold", "ff_hot", "ss_hot_rclow", "ff_cold_rchigh")


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__.strip().splitlines()[-1])
    run = sys.argv[1]
    build = sys.argv[2] if len(sys.argv) == 3 else os.path.join(rt.ROOT, "build", "crossings")
    files = sorted(glob.glob(os.path.join(build, "*", "spec", "values.csv")))
    if not files:
        raise SystemExit(f"error: no values.csv under {build}")
    vals, order = {}, []
    for path in files:
        with open(path, newline="") as f:
            for r in csv.DictReader(f):
                m = re.match(r"(" + "|".join(CROSSINGS) + r")\b", r["where"])
                if not m:
                    continue
                if r["row"] not in vals:
                    order.append(r["row"])
                vals.setdefault(r["row"], {}).setdefault(m.group(1), []).append(float(r["value"]))
    lim = {s["name"]: s for s in rt.rows()}
    lines = ["# wacmd: the block benches at the crossings of the corners", "",
             "Written by doc/crossings_table.py from " + run + ". Corners: ss_cold (ss, 1.71 V, "
             "-40 C, R and C high), ff_hot (ff, 1.71 V, 125 C, R and C low), ss_hot_rclow (ss, "
             "1.71 V, 125 C, R and C low), ff_cold_rchigh (ff, 1.89 V, -40 C, R and C high). "
             "A row with no figure at a crossing was not printed there (its bench failed; see "
             "the run's logs).", "",
             "| Row (limit) | " + " | ".join(CROSSINGS) + " | Verdict |",
             "|---|" + "---|" * len(CROSSINGS) + "---|"]
    missed = []
    for name in order:
        s = lim.get(name, {})
        lo, hi = s.get("min"), s.get("max")
        cells, ok = [], True
        for c in CROSSINGS:
            v = vals[name].get(c)
            if not v:
                cells.append("")
                ok = False
                continue
            cells.append(rt.fmt(v[0]) if len(v) == 1 else f"{rt.fmt(min(v))}…{rt.fmt(max(v))}")
            if (lo is not None and min(v) < lo) or (hi is not None and max(v) > hi):
                ok = False
        if not ok:
            missed.append(name)
        lines.append(f"| {name} ({rt.limit(s)}) | " + " | ".join(cells) +
                     f" | {'met' if ok else 'missed or no figure'} |")
    lines += ["", f"Missed or without a figure at some crossing: {', '.join(missed) or 'none'}."]
    with open(os.path.join(HERE, "crossings.md"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"wrote doc/crossings.md: {len(order)} rows, {len(missed)} missed or without a figure")


if __name__ == "__main__":
    main()
