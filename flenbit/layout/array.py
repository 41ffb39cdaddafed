"""Array layout of a bitcell (hierarchical GDS) and its CDL for LVS, in the compact style.

The layout is `compact.draw_array`: cells placed mirrored about their shared edges (rows
alternate M0, columns M90, `_trans`), a tap row (`<cell>_strap`: substrate / n-well taps,
Metal3 VSS and VDD rails joining the cells' vertical Metal2 VDD / VSS lines) below row 0,
above the top row and every `compact.ROWS_PER_STRAP` rows. Pins: every wordline a Metal3
pin at the left cell of its row (`<WL>_<row>`), every bitline a Metal2 pin over row 0
(`<BL>_<col>`), VDD / VSS on the first tap row's Metal3 rails. The array origin is the lower
left of its prBoundary.

`layout_array` writes the hierarchical GDS (DRC, LVS, LEF). `layout_array_flat` writes a
flattened copy for whole-array parasitic extraction (flenbit.pex.extract_array): KLayout-PEX
on the hierarchical GDS returns the cell as a device-only subcircuit and puts every
parasitic at the top level on the cell's *internal* net names (so the Q-QB coupling of all
cells lands on one net pair); flat, each cell's nets are distinct. The texts of the
`<cell>_bit` and `<cell>_strap` cells are dropped in the flat copy (64 texts "WBL" on eight
different nets); the array's pins name the nets, and kpex's LVS pairs the rest with the
CDL's `<row>_<col>.<net>`.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import rules as R

ROWS = COLS = 8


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
    """Draw the bitcell, its tap row and the array into `ly` (compact.draw_array); returns
    (top cell, geometry dict)."""
    from .compact import draw_array as compact_array
    return compact_array(cell, ly, rows, cols, name=array_name(cell, rows, cols))


def layout_array(cell, out_dir=Path("build/array"), rows=ROWS, cols=COLS,
                 flat: bool = False) -> tuple[Path, Path]:
    """Write out_dir/<array>.gds and out_dir/<array>.cdl; returns (gds, cdl). flat: the
    flat copy without the bit and strap cells' texts (see module doc) as
    out_dir/<array>_flat.gds; the top cell keeps the array's name."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = R.DBU
    top, _ = draw_array(cell, ly, rows, cols)
    if flat:
        for sub in (f"{cell.name}_bit", f"{cell.name}_strap"):
            cc = ly.cell(sub)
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
