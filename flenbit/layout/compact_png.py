"""Designer-readable PNGs of the compact bitcell (matplotlib, from the drawn geometry):
every drawn layer in its own colour with a legend, the cell outline (prBoundary), pin names
on their pins, a scale bar with its value, and the cell's size and area in the title."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import compact as C
from . import rules as R

# layer -> (face colour, alpha, hatch, legend name); drawing order = this order
STYLE = {
    "NWell": ("#a0c878", 0.25, None, "NWell"),
    "pSD": ("#e8c060", 0.18, "..", "pSD (P+ implant)"),
    "Activ": ("#2e8b57", 0.55, None, "Activ"),
    "GatPoly": ("#d62728", 0.55, None, "GatPoly"),
    "Cont": ("#111111", 0.95, None, "Cont"),
    "Metal1": ("#1f77b4", 0.40, "//", "Metal1"),
    "Via1": ("#ff7f0e", 0.95, None, "Via1"),
    "Metal2": ("#9467bd", 0.35, "\\\\", "Metal2 (bitlines, VDD, VSS)"),
    "Via2": ("#e377c2", 0.95, None, "Via2"),
    "Metal3": ("#8c564b", 0.30, "--", "Metal3 (wordlines, strap rails)"),
}


def _merged(rects, layer):
    reg = kdb.Region()
    for r in rects:
        if r.layer == layer:
            reg.insert(kdb.DBox(r.x1, r.y1, r.x2, r.y2).to_itype(R.DBU))
    return reg.merged()


def save_png(cell, png, with_strap=True, dpi=200):
    """Render one compact cell (and its tap row below it, if with_strap) to `png`."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon as MPoly, Rectangle

    g = C.layout_geometry(cell)
    W, H = g["width"], g["height"]
    rects = list(g["rects"])
    y0 = 0.0
    if with_strap:
        s = C.strap_geometry(g)
        y0 = s["height"]
        rects = [C.Rect.of(r.layer, r.x1, r.y1 + y0, r.x2, r.y2 + y0, r.net) for r in rects]
        rects += s["rects"]
    fig_w = 12.0
    fig_h = fig_w * (H + y0 + 1.2) / (W + 1.4) + 1.5
    fig, ax = plt.subplots(figsize=(fig_w, fig_h))
    handles = []
    for layer, (col, a, hatch, label) in STYLE.items():
        reg = _merged(rects, layer)
        if reg.is_empty():
            continue
        for poly in reg.each():
            pts = [(p.x * R.DBU, p.y * R.DBU) for p in poly.each_point_hull()]
            ax.add_patch(MPoly(pts, closed=True, facecolor=col, alpha=a, hatch=hatch,
                               edgecolor=col, linewidth=0.6))
        handles.append(Rectangle((0, 0), 1, 1, facecolor=col, alpha=a, hatch=hatch, label=label))
    # outlines: the cell and the strap
    ax.add_patch(Rectangle((0, y0), W, H, fill=False, edgecolor="black", linewidth=1.6,
                           linestyle="--"))
    handles.append(Rectangle((0, 0), 1, 1, fill=False, edgecolor="black", linestyle="--",
                             label=f"cell outline (prBoundary) {W:.3f} x {H:.3f} um"))
    if with_strap:
        ax.add_patch(Rectangle((0, 0), W, y0, fill=False, edgecolor="grey", linewidth=1.2,
                               linestyle=":"))
        handles.append(Rectangle((0, 0), 1, 1, fill=False, edgecolor="grey", linestyle=":",
                                 label=f"tap row (strap), once per {C.cell_area(cell)['rows_per_strap']} rows (LU.a/b)"))
        ax.text(W, -0.12, "tap row: p+ / n+ taps, VSS / VDD Metal3 rails", ha="right",
                va="top", fontsize=9, color="dimgrey")
    # pin names
    kw = dict(fontsize=10, fontweight="bold", ha="center", va="center",
              bbox=dict(boxstyle="round,pad=0.15", facecolor="white", alpha=0.85, lw=0))
    for bl, x in g["tracks"].items():
        ax.text(x, y0 + H + 0.12, bl, rotation=90, va="bottom", **{k: v for k, v in kw.items()
                                                                  if k != "va"})
    for net, xs in g["rails"].items():
        for x in xs:
            ax.text(x, y0 + H + 0.12, net, rotation=90, va="bottom",
                    **{k: v for k, v in kw.items() if k != "va"})
    for wl, y in g["wl_y"].items():
        ax.text(-0.12, y0 + y, wl, ha="right", va="center", fontsize=10, fontweight="bold")
    hl, hr = g["halves"]
    cx2 = hl.c + hr.c
    for name, x, y in (("Q", hl.c - 0.45, y0 + H - hr.y_head),
                       ("QB", hl.c + 0.45, y0 + hl.y_head)):
        ax.text(x, y, name, fontsize=9, color="navy", ha="center", va="center",
                bbox=dict(boxstyle="round,pad=0.1", facecolor="white", alpha=0.7, lw=0))
    # device names at their gates
    for h, flip in ((hl, False), (hr, True)):
        for s in [h.core, h.pu] + ([h.outer] if h.outer else []):
            for seg in s.gates():
                x, y = s.xc, seg.y + seg.dev.l / 2
                if flip:
                    x, y = cx2 - x, H - y
                ax.text(x, y0 + y, seg.dev.name, fontsize=7, color="white", ha="center",
                        va="center", fontweight="bold")
    # scale bar
    sb = 1.0
    yb = -0.35
    ax.plot([0, sb], [yb, yb], color="black", linewidth=3)
    ax.text(sb / 2, yb - 0.08, f"{sb:g} um", ha="center", va="top", fontsize=10)
    ax.set_xlim(-1.0, W + 0.4)
    ax.set_ylim(-0.75, y0 + H + 1.0)
    ax.set_aspect("equal")
    ax.axis("off")
    ax.set_title(f"{cell.name} ({cell.variant}), compact style: {W:.3f} x {H:.3f} um = "
                 f"{W * H:.3f} um2 (tap row amortised: "
                 f"{C.cell_area(cell)['amortised']:.3f} um2)", fontsize=11)
    ax.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.02), ncol=3,
              fontsize=8, frameon=False)
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=dpi, bbox_inches="tight")
    plt.close(fig)
    return png
