"""Write every view of a cell from its one description."""
from __future__ import annotations

from pathlib import Path

from .cell import Cell
from .netlist import cdl_subckt, spice_subckt
from .verilog import array_verilog
from .xschem import schematic, symbol

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def views(cell: Cell) -> dict:
    return {f"{cell.name}.spice": spice_subckt(cell),
            f"{cell.name}.cdl": cdl_subckt(cell),
            f"{cell.name}.sch": schematic(cell),
            f"{cell.name}.sym": symbol(cell),
            f"{cell.name}.v": array_verilog(cell, 1, 1, name=cell.name),
            f"{cell.name}_array8x8.v": array_verilog(cell)}


def write_views(cell: Cell, outdir: Path | None = None) -> list[Path]:
    outdir = Path(outdir or CELLS / cell.variant)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for fn, text in views(cell).items():
        p = outdir / fn
        p.write_text(text)
        paths.append(p)
    return paths
