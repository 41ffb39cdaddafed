"""SPICE (X cards, simulation) and CDL (M cards, LVS) views of a Cell."""
from __future__ import annotations

from .cell import Cell, Device


def _um(v: float) -> str:
    return f"{v:.4g}u"


def device_card(dev: Device, name: str, nets, prefix: str = "X") -> str:
    d, g, s, b = nets
    return f"{prefix}{name} {d} {g} {s} {b} {dev.model} w={_um(dev.w)} l={_um(dev.l)} ng={dev.ng}"


def spice_subckt(cell: Cell) -> str:
    lines = [f"* {cell.name}: Flenbit {cell.variant} bitcell (generated; do not edit)",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [device_card(d, d.name, d.pins) for d in cell.devices]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def cdl_subckt(cell: Cell) -> str:
    lines = [f"* {cell.name}: Flenbit {cell.variant} bitcell, CDL for LVS (generated)",
             f".SUBCKT {cell.name} {' '.join(cell.ports)}"]
    lines += [device_card(d, d.name, d.pins, prefix="M") for d in cell.devices]
    lines.append(f".ENDS {cell.name}")
    return "\n".join(lines) + "\n"


def flat_instance(cell: Cell, prefix: str, netmap: dict, extra: str = "") -> list[str]:
    """Device cards of one cell with nets renamed, for benches that must reach Q/QB.

    Nets absent from `netmap` become `<prefix>_<net>` (internal) - ports must all be mapped.
    """
    unmapped = [p for p in cell.ports if p not in netmap]
    if unmapped:
        raise ValueError(f"instance {prefix}: ports {unmapped} not connected")

    def m(n):
        return netmap.get(n, f"{prefix}_{n.lower()}")
    return [device_card(d, f"{prefix}_{d.name}", [m(n) for n in d.pins]) + extra
            for d in cell.devices]
