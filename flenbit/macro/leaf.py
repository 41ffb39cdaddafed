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


# ---------------------------------------------------------------------------------------------
# Periphery leaves of the register-file macro (issue 11). Topology here, sizes as defaults
# (um); every leaf is a plain transistor list the layout generator draws. Pins always end
# with the rails that the devices touch.
# ---------------------------------------------------------------------------------------------

def _inv(devs, tag, a, y, wn, wp):
    devs += [nmos(f"MN{tag}", y, a, "VSS", wn), pmos(f"MP{tag}", y, a, "VDD", wp)]


def _nand(devs, tag, ins, y, wn, wp):
    mid = [y] + [f"{tag.lower()}_n{i}" for i in range(1, len(ins))] + ["VSS"]
    for i, a in enumerate(ins):
        devs.append(nmos(f"MN{tag}_{i}", mid[i], a, mid[i + 1], wn))
    for i, a in enumerate(ins):
        devs.append(pmos(f"MP{tag}_{i}", y, a, "VDD", wp))


def predec(bits: int, en: bool, name=None, wn=0.6, wp=0.45, wn_o=0.6, wp_o=1.0) -> Leaf:
    """1- or 2-bit predecoder (kind 'gate'). Output P<k> is high when the address A<bits-1:0>
    equals k (and EN is high, when `en`). Per output: NAND of the true/complement inputs
    (plus EN) and an inverter. A 1-bit predecoder without enable is two inverters
    (P0 = !A0, P1 = A0)."""
    if bits not in (1, 2):
        raise ValueError(f"predec: bits={bits} must be 1 or 2")
    ins = [f"A{i}" for i in range(bits)]
    outs = [f"P{k}" for k in range(1 << bits)]
    devs = []
    for i, a in enumerate(ins):
        _inv(devs, f"I{i}", a, f"A{i}B", 0.3, 0.6)
    if bits == 1 and not en:
        # P0 = !A0 (one stage), P1 = A0 (two stages)
        devs = []
        _inv(devs, "O0", "A0", "P0", wn_o, wp_o)
        _inv(devs, "O1", "P0", "P1", wn_o, wp_o)
        return Leaf(name or "fb_predec1", (*ins, *outs, "VDD", "VSS"), tuple(devs))
    for k in range(1 << bits):
        g = [f"A{i}" if (k >> i) & 1 else f"A{i}B" for i in range(bits)] + (["EN"] if en else [])
        _nand(devs, f"G{k}", g, f"P{k}B", wn, wp)
        _inv(devs, f"O{k}", f"P{k}B", f"P{k}", wn_o, wp_o)
    pins = (*ins, *(["EN"] if en else []), *outs, "VDD", "VSS")
    return Leaf(name or f"fb_predec{bits}{'_en' if en else ''}", pins, tuple(devs))


def rowdrv(name="fb_rowdrv", wn=0.6, wp=0.45, wn_d=0.6, wp_d=1.2) -> Leaf:
    """Final row decode and wordline driver (kind 'row', one per row and port):
    WL = A & B (NAND2 + inverter)."""
    devs = []
    _nand(devs, "G", ["A", "B"], "WLB", wn, wp)
    _inv(devs, "D", "WLB", "WL", wn_d, wp_d)
    return Leaf(name, ("A", "B", "WL", "VDD", "VSS"), tuple(devs), kind="row")


def wdrv(name="fb_wdrv", wn=0.8, wp=0.6) -> Leaf:
    """Write driver and write-bitline conditioning (kind 'column', one per column and write
    port): WE high drives BL = D, BLB = !D; WE low holds both bitlines at VDD."""
    devs = []
    _inv(devs, "I", "D", "DB", 0.3, 0.6)
    _nand(devs, "B", ["WE", "DB"], "BL", wn, wp)
    _nand(devs, "BB", ["WE", "D"], "BLB", wn, wp)
    return Leaf(name, ("D", "WE", "BL", "BLB", "VDD", "VSS"), tuple(devs), kind="column")


