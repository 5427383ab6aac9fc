"""Ring tuning plot: every band at each corner."""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ORDER = ["ss_hot", "tt", "ff_cold"]


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: python3 benches/ring_plot.py OUT.png RUN_LABEL CSV [CSV ...]\n"
                         "RUN_LABEL, the run that wrote the CSV files, goes into the title")
    out, label, paths = sys.argv[1], sys.argv[2], sys.argv[3:]
    data = {}
    for path in paths:
        with open(path) as fh:
            for row in csv.DictReader(fh):
                key = (row["corner"], int(row["band"]))
                data.setdefault(key, []).append((float(row["ctrl_v"]), float(row["f_mhz"])))
    corners = [c for c in ORDER if any(k[0] == c for k in data)]
    corners += sorted({k[0] for k in data} - set(corners))
    if not corners:
        print("error: no data in the CSV files", file=sys.stderr)
        sys.exit(1)
    fig, axes = plt.subplots(1, len(corners), figsize=(3.0 * len(corners), 3.2), sharey=True)
    if len(corners) == 1:
        axes = [axes]
    for ax, corner in zip(axes, corners):
        for band in range(8):
            pts = sorted(data.get((corner, band), []))
            if pts:
                ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=2.5, lw=1,
                        label=f"b{band}")
        ax.axhline(500, color="k", lw=0.5, ls=":")
        ax.axhline(750, color="k", lw=0.5, ls=":")
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("CTRL (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f (MHz)", fontsize=8)
    axes[-1].legend(fontsize=6, ncol=2, loc="upper left")
    fig.suptitle(f"wacmd_ring tuning curves, 8 bands (VTRK = VRING/2)\nrun: {label}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=120)


if __name__ == "__main__":
    main()
