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
    (outdir / "benches").mkdir(exist_ok=True)
    for fn, text in bench_decks(cell).items():
        p = outdir / "benches" / fn
        p.write_text(text)
        paths.append(p)
    return paths


def bench_decks(cell: Cell, corner: str = "tt") -> dict:
    """The bench decks at one corner, nominal VDD (1.2 V; read swing at 0.8 V), as files a
    designer can run with `ngspice -b` beside the kit's .spiceinit (figures computed in Python
    by flenbit from their wrdata/meas output)."""
    from . import benches as b
    c, c08 = b.Cond(corner, 1.2), b.Cond(corner, 0.8)
    d = {"butterfly_hold.cir": b.butterfly_deck(cell, c),
         "butterfly_read.cir": b.butterfly_deck(cell, c, b.read_wordlines(cell, True)),
         "ncurve.cir": b.ncurve_deck(cell, c),
         "write_trip.cir": b.write_trip_deck(cell, c)[0],
         "leakage.cir": b.leakage_deck(cell, c),
         "retention.cir": b.retention_deck(cell, c, 0.1),
         "mc_hold.cir": b.butterfly_deck(cell, c, mc=100, seed=1, mc_vdds=[1.2, 0.6])}
    for p in cell.read_ports:
        d[f"read_swing_{p.bl}.cir"] = b.read_swing_deck(cell, c08, p)
    return d