def rwdrv(name="fb_rwdrv", wn=0.6, wp_pch=0.6) -> Leaf:
    """Column circuit of a read/write port (kind 'column', one per column and 2RW port):
    precharge of BL and BLB to VDD while PCHB is low, and a pull-down write driver: WE high
    pulls BL low for D = 0 and BLB low for D = 1 (the precharge is off while WE is high, so
    the bitlines float high otherwise and a read can discharge BL)."""
    devs = []
    _inv(devs, "I", "D", "DB", 0.3, 0.6)
    devs += [pmos("MPB", "BL", "PCHB", "VDD", wp_pch), pmos("MPBB", "BLB", "PCHB", "VDD", wp_pch),
             nmos("MNW0", "BL", "WE", "n_bl", wn), nmos("MND0", "n_bl", "DB", "VSS", wn),
             nmos("MNW1", "BLB", "WE", "n_blb", wn), nmos("MND1", "n_blb", "D", "VSS", wn)]
    return Leaf(name, ("D", "WE", "PCHB", "BL", "BLB", "VDD", "VSS"), tuple(devs), kind="column")


def rpch(name="fb_rpch", w=1.0) -> Leaf:
    """Read-bitline precharge (kind 'column'): PMOS from VDD to BL, gate PCHB (active low)."""
    return Leaf(name, ("BL", "PCHB", "VDD"), (pmos("MP", "BL", "PCHB", "VDD", w),), kind="column")


def sense(name=None, wn_s=0.3, wp_s=0.6, invert=False) -> Leaf:
    """Single-ended sense and output latch (kind 'column', one per column and read port).
    While SAE is high, a clocked inverter whose data devices are skewed to a high trip point
    (wide PMOS, narrow NMOS) writes L = !BL; Q = !L drives the output and, through a clocked
    keeper enabled while SAE is low, holds L. So Q follows the bitline during SAE and holds
    the last read otherwise (Q = 1 for a bitline that stayed precharged). SAEB is made
    locally (one inverter), so the global enable is one wire."""
    devs = []
    _inv(devs, "E", "SAE", "SAEB", 0.3, 0.6)
    devs += [pmos("MPT1", "t_p", "SAEB", "VDD", wp_s), pmos("MPT2", "L", "BL", "t_p", wp_s),
             nmos("MNT2", "L", "BL", "t_n", wn_s), nmos("MNT1", "t_n", "SAE", "VSS", wn_s)]
    lb = "LB" if invert else "Q"
    _inv(devs, "Q", "L", lb, 0.6, 1.2)
    devs += [pmos("MPK1", "k_p", "SAE", "VDD", 0.15), pmos("MPK2", "L", lb, "k_p", 0.15),
             nmos("MNK2", "L", lb, "k_n", 0.15), nmos("MNK1", "k_n", "SAEB", "VSS", 0.15)]
    if invert:      # a bitline that discharges on a stored 1 (10T stack 1): Q = L = !BL
        _inv(devs, "O", "LB", "Q", 0.6, 1.2)
    return Leaf(name or ("fb_sense_inv" if invert else "fb_sense"), ("BL", "SAE", "Q", "VDD", "VSS"),
                tuple(devs), kind="column")


def rdet(name="fb_rdet", wn=1.0, wp=0.5) -> Leaf:
    """Replica-bitline detector (kind 'column', at the foot of the replica column): an
    inverter skewed to a low trip point, DONE = !RBL. It fires after the data columns' sense
    inverters (high trip) have already switched on a bitline discharging at the same rate."""
    devs = []
    _inv(devs, "", "BL", "DONE", wn, wp)
    return Leaf(name, ("BL", "DONE", "VDD", "VSS"), tuple(devs), kind="column")


def wlload(cell, wl: str, n: int, name=None) -> Leaf:
    """Replica-wordline load (kind 'row', beside the replica row driver): the gates that `n`
    bitcells hang on wordline `wl` (same W/L as the cell's devices gated by it), drain and
    source on VSS, so the replica wordline rises like a full row's."""
    gated = [d for d in cell.devices if d.g == wl]
    if not gated:
        raise ValueError(f"{cell.name}: no device is gated by {wl}")
    devs = tuple(nmos(f"M{d.name}_{k}", "VSS", "WL", "VSS", d.w, d.l, d.ng)
                 for k in range(n) for d in gated)
    return Leaf(name or f"fb_wlload_{wl.lower()}_{n}", ("WL", "VSS"), devs, kind="row")
