"""Crossings table"""
import csv
import fnmatch
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import results_table as rt  # noqa: E402

CROSSINGS = ("ss_cold", "ff_hot", "ss_hot_rclow", "ff_cold_rchigh")
BEGIN = "<!-- crossings: written by doc/crossings_table.py from the run named below -->"
END = "<!-- end of the generated table; what follows is written by hand and kept -->"
OUT = os.path.join(HERE, "crossings.md")


def config_benches():
    """The benches that signoff/crossings.toml's included files define, in their order."""
    out = []
    with open(os.path.join(rt.ROOT, "signoff", "crossings.toml"), "rb") as f:
        cfg = tomllib.load(f)
    for path in cfg.get("include", []):
        with open(os.path.join(rt.ROOT, path), "rb") as f:
            out += [b["name"] for b in tomllib.load(f).get("bench", [])]
    return out


def run_status(log):
    """{crossing: fault text} for the runs that failed, from signoff sim's log of one bench."""
    faults = {}
    if not os.path.isfile(log):
        return None
    with open(log, errors="replace") as f:
        for line in f:
            m = re.match(r"\S+ (" + "|".join(CROSSINGS) + r")\b[^:]*: (.*)$", line.rstrip())
            if m and not re.match(r"\w+=", m.group(2)):
                faults[m.group(1)] = m.group(2)
    return faults


def prints(spec_dir, bench, corner, key):
    log = os.path.join(spec_dir, bench, corner, "command.log")
    if not os.path.isfile(log):
        return []
    with open(log, errors="replace") as f:
        return [float(m.group(1)) for m in
                (re.match(rf"{re.escape(key)} = ([-+0-9.eEinfa]+)$", ln.strip()) for ln in f) if m]


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit('usage: python3 doc/crossings_table.py "RUN" [BUILD_DIR]')
    run = sys.argv[1]
    build = sys.argv[2] if len(sys.argv) == 3 else os.path.join(rt.ROOT, "build", "crossings")
    if not os.path.isdir(build):
        raise SystemExit(f"error: no such folder: {build}")
    ran = sorted(d for d in os.listdir(build) if os.path.isdir(os.path.join(build, d)))
    if not ran:
        raise SystemExit(f"error: no bench runs under {build}")
    order = [b for b in config_benches() if b in ran] + [b for b in ran if b not in config_benches()]
    not_run = [b for b in config_benches() if b not in ran]

    broken = []                      # (bench, crossing or "", why)
    vals, judged = {}, {}            # {row: {crossing: [values]}}, values from values.csv
    for b in order:
        spec_dir = os.path.join(build, b, "spec")
        values_csv = os.path.join(spec_dir, "values.csv")
        if not os.path.isfile(values_csv):
            broken.append((b, "", "signoff sim left no values.csv"))
            continue
        with open(values_csv, newline="") as f:
            for r in csv.DictReader(f):
                m = re.match(r"(" + "|".join(CROSSINGS) + r")\b", r["where"])
                if not m:
                    continue
                try:
                    v = float(r["value"])
                except ValueError:
                    raise SystemExit(f"error: {values_csv}: value '{r['value']}' of {r['row']}")
                judged.setdefault(r["row"], {}).setdefault(m.group(1), []).append(v)
        log = os.path.join(os.path.dirname(build), f"crossings_{b}.log")
        faults = run_status(log)
        if faults is None:
            broken.append((b, "", f"no log {os.path.relpath(log, rt.ROOT)}"))
        else:
            broken += [(b, c, why) for c, why in sorted(faults.items())]

    rows = [s for s in rt.rows() if s.get("figure", "").split(".")[0] in order]
    pend = rt.pending()
    lines = [BEGIN, "", f"Run: {run}. Written by doc/crossings_table.py; do not edit above the "
             "end marker.", "",
             "Corners: ss_cold (ss, 1.71 V, -40 C, R and C high), ff_hot (ff, 1.71 V, 125 C, R and "
             "C low), ss_hot_rclow (ss, 1.71 V, 125 C, R and C low), ff_cold_rchigh (ff, 1.89 V, "
             "-40 C, R and C high). Each row's figure at each crossing, the range where the bench "
             "printed several; rows at tt alone in the sign-off (power) are judged here too. "
             "A figure marked * was not judged by signoff in this run but read from the bench's "
             "own prints at that crossing: the row was not among those of the configuration the "
             "run used, or its run ended in error. "
             "\"Pending in the sign-off\": the row is on signoff/pending's list at the "
             "specification's corners.", "",
             "Benches run: " + ", ".join(order) + ". Benches of the same block files not run: " +
             (", ".join(not_run) or "none") + ".", "",
             "| Row (limit) | " + " | ".join(CROSSINGS) + " | Verdict |",
             "|---|" + "---|" * len(CROSSINGS) + "---|"]
    missed = []
    for s in rows:
        name = s["name"]
        bench, key = s["figure"].split(".", 1)
        lo, hi = s.get("min"), s.get("max")
        cells, bad, gone = [], [], []
        for c in CROSSINGS:
            v, mark = judged.get(name, {}).get(c), ""
            if not v:
                v, mark = prints(os.path.join(build, bench, "spec"), bench, c, key), "*"
            vals.setdefault(name, {})[c] = v
            if not v:
                cells.append("")
                gone.append(c)
                continue
            cells.append((rt.fmt(v[0]) if len(v) == 1 else
                          f"{rt.fmt(min(v))}…{rt.fmt(max(v))}") + mark)
            if (lo is not None and min(v) < lo) or (hi is not None and max(v) > hi):
                bad.append(c)
        verdict = "; ".join(p for p in (
            "met" if not bad and not gone else "",
            f"missed{' (stretch)' if s.get('stretch') else ''} at {', '.join(bad)}" if bad else "",
            f"no figure at {', '.join(gone)}" if gone else "") if p)
        if any(fnmatch.fnmatchcase(f"wacmd:spec:{name}", k) for k in pend):
            verdict += " (pending in the sign-off)"
        if bad or gone:
            missed.append(name)
        lines.append(f"| {name} ({rt.limit(s)}) | " + " | ".join(cells) + f" | {verdict} |")
    lines += ["", f"Missed or without a figure at some crossing: {', '.join(missed) or 'none'}.", ""]
    lines += ["Runs that failed: " + ("; ".join(
        f"{b}{' at ' + c if c else ''}: {why}" for b, c, why in broken) or "none") + ".", "", END]

    kept = ""
    if os.path.isfile(OUT):
        with open(OUT) as f:
            text = f.read()
        if END in text:
            kept = text[text.index(END) + len(END):]
        elif text.strip():
            raise SystemExit(f"error: {OUT} has no end marker; nothing written (move its "
                             "hand-written text below the marker)")
    head = ["# wacmd: the block benches at the crossings of the corners", ""]
    with open(OUT, "w") as f:
        f.write("\n".join(head + lines) + (kept if kept else "\n"))
    print(f"wrote doc/crossings.md: {len(rows)} rows, {len(missed)} missed or without a figure, "
          f"{len(broken)} failed runs")
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    main()
