"""KLayout-PEX (2.5D, RC) of the whole macro layout.

kpex on the hierarchical GDS would keep every leaf and bitcell as a device-only subcircuit and
put all their parasitics at the top on the cells' internal net names (see flenbit.pex), so the
macro is flattened first and the cells' own labels (A, Y, WL, ... repeated in every instance)
are dropped; the macro's pins (top-level Metal3 / Metal1 labels) name the nets. kpex's own
LVS pairs the flat layout with the hierarchical CDL. The raw kpex netlist (one .subckt with the
macro pins, sg13_lv_* X cards, R and C cards) is copied to <out_dir>/<top>_pex.spice; it runs
in ngspice with the kit models like the schematic netlist (instantiate it by the port order of
its .subckt line).
"""
from __future__ import annotations

import json
import shutil
import time
from pathlib import Path

import klayout.db as kdb

from ... import pex as P


def flat_copy(gds, top, out) -> Path:
    """`top` of `gds` flattened, without the labels of its subcells, written to `out`."""
    ly = kdb.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    for ci in t.called_cells():
        c = ly.cell(ci)
        for li in ly.layer_indexes():
            sh = c.shapes(li)
            for s in list(sh.each(kdb.Shapes.STexts)):
                sh.erase(s)
    t.flatten(-1, True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(t.cell_index())
    ly.write(str(out), opt)
    return out


def extract_macro(gds, cdl, top, out_dir) -> tuple[Path, dict]:
    """Flatten, run kpex 2.5D RC against `cdl`; returns (netlist, info)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    flat = flat_copy(gds, top, out_dir / f"{top}.gds")
    c = out_dir / f"{top}.cdl"
    if Path(cdl).resolve() != c.resolve():
        shutil.copy(cdl, c)
    t0 = time.time()
    raw, lvsdb, dt = P._run_kpex(flat, c, top, out_dir)
    net = out_dir / f"{top}_pex.spice"
    shutil.copy(raw, net)
    cards = [ln[:1].upper() for ln in net.read_text().splitlines()]
    info = {"top": top, "seconds": round(dt, 1), "devices": cards.count("X") + cards.count("M"),
            "resistors": cards.count("R"), "capacitors": cards.count("C"),
            "wall": round(time.time() - t0, 1)}
    (out_dir / "info.json").write_text(json.dumps(info, indent=1))
    return net, info
