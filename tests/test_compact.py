"""Compact bitcell style (issue 15), geometry only (no kit runs): area targets, grid and
interface invariants, growth with the sizes, the PNG. The kit sign-off of the (default)
compact cells is tests/test_layout.py (units, 2x2 tiles, CI sizings, planted faults) and
tests/test_handover.py (8x8 arrays); the full proof (all 15 sizings, 8x8 of every variant,
latch-up tap-row spacing) is `make compact` (python -m flenbit.layout.compact_signoff)."""
from __future__ import annotations

from pathlib import Path

import pytest

import klayout.db  # noqa: F401  (an ImportError is a failure, not a skip)

from flenbit.cell import make_cell
from flenbit.layout import compact as C
from flenbit.layout import rules as R

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = ["8t_1w1r", "10t_1w2r", "8t_2rw"]
# issue 15 targets at default sizes (um2), tap row amortised
TARGET = {"8t_1w1r": 6.0, "8t_2rw": 6.5, "10t_1w2r": 8.0}


# ---------------------------------------------------------------- geometry (no kit runs)
@pytest.mark.parametrize("variant", VARIANTS)
def test_area_meets_target(variant):
    a = C.cell_area(make_cell(variant))
    assert a["amortised"] <= TARGET[variant], a
    assert a["area"] <= a["amortised"]


@pytest.mark.parametrize("variant", VARIANTS)
def test_interface_and_grid(variant):
    cell = make_cell(variant)
    g = C.layout_geometry(cell)
    assert set(g["wl_y"]) == {p.wl for p in cell.access}
    bls = {b for p in cell.access for b in (p.bl, p.blb) if b}
    assert set(g["tracks"]) == bls
    for r in g["rects"]:
        for v in (r.x1, r.y1, r.x2, r.y2):
            assert R.on_grid(v), r
        assert r.x2 > r.x1 and r.y2 > r.y1, r
    ys = sorted(g["wl_y"].values())
    assert all(b - a >= C.M3_PITCH - 1e-9 for a, b in zip(ys, ys[1:]))
    assert ys[0] >= C.M3_EDGE - 1e-9 and ys[-1] <= g["height"] - C.M3_EDGE + 1e-9


def test_sizes_grow_the_cell():
    base = C.layout_geometry(make_cell("8t_1w1r"))
    long_l = C.layout_geometry(make_cell("8t_1w1r").with_size("PU1", l=0.5))
    wide = C.layout_geometry(make_cell("8t_1w1r").with_size("PD1", w=0.8))
    assert long_l["height"] > base["height"]
    assert wide["width"] > base["width"]


def test_multifinger_refused():
    with pytest.raises(ValueError, match="single-finger"):
        C.layout_geometry(make_cell("8t_1w1r").with_size("PD1", w=0.6, ng=2))


def test_png_renders(tmp_path):
    from flenbit.layout.compact_png import save_png
    p = save_png(make_cell("8t_1w1r"), tmp_path / "c.png", dpi=60)
    import matplotlib.image as mpimg
    img = mpimg.imread(str(p))
    assert img.shape[0] > 200 and img.shape[1] > 400
    assert img[..., :3].std() > 0.05            # not blank
