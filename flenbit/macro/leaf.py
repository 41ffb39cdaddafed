"""Leaf cells of the macro periphery: one description per leaf (devices + pins) that the
netlist (SPICE/CDL) and the layout both read. Sizes in um; validated like the bitcell's.

A Leaf is a plain transistor list; `kind` tells the layout generator how to place it
('gate': static CMOS gate rows; 'column': pitch-matched to the bitcell width; 'row':
pitch-matched to the bitcell height)."""
from __future__ import annotations

from dataclasses import dataclass

from ..cell import Device, validate_size
from ..netlist import device_card

L = 0.13        # default gate length of the periphery (um)


@dataclass(frozen=True)
class Leaf:
    name: str
    pins: tuple          # port order of the .subckt (VDD, VSS included)
    devices: tuple       # flenbit.cell.Device
    kind: str = "gate"

    def __post_init__(self):
        if not self.name.isidentifier():
            raise ValueError(f"leaf name={self.name!r} is not an identifier")
        for d in self.devices:
            validate_size(f"{self.name}.{d.name}", d.w, d.l, d.ng)
            for n in d.pins:
                if not n.isidentifier():
                    raise ValueError(f"leaf {self.name}: device {d.name} net {n!r} is not an identifier")
        used = {n for d in self.devices for n in d.pins}
        dangling = [p for p in self.pins if p not in used]
        if dangling:
            raise ValueError(f"leaf {self.name}: pins {dangling} touch no device")


def nmos(name, d, g, s, w, l=L, ng=1):
    return Device(name, "n", d, g, s, "VSS", float(w), float(l), ng)


def pmos(name, d, g, s, w, l=L, ng=1):
    return Device(name, "p", d, g, s, "VDD", float(w), float(l), ng)


def spice(leaf: Leaf) -> str:
    lines = [f".subckt {leaf.name} {' '.join(leaf.pins)}"]
    lines += [device_card(d, d.name, d.pins) for d in leaf.devices]
    return "\n".join(lines + [f".ends {leaf.name}"]) + "\n"


def cdl(leaf: Leaf) -> str:
    lines = [f".SUBCKT {leaf.name} {' '.join(leaf.pins)}"]
    lines += [device_card(d, d.name, d.pins, prefix="M") for d in leaf.devices]
    return "\n".join(lines + [f".ENDS {leaf.name}"]) + "\n"


def inv(name="fb_inv", wn=0.3, wp=0.6) -> Leaf:
    return Leaf(name, ("A", "Y", "VDD", "VSS"),
                (nmos("MN", "Y", "A", "VSS", wn), pmos("MP", "Y", "A", "VDD", wp)))


def nand(n: int, name=None, wn=0.6, wp=0.45) -> Leaf:
    """n-input NAND; NMOS stack A0 (top, at Y) .. A<n-1> (at VSS)."""
    if n not in (2, 3, 4):
        raise ValueError(f"nand: n={n} must be 2, 3 or 4")
    ins = [f"A{i}" for i in range(n)]
    devs = []
    mid = ["Y"] + [f"n{i}" for i in range(1, n)] + ["VSS"]
    for i, a in enumerate(ins):
        devs.append(nmos(f"MN{i}", mid[i], a, mid[i + 1], wn))
    for i, a in enumerate(ins):
        devs.append(pmos(f"MP{i}", "Y", a, "VDD", wp))
    return Leaf(name or f"fb_nand{n}", (*ins, "Y", "VDD", "VSS"), tuple(devs))
