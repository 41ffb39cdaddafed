"""Planted layout faults: each writes a faulty GDS derived from the good layout of `cell`.

The checks must catch them:
  short_storage_to_bitline  Metal1 bridge from the Q contact to the first bitline contact (LVS fails)
  poly_space_violation      Q poly head stretched towards the QB gate column to Gat.b - 2 grid (DRC Gat.b)
  open_storage_metal        Q Metal1 vertical cut between the N and P rows (LVS fails)
  missized_device           layout drawn with PD1 wider than the CDL says (LVS fails on W)
  swapped_bitline_labels    two bitline pin labels exchanged (LVS pin-name check fails)
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import rules as R
from .bitcell import HC, HEAD, layout_cell, layout_geometry


def _load(gds, top):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(top)


def _li(ly, name):
    return ly.layer(*R.L[name])


def _write(ly, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def short_storage_to_bitline(cell, gds, out):
    """Q (storage node) shorted to the bitline contact at the left end of the N row."""
    g = layout_geometry(cell)
    ly, top = _load(gds, cell.name)
    y = g["bands"]["N"].y
    x = g["x"]
    top.shapes(_li(ly, "Metal1")).insert(kdb.DBox(x["xBL"], y - R.M1_a / 2, x["xQ"], y + R.M1_a / 2))
    return _write(ly, out)


def poly_space_violation(cell, gds, out, short_by=2 * R.GRID):
    """Q poly contact head extended towards the QB gate column, leaving Gat.b - short_by."""
    g = layout_geometry(cell)
    ly, top = _load(gds, cell.name)
    x, y = g["x"], g["bands"]["Qlink"].y
    lmin = min(cell.device(d).l for d in ("PD1", "PU1"))
    col_right = x["cPD1"] + lmin / 2                     # right edge of the QB gate column (narrowest)
    head_left = x["cPD2"] - HEAD / 2
    x1 = col_right + R.Gat_b - short_by
    top.shapes(_li(ly, "GatPoly")).insert(kdb.DBox(x1, y - HEAD / 2, head_left, y + HEAD / 2))
    return _write(ly, out)


def open_storage_metal(cell, gds, out):
    """Cut the Q Metal1 vertical between the Q and QB link bands (N-side and P-side Q split)."""
    g = layout_geometry(cell)
    ly, top = _load(gds, cell.name)
    b = g["bands"]
    y1 = b["Qlink"].y + R.M1_a / 2 + R.M1_c1 + R.M1_b / 2
    y2 = b["QBlink"].y
    xq = g["x"]["xQ"]
    li = _li(ly, "Metal1")
    reg = kdb.Region(top.shapes(li))
    cut = kdb.Region(kdb.DBox(xq - HC - R.M1_b, y1, xq + HC + R.M1_b, y2).to_itype(ly.dbu))
    reg = reg - cut
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    return _write(ly, out)


def missized_device(cell, out_dir, device="PD1", dw=0.1):
    """A layout whose `device` is dw wider than the cell (and its CDL) says."""
    bad = cell.with_size(device, w=round(cell.device(device).w + dw, 6))
    return layout_cell(bad, out_dir)


def swapped_bitline_labels(cell, gds, out):
    """The bitline labels of the first two access ports exchanged (topology intact, not an
    equivalent circuit): only a pin-name check catches it."""
    ly, top = _load(gds, cell.name)
    names = [cell.access[0].bl, cell.access[1].bl]
    for s in top.shapes(_li(ly, "Metal3.text")).each():
        if s.text_string in names:
            s.text_string = names[1] if s.text_string == names[0] else names[0]
    return _write(ly, out)


FAULTS = {
    "swapped_bitline_labels": "lvs",
    "short_storage_to_bitline": "lvs",
    "poly_space_violation": "drc",
    "open_storage_metal": "lvs",
    "missized_device": "lvs",
}
