#!/usr/bin/env python3
"""Results table

Writes the README's table of results from a sign-off run's spec/values.csv: every row of
signoff/wacmd.toml and its included files, its figure at each corner (the range when a bench
printed several, e.g. one for each N or sample), and signoff's verdict against its limits.
Usage: python3 doc/results_table.py BUILD/spec/values.csv "RUN" [README.md]
"""
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_hot", "ff_cold")
BEGIN = "<!-- results: written by doc/results_table.py from the run named below -->"
END = "<!-- end of results -->"


def rows():
    """The [[spec]] rows of the configuration, in its order: (name, about, min, max, unit,
    stretch)."""
    out = []

    def read(path):
        with open(os.path.join(ROOT, path), "rb") as f:
            cfg = tomllib.load(f)
        inc = cfg.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            read(p)
        for s in cfg.get("spec", []):
            out.append(s)
    read("signoff/wacmd.toml")
    return out


def pending():
    keys = set()
    with open(os.path.join(ROOT, "signoff", "pending")) as f:
        for line in f:
            if line.strip() and not line.startswith("#"):
                keys.add(line.split()[0])
    return keys


def fmt(v):
    return f"{v:.4g}" if abs(v) < 1e5 else f"{v:.3e}"


def limit(s):
    lo, hi = s.get("min"), s.get("max")
    unit = s.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo} to {hi} {unit}".strip()
    if hi is not None:
        return f"≤ {hi} {unit}".strip()
    if lo is not None:
        return f"≥ {lo} {unit}".strip()
    return "printed"


def table(values_csv):
    vals = {}
    with open(values_csv, newline="") as f:
        for r in csv.DictReader(f):
            m = re.match(r"(tt|ss_hot|ff_cold)", r["where"])
            if not m:
                raise SystemExit(f"error: {values_csv}: no corner in '{r['where']}'")
            try:
                v = float(r["value"])
            except ValueError:
                raise SystemExit(f"error: {values_csv}: value '{r['value']}' of {r['row']}")
            vals.setdefault(r["row"], {}).setdefault(m.group(1), []).append(v)
    pend = pending()
    lines = ["| Row (limit) | tt | ss_hot | ff_cold | Verdict |", "|---|---|---|---|---|"]
    for s in rows():
        name = s["name"]
        lo, hi = s.get("min"), s.get("max")
        cells, ok, seen = [], True, False
        for c in CORNERS:
            v = vals.get(name, {}).get(c)
            if not v:
                cells.append("")
                continue
            seen = True
            cells.append(fmt(v[0]) if len(v) == 1 else f"{fmt(min(v))}…{fmt(max(v))}")
            if (lo is not None and min(v) < lo) or (hi is not None and max(v) > hi):
                ok = False
        key = f"wacmd:spec:{name}"
        if not seen:
            verdict = "no figure" + (" (pending)" if key in pend else "")
        elif ok:
            verdict = "met"
        else:
            verdict = "missed" + (", stretch" if s.get("stretch") else "") + \
                (" (pending)" if key in pend else "")
        lines.append(f"| {name} ({limit(s)}) | " + " | ".join(cells) + f" | {verdict} |")
    return lines


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__.strip().splitlines()[-1])
    values_csv, run = sys.argv[1], sys.argv[2]
    if not os.path.isfile(values_csv):
        raise SystemExit(f"error: no such file: {values_csv}")
    block = [BEGIN, "", f"Run: {run}.", ""] + table(values_csv) + ["", END]
    if len(sys.argv) == 3:
        print("\n".join(block))
        return
    path = sys.argv[3]
    with open(path) as f:
        text = f.read()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"error: {path} has no results markers; nothing written")
    a, b = text.index(BEGIN), text.index(END) + len(END)
    with open(path, "w") as f:
        f.write(text[:a] + "\n".join(block) + text[b:])


if __name__ == "__main__":
    main()
