"""SPICE (X cards, simulation) and CDL (M cards, LVS) views of a Cell."""
from __future__ import annotations

import functools
from pathlib import Path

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
    With `cell.extracted` set, the extracted subcircuit's body is emitted instead (see
    `_flat_extracted`): same contract, plus R/C elements and `<prefix>_<net>__<x>` subnodes.
    """
    unmapped = [p for p in cell.ports if p not in netmap]
    if unmapped:
        raise ValueError(f"instance {prefix}: ports {unmapped} not connected")
    if cell.dut:
        return _dut_instance(cell, prefix, netmap)
    if cell.extracted:
        return _flat_extracted(cell, prefix, netmap, extra)

    def m(n):
        return netmap.get(n, f"{prefix}_{n.lower()}")
    return [device_card(d, f"{prefix}_{d.name}", [m(n) for n in d.pins]) + extra
            for d in cell.devices]


STORAGE = ("Q", "QB")


def _dut_instance(cell: Cell, prefix: str, netmap: dict) -> list[str]:
    """One X card of the external DUT subcircuit `cell.dut` (ports in `cell.ports` order, as
    the schematic symbol and the re-headed extracted netlist declare them) plus a 0 V link
    from each storage node to the bench net the flat form would use: ngspice names the
    node Q of instance X<prefix> `x<prefix>.q` after flattening, and a top-level card naming
    that node reaches it. So `<prefix>_q` / netmap["Q"] mean the same node in every mode."""
    lines = [f"X{prefix} {' '.join(netmap[p] for p in cell.ports)} {cell.dut}"]
    for n in STORAGE:
        lines.append(f"V{prefix}_L{n} {netmap.get(n, f'{prefix}_{n.lower()}')} "
                     f"x{prefix.lower()}.{n.lower()} 0")
    return lines


@functools.lru_cache(maxsize=32)
def _read_extracted(path: str, mtime: float):
    """(subckt name, ports in the extracted .subckt order, [(card, nodes, rest)])."""
    name, ports, cards = None, None, []
    for ln in Path(path).read_text().splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            name, ports = t[1], tuple(t[2:])
        elif t[0].lower() == ".ends":
            break
        elif t[0][0] in "XRC":
            n = 4 if t[0][0] == "X" else 2
            cards.append((t[0], tuple(t[1:1 + n]), " ".join(t[1 + n:])))
        else:
            raise ValueError(f"{path}: unexpected card {ln[:60]!r}")
    if ports is None:
        raise ValueError(f"{path}: no .subckt line")
    return name, ports, tuple(cards)


def _flat_extracted(cell: Cell, prefix: str, netmap: dict, extra: str = "") -> list[str]:
    """Body of the extracted subcircuit (written by flenbit.pex) with nets renamed.

    Net `N` -> netmap[N] or `<prefix>_<n>`; subnode `N__x` -> `<prefix>_<n>__<x>`; element
    `Xd`/`Rk`/`Ck` -> `X<prefix>_d` / `R<prefix>_k` / `C<prefix>_k`. The bare storage nets Q and
    QB are the extractor's device-side nodes (pull-down drain / access source diffusion), so
    `<prefix>_q` and a netmap entry for "Q" land on the cell's storage node.
    """
    path = Path(cell.extracted)
    name, ports, cards = _read_extracted(str(path), path.stat().st_mtime)
    if sorted(ports) != sorted(cell.ports):
        raise ValueError(f"{path}: extracted ports {list(ports)} differ from {cell.name}'s "
                         f"{list(cell.ports)}")

    def m(n):
        base, sep, sub = n.partition("__")
        if not sep:
            return netmap.get(base, f"{prefix}_{base.lower()}")
        return f"{prefix}_{base.lower()}__{sub.lower()}"
    out = []
    for card, nodes, rest in cards:
        k = card[0]
        line = f"{k}{prefix}_{card[1:]} {' '.join(m(n) for n in nodes)} {rest}"
        out.append(line + extra if k == "X" else line)
    return out
