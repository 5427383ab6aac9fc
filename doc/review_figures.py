"""Review table's figures"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results_table import CORNERS, load_values, rows  # noqa: E402

REVIEW = os.path.join(os.path.dirname(os.path.abspath(__file__)), "design_review.rst")
NUM = r"-?[0-9.]+(?:e[+-]?[0-9]+)?"
FIG = rf"{NUM}(?:\s+to\s+{NUM})?\s+\((?:tt|ss_hot|ff_cold)\)"
CLAUSE = re.compile(
    rf"\b(?P<name>[a-z][a-z0-9_]*)\s+(?P<figs>{FIG}(?:,\s+{FIG})*)(?:,\s+(?P<unit>[^;()]*?))?;"
    rf"\s+(?P<verdict>met|missed)\b")


def fig(v):
    return f"{v:.3g}"


def clause(m, vals, spec):
    name = m.group("name")
    if name not in spec:
        return m.group(0)
    got = vals.get(name)
    if not got:
        raise SystemExit(f"error: the review quotes {name}, which has no figure in the new run")
    s = spec[name]
    lo, hi = s.get("min"), s.get("max")
    parts, ok = [], True
    for c in CORNERS:
        v = got.get(c)
        if not v:
            continue
        parts.append((fig(v[0]) if len(v) == 1 or min(v) == max(v)
                      else f"{fig(min(v))} to {fig(max(v))}") + f" ({c})")
        if (lo is not None and min(v) < lo) or (hi is not None and max(v) > hi):
            ok = False
    unit = f", {m.group('unit')}" if m.group("unit") else ""
    return f"{name} {', '.join(parts)}{unit}; {'met' if ok else 'missed'}"


def main():
    if len(sys.argv) != 4:
        raise SystemExit('usage: python3 doc/review_figures.py BUILD/spec/values.csv '
                         '"make test, commit X, DATE" OLD_RUN')
    values_csv, run, old = sys.argv[1:]
    if not os.path.isfile(values_csv):
        raise SystemExit(f"error: no such file: {values_csv}")
    vals = load_values(values_csv)
    spec = {s["name"]: s for s in rows()}
    with open(REVIEW) as f:
        text = f.read()
    new = CLAUSE.sub(lambda m: clause(m, vals, spec), text)
    old_run = re.compile(r"\(make test,\s+commit\s+" + re.escape(old) + r",\s+[0-9-]+\)")
    new = old_run.sub(f"({run})", new)
    with open(REVIEW, "w") as f:
        f.write(new)


if __name__ == "__main__":
    main()
