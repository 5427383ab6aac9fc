"""Ring layout plot from its GDS"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (GDS layer, datatype), name, colour, alpha, in drawing order
LAYERS = [
    ((64, 20), "nwell", "#c8c8c8", 0.5),
    ((65, 20), "diff", "#2e9e3e", 0.7),
    ((65, 44), "tap", "#8fd18f", 0.7),
    ((66, 20), "poly", "#d23c3c", 0.7),
    ((67, 20), "li1", "#8a5a2b", 0.35),
    ((68, 20), "met1", "#3c64d2", 0.45),
    ((69, 20), "met2", "#d2a03c", 0.45),
    ((70, 20), "met3", "#9b3cd2", 0.45),
    ((71, 20), "met4", "#3cc8d2", 0.55),
]


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_layout.py GDS PNG 'run that built the GDS'")
    gds, png, run = argv[1:]
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as exc:
        sys.exit(f"error: cannot read {gds}: {exc}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"error: {gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    dbu = layout.dbu
    fig, ax = plt.subplots(figsize=(12, 5.2), dpi=110)
    handles = []
    for (ln, dt), name, colour, alpha in LAYERS:
        li = layout.find_layer(ln, dt)
        if li is None:
            continue
        region = db.Region(top.begin_shapes_rec(li)).merged()
        polys = []
        for poly in region.each():
            pts = [(p.x * dbu, p.y * dbu) for p in poly.to_simple_polygon().each_point()]
            polys.append(pts)
        if not polys:
            continue
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                         alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    box = top.dbbox()
    ax.set_xlim(box.left, box.right)
    ax.set_ylim(box.bottom, box.top)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{top.name}: {box.width():.1f} x {box.height():.1f} um ({run})", fontsize=9)
    ax.legend(handles=handles, loc="upper right", fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
