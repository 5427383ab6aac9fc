"""Phase noise plot by source"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
from wacmd_model import jitter  # noqa: E402
from wacmd_model.params import Params  # noqa: E402


def main():
    if len(sys.argv) < 4:
        raise SystemExit('usage: python3 benches/pn_plot.py OUT.png "RUN" params_tt.json '
                         '[params_ss_hot.json ...]')
    out, run, files = sys.argv[1], sys.argv[2], sys.argv[3:]
    for f in files:
        if not os.path.isfile(f):
            raise SystemExit(f"error: no such file: {f}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(files), figsize=(3.2 * len(files), 3.0), sharey=True,
                             squeeze=False)
    for ax, path in zip(axes[0], files):
        p = Params.load(path)
        r = jitter.random_jitter(p, 7.5)
        for k, s in r["spectra"].items():
            ax.semilogx(r["f"], 10 * np.log10(np.maximum(s, 1e-30) / 2), lw=0.9,
                        label=f"{k} {r['parts_ps'][k]:.2f} ps")
        ax.set_title(f"{p.corner}, N = 7.5: {r['rj_rms_ps']:.2f} ps rms", fontsize=8)
        ax.set_xlabel("offset (Hz)", fontsize=8)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=6)
        ax.set_ylim(-170, -70)
    axes[0][0].set_ylabel("L(f) (dBc/Hz), estimate", fontsize=8)
    fig.suptitle(f"wacmd phase noise by source (loop model; {run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
