"""Results table"""
import csv
import fnmatch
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


def load_values(values_csv):
    """{row: {corner: [values]}} from values.csv, with the bench prints' fallback."""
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
    # a row that errored at some corner has no values in values.csv: take its figure from the
    # bench's own prints at each corner (spec/BENCH/CORNER/command.log, "name = number")
    spec_dir = os.path.dirname(values_csv)
    for s in rows():
        fig = s.get("figure", "")
        if "." not in fig or s["name"] in vals and len(vals[s["name"]]) == len(CORNERS):
            continue
        bench, key = fig.split(".", 1)
        for c in s.get("corners", CORNERS):
            if c in vals.get(s["name"], {}):
                continue
            log = os.path.join(spec_dir, bench, c, "command.log")
            if not os.path.isfile(log):
                continue
            with open(log) as f:
                got = [float(m.group(1)) for m in
                       (re.match(rf"{re.escape(key)} = ([-+0-9.eE]+)$", ln.strip()) for ln in f)
                       if m]
            if got:
                vals.setdefault(s["name"], {})[c] = got
    return vals


def table(values_csv):
    vals = load_values(values_csv)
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
        listed = any(fnmatch.fnmatchcase(key, k) for k in pend)
        gone = [c for c in s.get("corners", CORNERS) if not vals.get(name, {}).get(c)]
        if not seen:
            verdict = "no figure"
        elif ok:
            verdict = "met" + (f"; no figure at {', '.join(gone)}" if gone else "")
        else:
            verdict = "missed" + (", stretch" if s.get("stretch") else "") + \
                (f"; no figure at {', '.join(gone)}" if gone else "")
        verdict += " (pending)" if listed else ""
        lines.append(f"| {name} ({limit(s)}) | " + " | ".join(cells) + f" | {verdict} |")
    return lines


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit('usage: python3 doc/results_table.py BUILD/spec/values.csv "RUN" '
                         '[README.md]')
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
