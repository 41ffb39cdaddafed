"""8x8 array layout of a bitcell (hierarchical GDS) and its CDL for LVS.

Cells are placed mirrored about their shared edges (as `tile_2x2`): rows alternate M0, so
neighbouring rows share the VSS rail / substrate-tap strip or the VDD rail / n-well; columns
alternate M90, so the full-width Metal2 wordlines join by abutment. The VDD rails (one per
pair of rows) are extended to the left and joined by a Metal1 strap outside the cells, the
VSS rails likewise on the right: the straps carry the VDD / VSS pins. Every wordline gets a
Metal2 pin at the left edge (name `<WL>_<row>`), every bitline a Metal3 pin over row 0
(`<BL>_<col>`). The array origin is the lower left of its prBoundary (the VDD strap).

`layout_array` writes the hierarchical GDS (DRC, LVS, LEF). `layout_array_flat` writes a
flattened copy for whole-array parasitic extraction (flenbit.pex.extract_array): KLayout-PEX
on the hierarchical GDS returns the cell as a device-only subcircuit and puts every
parasitic at the top level on the cell's *internal* net names (so the Q-QB coupling of all 64
cells lands on one net pair); flat, each cell's nets are distinct. The bitcell's own labels
are dropped in the flat copy (64 texts "WBL" on eight different nets); the array's pins name
the nets, and kpex's LVS pairs the rest with the CDL's `<row>_<col>.<net>`.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import rules as R
from .bitcell import RAIL_H, VDD_RAIL_H, draw_cell, M3_W

ROWS = COLS = 8
STRAP_GAP = 0.6         # cell edge -> strap (Metal1 space is 0.18)
STRAP_W = 0.4


def array_name(cell, rows=ROWS, cols=COLS):
    return f"{cell.name}_array{rows}x{cols}"


def pin_names(cell, rows=ROWS, cols=COLS):
    """Array pins in order: wordlines per port and row, bitlines per port and column, VDD, VSS."""
    pins = []
    for p in cell.access:
        pins += [f"{p.wl}_{r}" for r in range(rows)]
    for p in cell.access:
        for b in (p.bl, p.blb):
            if b:
                pins += [f"{b}_{c}" for c in range(cols)]
    return pins + ["VDD", "VSS"]


def array_cdl(cell, rows=ROWS, cols=COLS) -> str:
    from ..netlist import cdl_subckt
    name = array_name(cell, rows, cols)
    lines = [cdl_subckt(cell).rstrip("\n"), "",
             f"* {name}: {rows}x{cols} array of {cell.name} (generated)",
             f".SUBCKT {name} {' '.join(pin_names(cell, rows, cols))}"]
    wls = {p.wl for p in cell.access}
    for r in range(rows):
        for c in range(cols):
            nets = []
            for port in cell.ports:
                if port in ("VDD", "VSS"):
                    nets.append(port)
                elif port in wls:
                    nets.append(f"{port}_{r}")
                else:
                    nets.append(f"{port}_{c}")
            lines.append(f"X{r}_{c} {' '.join(nets)} {cell.name}")
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


def _trans(r, c, w, h):
    mx, my = c % 2 == 1, r % 2 == 1
    x = (c + 1) * w if mx else c * w
    y = (r + 1) * h if my else r * h
    if mx and my:
        return kdb.Trans(kdb.Trans.R180, x, y)
    if mx:
        return kdb.Trans(kdb.Trans.M90, x, y)
    if my:
        return kdb.Trans(kdb.Trans.M0, x, y)
    return kdb.Trans(0, False, x, y)


def draw_array(cell, ly, rows=ROWS, cols=COLS):
    """Draw the bitcell and the array into `ly`; returns (top cell, geometry dict)."""
    cc = ly.create_cell(cell.name)
    g = draw_cell(cell, ly, cc)
    W, H = g["width"], g["height"]
    w, h = int(round(W / ly.dbu)), int(round(H / ly.dbu))
    top = ly.create_cell(array_name(cell, rows, cols))
    for r in range(rows):
        for c in range(cols):
            top.insert(kdb.CellInstArray(cc.cell_index(), _trans(r, c, w, h)))
    li = {k: ly.layer(*v) for k, v in R.L.items()}

    def box(layer, x1, y1, x2, y2):
        top.shapes(li[layer]).insert(kdb.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(layer, s, x, y):
        top.shapes(li[layer]).insert(kdb.DText(s, kdb.DTrans(kdb.DVector(x, y))))

    AW, AH = cols * W, rows * H
    # VDD rails sit at y = H, 3H, ... (shared by rows 2k, 2k+1); VSS rails at y = 0, 2H, ...
    xl = -STRAP_GAP - STRAP_W
    vdd_y = [(2 * k + 1) * H for k in range(rows // 2 + rows % 2) if (2 * k + 1) * H <= AH + 1e-9]
    for y in vdd_y:
        top_h = VDD_RAIL_H if y < AH - 1e-9 else 0.0
        box("Metal1", xl, y - VDD_RAIL_H, 0, y + top_h)
    box("Metal1", xl, vdd_y[0] - VDD_RAIL_H, xl + STRAP_W, vdd_y[-1] + (VDD_RAIL_H if vdd_y[-1] < AH - 1e-9 else 0))
    box("Metal1.pin", xl, vdd_y[0] - VDD_RAIL_H, xl + STRAP_W,
        vdd_y[-1] + (VDD_RAIL_H if vdd_y[-1] < AH - 1e-9 else 0))
    text("Metal1.text", "VDD", xl + STRAP_W / 2, (vdd_y[0] + vdd_y[-1]) / 2)
    xr = AW + STRAP_GAP + STRAP_W
    vss_y = [2 * k * H for k in range(rows // 2 + 1) if 2 * k * H <= AH + 1e-9]
    for y in vss_y:
        lo = y - RAIL_H if y > 1e-9 else y
        hi = y + RAIL_H if y < AH - 1e-9 else y
        box("Metal1", AW, lo, xr, hi)
    y1 = vss_y[0]
    y2 = vss_y[-1] + (RAIL_H if vss_y[-1] < AH - 1e-9 else 0)
    box("Metal1", xr - STRAP_W, y1, xr, y2)
    box("Metal1.pin", xr - STRAP_W, y1, xr, y2)
    text("Metal1.text", "VSS", xr - STRAP_W / 2, (y1 + y2) / 2)
    # wordline pins (left cell of each row) and bitline pins (row 0)
    for wl in g["wls"]:
        yc = g["bands"]["WL:" + wl].y
        for r in range(rows):
            y = (r + 1) * H - yc if r % 2 else r * H + yc
            box("Metal2.pin", 0, y - R.Mn_a / 2, W, y + R.Mn_a / 2)
            text("Metal2.text", f"{wl}_{r}", W / 2, y)
    for bl, xt in g["tracks"].items():
        for c in range(cols):
            x = (c + 1) * W - xt if c % 2 else c * W + xt
            box("Metal3.pin", x - M3_W / 2, 0, x + M3_W / 2, H)
            text("Metal3.text", f"{bl}_{c}", x, H / 2)
    box("prBoundary", xl, 0, xr, AH)
    # origin at the lower left of the boundary (LEF / placement origin)
    top.transform(kdb.DTrans(kdb.DVector(-xl, 0)))
    g = dict(g, x0=-xl)
    return top, g


def layout_array(cell, out_dir=Path("build/array"), rows=ROWS, cols=COLS,
                 flat: bool = False) -> tuple[Path, Path]:
    """Write out_dir/<array>.gds and out_dir/<array>.cdl; returns (gds, cdl). flat: the
    flat copy without the bitcell's labels (see module doc) as out_dir/<array>_flat.gds;
    the top cell keeps the array's name."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = R.DBU
    top, _ = draw_array(cell, ly, rows, cols)
    if flat:
        cc = ly.cell(cell.name)
        for li in ly.layer_indexes():
            sh = cc.shapes(li)
            for t in list(sh.each(kdb.Shapes.STexts)):
                sh.erase(t)
        top.flatten(-1, True)
    name = array_name(cell, rows, cols)
    gds = out_dir / f"{name}{'_flat' if flat else ''}.gds"
    ly.write(str(gds))
    cdl = out_dir / f"{name}.cdl"
    cdl.write_text(array_cdl(cell, rows, cols))
    return gds, cdl


def layout_array_flat(cell, out_dir, rows=ROWS, cols=COLS) -> tuple[Path, Path]:
    """out_dir/<array>_flat.gds and its CDL: `layout_array(..., flat=True)`."""
    return layout_array(cell, out_dir, rows, cols, flat=True)
