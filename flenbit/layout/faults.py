"""Planted layout faults on the compact bitcell (the one fault module; used by
tests/test_layout.py, tests/test_compact.py and compact_signoff.fault_jobs).

Each writes a faulty GDS derived from the good sign-off unit of `cell` (compact.layout_cell:
the bitcell on its tap row, flat, top cell = cell name). The checks must catch them:
  short_storage_to_bitline  Metal1 from the left core's storage contact (Q) up to its bitline
                            contact (LVS fails)
  open_storage_metal        Q Metal1 cut in the N-P gap: core storage contact split from PU1
                            and the Q head (LVS fails)
  missized_device           unit drawn with PD1 wider than the CDL says (LVS fails on W)
  swapped_bitline_labels    the first two ports' bitline labels exchanged (LVS pin-name check)
  poly_space_violation      left level-A poly head stretched towards the right one on the
                            centre axis, leaving Gat.b - 2 grid (DRC Gat.b)
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import compact as C
from . import rules as R


def _load(gds, top):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(top)


def _write(ly, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _unit_y0(cell):
    g = C.layout_geometry(cell)
    return g, C.strap_geometry(g)["height"]


def short_storage_to_bitline(cell, gds, out):
    """Metal1 from the left core's storage contact (Q) up to its bitline contact (LVS)."""
    g, y0 = _unit_y0(cell)
    hl = g["halves"][0]
    x, ym = hl.core.xc, hl.core.segs[2].y
    ly, top = _load(gds, cell.name)
    top.shapes(ly.layer(*R.L["Metal1"])).insert(
        kdb.DBox(x - R.M1_a / 2, y0 + ym, x + R.M1_a / 2, y0 + g["height"]))
    return _write(ly, out)


def open_storage_metal(cell, gds, out):
    """The Q Metal1 cut in the N-P gap (core storage contact split from PU1 / the Q head)."""
    g, y0 = _unit_y0(cell)
    hl = g["halves"][0]
    ym = hl.core.segs[2].y
    ly, top = _load(gds, cell.name)
    li = ly.layer(*R.L["Metal1"])
    reg = kdb.Region(top.shapes(li))
    cut = kdb.DBox(hl.core.xr + R.M1_b, y0 + ym - C.CNT_PAD_L, hl.pu.xl - R.M1_b,
                   y0 + ym + C.CNT_PAD_L)
    reg -= kdb.Region(cut.to_itype(ly.dbu))
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    return _write(ly, out)


def missized_device(cell, out_dir, device="PD1", dw=0.1):
    """The unit drawn with `device` dw wider than the cell (and its CDL) says (LVS)."""
    bad = cell.with_size(device, w=round(cell.device(device).w + dw, 6))
    return C.layout_cell(bad, out_dir)


def swapped_bitline_labels(cell, gds, out):
    """The first two ports' bitline labels exchanged (only the pin-name check sees it)."""
    ly, top = _load(gds, cell.name)
    a, b = cell.access[0].bl, cell.access[1].bl
    for s in top.shapes(ly.layer(*R.L["Metal2.text"])).each():
        if s.text_string in (a, b):
            s.text_string = b if s.text_string == a else a
    return _write(ly, out)


def poly_space_violation(cell, gds, out, short_by=2 * R.GRID):
    """The left half's level-A head stretched up towards the right half's head on the
    centre axis, leaving Gat.b - short_by between them (DRC Gat.b)."""
    g, y0 = _unit_y0(cell)
    hl, hr = g["halves"]
    x = hl.c
    y_own = hl.y_head + C.HEAD / 2
    y_other = g["height"] - hr.y_head - C.HEAD / 2
    ly, top = _load(gds, cell.name)
    top.shapes(ly.layer(*R.L["GatPoly"])).insert(
        kdb.DBox(x - C.HEAD / 2, y0 + y_own - R.GRID, x + C.HEAD / 2,
                 y0 + y_other - (R.Gat_b - short_by)))
    return _write(ly, out)


FAULTS = {
    "short_storage_to_bitline": "lvs",
    "open_storage_metal": "lvs",
    "missized_device": "lvs",
    "swapped_bitline_labels": "lvs",
    "poly_space_violation": "drc",
}
