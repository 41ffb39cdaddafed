"""Assembly of the register-file macro: one structured description (`build`) of every instance
and net, from which the SPICE (simulation) and CDL (LVS) netlists are written, and which the
layout generator reads for placement (instances grouped by array / row / column / control).

Architecture (per port, everything happens in the CLK-high phase):
- input registers: kit latches `sg13g2_dllrq_1`, transparent while CLK is low, so they hold
  the value present at the rising edge during the whole high phase (RESET_B tied to VDD);
  address, enable and data are decoded and settled before CLK rises;
- write port: WWLEN = CLK & WEN_l gates the predecoder; WE (write-driver enable, a separate
  buffered copy) drives WBL = D, WBLB = !D; WE low holds both write bitlines at VDD;
- read port: RWLEN = CLK & REN_l & !DONE gates the predecoder and a replica wordline. The
  replica column (rows real bitcells, one wordline driven, all storing the discharging value
  through the write port tied on) discharges its bitline on every read; its detector
  (fb_rdet, low trip point) raises DONE, which ends RWLEN (wordline pulse) and fires
  SAE = CLK & REN_l & DONE into the column latches. PCHB = CLK | SAE: the read bitlines are
  precharged while CLK is low and only after SAE has closed the latches;
- with CLK low every wordline enable is low whatever the registers hold, which is the
  power-on and retention guarantee (no reset needed);
- read/write ports (8t_2rw, ports A and B): per port ADDR, EN, WE, D, Q; one operation per
  port and cycle, the same CLK-high-phase scheme (see `_rw_port`).
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from math import log2
from pathlib import Path

from ..cell import Cell, make_cell
from ..netlist import cdl_subckt, device_card, spice_subckt
from . import leaf as L

STD = "sg13g2_stdcell"
# kit standard cells used by reference: pin order of their .subckt lines
STDCELLS = {
    "sg13g2_dllrq_1": ("Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"),
    "sg13g2_buf_2": ("X", "A", "VDD", "VSS"),
    "sg13g2_buf_4": ("X", "A", "VDD", "VSS"),
    "sg13g2_buf_8": ("X", "A", "VDD", "VSS"),
    "sg13g2_inv_1": ("Y", "A", "VDD", "VSS"),
    "sg13g2_inv_4": ("Y", "A", "VDD", "VSS"),
    "sg13g2_inv_8": ("Y", "A", "VDD", "VSS"),
    "sg13g2_and2_2": ("X", "A", "B", "VDD", "VSS"),
    "sg13g2_and3_2": ("X", "A", "B", "C", "VDD", "VSS"),
    "sg13g2_or2_2": ("X", "A", "B", "VDD", "VSS"),
    "sg13g2_nand2_2": ("Y", "A", "B", "VDD", "VSS"),
    "sg13g2_nor2_2": ("Y", "A", "B", "VDD", "VSS"),
    "sg13g2_dlygate4sd1_1": ("X", "A", "VDD", "VSS"),
}


def stdcell_path(view: str) -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    ext = {"spice": "spice", "cdl": "cdl"}[view]
    return Path(root) / "ihp-sg13g2" / "libs.ref" / STD / ext / f"{STD}.{ext}"


@dataclass(frozen=True)
class Inst:
    """One instance. `group` says where the layout puts it:
    'array' (row, col), 'replica' (port, row: replica column of a read port),
    'row' (port, row: pitch-matched to the cell height), 'column' (port, col: pitch-matched
    to the cell width), 'replica_col' (port: column leaves at the foot of the replica column),
    'predec' (port), 'ctrl' (port or None), 'inreg' (port or None)."""
    name: str
    cell: str                 # subcircuit name (Leaf, bitcell or kit standard cell)
    conns: tuple              # ((pin, net), ...) in the subcircuit's port order
    group: str
    port: str | None = None
    row: int | None = None
    col: int | None = None

    @property
    def nets(self):
        return dict(self.conns)


@dataclass
class MPort:
    """A macro port: kind 'w', 'r' or 'rw', bound to cell.access[index]."""
    tag: str                  # 'W', 'R', 'R0', 'R1', 'A', 'B'
    kind: str
    index: int

    @property
    def writes(self) -> bool:
        return self.kind in ("w", "rw")

    @property
    def reads(self) -> bool:
        return self.kind in ("r", "rw")

    def pin(self, what: str, i=None) -> str:
        return f"{self.tag}{what}" + ("" if i is None else str(i))


@dataclass
class Macro:
    variant: str
    rows: int
    cols: int
    cell: Cell
    top: str
    pins: list
    ports: list
    leaves: dict = field(default_factory=dict)          # name -> Leaf
    insts: list = field(default_factory=list)
    faults: tuple = ()

    @property
    def abits(self):
        return int(log2(self.rows))

    def by_group(self, group):
        return [i for i in self.insts if i.group == group]

    def stdcells(self):
        return sorted({i.cell for i in self.insts if i.cell in STDCELLS})


FAULTS = ("sae_from_clock", "weak_wl_driver", "no_precharge", "wen_not_clocked")


def _ports(cell: Cell) -> list[MPort]:
    ps = []
    nr = sum(1 for p in cell.access if p.kind == "r")
    k = 0
    for i, p in enumerate(cell.access):
        if p.kind == "w":
            ps.append(MPort("W", "w", i))
        elif p.kind == "r":
            ps.append(MPort("R" if nr == 1 else f"R{k}", "r", i))
            k += 1
        else:                                    # 2RW: ports A, B
            ps.append(MPort("AB"[sum(1 for q in ps if q.kind == "rw")], "rw", i))
    return ps


def data_pin(m: Macro, p: MPort, c: int, out: bool | None = None) -> str:
    """Data pins: D<c> of the write port, Q<c> of a single read port, Q<k>_<c> of read port Rk;
    a read/write port P has both, D<P>_<c> (out=False) and Q<P>_<c> (out=True)."""
    if p.kind == "rw":
        if out is None:
            raise ValueError(f"port {p.tag} is read/write: say out=True (Q) or out=False (D)")
        return f"{'Q' if out else 'D'}{p.tag}_{c}"
    if p.kind == "w":
        return f"D{c}"
    return f"Q{c}" if p.tag == "R" else f"Q{p.tag[1:]}_{c}"


def q_pin(m: Macro, p: MPort, c: int) -> str:
    return data_pin(m, p, c, out=True if p.kind == "rw" else None)


def d_pin(m: Macro, p: MPort, c: int) -> str:
    return data_pin(m, p, c, out=False if p.kind == "rw" else None)


def discharging_q(cell: Cell, p) -> int:
    """Stored Q that pulls this read bitline low (stack gate on QB: Q = 0)."""
    from ..benches import discharging_q as dq
    return dq(cell, p)


def replica_row(rows: int) -> int:
    """The replica column's accessed row: the one farthest from the column periphery (row 0
    sits next to the sense amplifiers), so the replica bitline sees the longest bitline RC
    of any row and DONE never fires before the slowest row has developed its swing."""
    return rows - 1


def _groups(abits: int):
    n0 = (abits + 1) // 2
    return n0, abits - n0


def build(variant: str = "8t_1w1r", rows: int = 16, cols: int = 16, cell: Cell | None = None,
          faults: tuple = (), fault_row: int = 1, fault_col: int = 1,
          fault_delay: int = 0, wl_load_cols: int | None = None) -> Macro:
    """Structured description of the macro. `faults` (planted, for the checks):
    'sae_from_clock' - DONE (which fires SAE and ends the wordline pulse) taken from the clock
    through `fault_delay` kit delay cells and an inverter instead of the replica bitline
    (default 0: straight from the clock edge); 'weak_wl_driver' - read wordline driver of `fault_row` at minimum width;
    'no_precharge' - read precharge device of column `fault_col` removed;
    'wen_not_clocked' - the write port's wordline enable and write-driver enable are taken from
    the latched WEN alone (the AND gates take WEN_l on both inputs, CLK on neither), so with CLK stopped low
    the write port follows its inputs through the transparent latches.

    `wl_load_cols` (test fixture, not a product): every read wordline of the array carries
    the gate load of `wl_load_cols` cells (the row's own `cols` plus an `fb_wlload` leaf for
    the rest, group 'load'), and the replica wordline that of `wl_load_cols - 1`; so a 4-row
    macro shows the wordline RC of a `wl_load_cols`-column product at a fraction of its cost
    (used by the CI's replica-tracking check of a weak wordline driver)."""
    for r in (rows, cols):
        if r not in (4, 8, 16):
            raise ValueError(f"rows/cols={r}: must be a power of two from 4 to 16")
    bad = set(faults) - set(FAULTS)
    if bad:
        raise ValueError(f"unknown fault(s) {sorted(bad)}; choose from {FAULTS}")
    cell = cell or make_cell(variant)
    ports = _ports(cell)
    if wl_load_cols is not None and wl_load_cols <= cols:
        raise ValueError(f"wl_load_cols={wl_load_cols}: must exceed cols={cols}")
    top = f"fb_rf_{variant}_{rows}x{cols}" + (f"_wl{wl_load_cols}" if wl_load_cols else "")
    m = Macro(variant, rows, cols, cell, top, [], ports, faults=tuple(faults))
    ab = m.abits
    n0, n1 = _groups(ab)

    lv = {
        "pre0": L.predec(n0, True),
        "pre1": L.predec(n1, False),
        "rowdrv": L.rowdrv(),
        "wdrv": L.wdrv(),
        "rpch": L.rpch(),
        "sense": L.sense(),
        "sense_inv": L.sense(invert=True),
        "rdet": L.rdet(),
    }
    nload = (wl_load_cols or cols) - 1
    for p in ports:
        if p.reads:
            wl = cell.access[p.index].wl
            lv["wlload_" + p.tag] = L.wlload(cell, wl, nload, f"fb_wlload_{wl.lower()}_{nload}")
            if wl_load_cols:
                n = wl_load_cols - cols
                lv["rowload_" + p.tag] = L.wlload(cell, wl, n, f"fb_wlload_{wl.lower()}_{n}")
    if "weak_wl_driver" in faults:
        lv["rowdrv_weak"] = L.rowdrv("fb_rowdrv_weak", wn=0.15, wp=0.15, wn_d=0.15, wp_d=0.15)
    if any(p.kind == "rw" for p in ports):
        lv["rwdrv"] = L.rwdrv()
    used_inv = any(discharging_q(cell, cell.access[p.index]) for p in ports if p.reads)
    if not used_inv:
        del lv["sense_inv"]
    for lf in lv.values():
        m.leaves[lf.name] = lf

    pins = ["CLK"]
    for p in ports:
        pins += [p.pin("ADDR", i) for i in range(ab)] + [p.pin("EN")]
        if p.kind == "rw":
            pins += [p.pin("WE")]
            pins += [d_pin(m, p, c) for c in range(cols)] + [q_pin(m, p, c) for c in range(cols)]
        else:
            pins += [data_pin(m, p, c) for c in range(cols)]
    pins += ["VDD", "VSS"]
    m.pins = pins
    ins = m.insts

    def add(name, cellname, nets, group, port=None, row=None, col=None):
        if cellname in STDCELLS:
            order = STDCELLS[cellname]
        elif cellname in m.leaves:
            order = m.leaves[cellname].pins
        elif cellname == cell.name:
            order = cell.ports
        else:
            raise KeyError(cellname)
        nets = {**{"VDD": "VDD", "VSS": "VSS"}, **nets}
        missing = [pn for pn in order if pn not in nets]
        if missing:
            raise ValueError(f"{name} ({cellname}): pins {missing} unconnected")
        ins.append(Inst(name, cellname, tuple((pn, nets[pn]) for pn in order), group, port, row, col))

    # clock tree: CLKC (control), CLKL (latch gates, one buffer later: latches close after
    # the control sees the edge and reopen after the write/read enables have fallen)
    add("XCKB0", "sg13g2_buf_2", {"A": "CLK", "X": "clkc"}, "ctrl")
    add("XCKB1", "sg13g2_buf_8", {"A": "clkc", "X": "clkl"}, "ctrl")

    # bitcell array: nets per cell port
    def cell_nets(r, c):
        nets = {"VDD": "VDD", "VSS": "VSS"}
        for p in ports:
            a = cell.access[p.index]
            t = p.tag.lower()
            nets[a.wl] = f"{t}wl_{r}"
            nets[a.bl] = f"{t}bl_{c}"
            if a.blb:
                nets[a.blb] = f"{t}blb_{c}"
        return nets
    for r in range(rows):
        for c in range(cols):
            add(f"XC{r}_{c}", cell.name, cell_nets(r, c), "array", row=r, col=c)

    wport = next((p for p in ports if p.kind == "w"), None)
    for p in ports:
        t = p.tag.lower()
        a = cell.access[p.index]
        # input registers
        for i in range(ab):
            add(f"XREG_{p.tag}A{i}", "sg13g2_dllrq_1",
                {"D": p.pin("ADDR", i), "GATE_N": "clkl", "RESET_B": "VDD", "Q": f"{t}a_{i}"},
                "inreg", p.tag)
        add(f"XREG_{p.tag}EN", "sg13g2_dllrq_1",
            {"D": p.pin("EN"), "GATE_N": "clkl", "RESET_B": "VDD", "Q": f"{t}en_l"}, "inreg", p.tag)
        # predecoders: group 0 carries the wordline enable, group 1 is static
        en = f"{t}wlen"
        pre0 = {f"A{i}": f"{t}a_{i}" for i in range(n0)}
        pre0.update({"EN": en, **{f"P{k}": f"{t}p0_{k}" for k in range(1 << n0)}})
        add(f"XPRE0_{p.tag}", lv["pre0"].name, pre0, "predec", p.tag)
        pre1 = {f"A{i}": f"{t}a_{n0 + i}" for i in range(n1)}
        pre1.update({f"P{k}": f"{t}p1_{k}" for k in range(1 << n1)})
        add(f"XPRE1_{p.tag}", lv["pre1"].name, pre1, "predec", p.tag)
        # row decode + wordline drivers
        for r in range(rows):
            weak = ("weak_wl_driver" in faults and p.reads and r == fault_row)
            add(f"XRD_{p.tag}{r}", (lv["rowdrv_weak"] if weak else lv["rowdrv"]).name,
                {"A": f"{t}p0_{r & ((1 << n0) - 1)}", "B": f"{t}p1_{r >> n0}", "WL": f"{t}wl_{r}"},
                "row", p.tag, row=r)
            if wl_load_cols and p.reads:
                add(f"XWLL_{p.tag}{r}", lv["rowload_" + p.tag].name, {"WL": f"{t}wl_{r}"},
                    "load", p.tag, row=r)
        if p.kind == "rw":
            _rw_port(m, p, add, lv, en, n0)
            continue
        if p.kind == "w":
            ck = f"{t}en_l" if "wen_not_clocked" in faults else "CLK"
            add(f"XWEN_{p.tag}", "sg13g2_and2_2", {"A": ck, "B": f"{t}en_l", "X": en},
                "ctrl", p.tag)
            add(f"XWE0_{p.tag}", "sg13g2_and2_2", {"A": ck, "B": f"{t}en_l", "X": f"{t}we_i"},
                "ctrl", p.tag)
            add(f"XWE1_{p.tag}", "sg13g2_buf_8", {"A": f"{t}we_i", "X": f"{t}we"}, "ctrl", p.tag)
            for c in range(cols):
                add(f"XDREG_{p.tag}{c}", "sg13g2_dllrq_1",
                    {"D": data_pin(m, p, c), "GATE_N": "clkl", "RESET_B": "VDD", "Q": f"{t}d_{c}"},
                    "inreg", p.tag, col=c)
                add(f"XWD_{p.tag}{c}", lv["wdrv"].name,
                    {"D": f"{t}d_{c}", "WE": f"{t}we", "BL": f"{t}bl_{c}", "BLB": f"{t}blb_{c}"},
                    "column", p.tag, col=c)
            continue
        # read port: precharge + sense/latch per column
        for c in range(cols):
            if not ("no_precharge" in faults and c == fault_col):
                add(f"XPC_{p.tag}{c}", lv["rpch"].name, {"BL": f"{t}bl_{c}", "PCHB": f"{t}pchb"},
                    "column", p.tag, col=c)
            add(f"XSA_{p.tag}{c}", lv["sense_inv" if discharging_q(cell, a) else "sense"].name,
                {"BL": f"{t}bl_{c}", "SAE": f"{t}sae", "Q": data_pin(m, p, c)},
                "column", p.tag, col=c)
        # replica column: rows real cells storing the value that discharges this port's
        # bitline, forced through the write port (its wordline tied on, its bitlines tied to
        # the value); the cell of the far row (replica_row) is accessed by the replica
        # wordline, the others' read wordlines are tied off, so the replica bitline carries
        # the data columns' load and the worst row's bitline RC.
        dq = discharging_q(cell, a)
        wa = cell.access[wport.index]
        rr = replica_row(rows)
        for r in range(rows):
            nets = {"VDD": "VDD", "VSS": "VSS", wa.wl: "VDD",
                    wa.bl: "VDD" if dq else "VSS", wa.blb: "VSS" if dq else "VDD"}
            for q in ports:
                if q.kind == "r":
                    qa = cell.access[q.index]
                    mine = q is p
                    nets[qa.wl] = f"{t}rwlr" if (mine and r == rr) else "VSS"
                    nets[qa.bl] = f"{t}rblr" if mine else "VDD"     # other read stacks idle
            add(f"XR{p.tag}_{r}", cell.name, nets, "replica", p.tag, row=r)
        # replica wordline path: a copy of the predecoder stage (address tied to 0) and of
        # the row driver, so the replica wordline rises with the same gate delays
        rp = {f"A{i}": "VSS" for i in range(n0)}
        rp.update({"EN": en, "P0": f"{t}rp0", **{f"P{k}": f"{t}rpx_{k}" for k in range(1, 1 << n0)}})
        add(f"XRPRE_{p.tag}", lv["pre0"].name, rp, "replica_col", p.tag)
        add(f"XRRD_{p.tag}", lv["rowdrv"].name, {"A": f"{t}rp0", "B": "VDD", "WL": f"{t}rwlr"},
            "replica_col", p.tag)
        add(f"XRWLL_{p.tag}", lv["wlload_" + p.tag].name, {"WL": f"{t}rwlr"}, "replica_col", p.tag)
        add(f"XRPC_{p.tag}", lv["rpch"].name, {"BL": f"{t}rblr", "PCHB": f"{t}pchb"},
            "replica_col", p.tag)
        if "sae_from_clock" in faults:
            # planted: the detector watches a delayed clock (a fixed chain of kit delay
            # cells, sized to the replica's delay at tt) instead of the replica bitline
            prev = "CLK"
            for k in range(fault_delay):
                add(f"XDLY{k}_{p.tag}", "sg13g2_dlygate4sd1_1", {"A": prev, "X": f"{t}dly_{k}"},
                    "ctrl", p.tag)
                prev = f"{t}dly_{k}"
            add(f"XDCK_{p.tag}", "sg13g2_inv_1", {"A": prev, "Y": f"{t}ckb_d"}, "ctrl", p.tag)
            add(f"XDET_{p.tag}", lv["rdet"].name, {"BL": f"{t}ckb_d", "DONE": f"{t}done"},
                "replica_col", p.tag)
            # the replica bitline keeps its detector load (output unused)
            add(f"XDETR_{p.tag}", lv["rdet"].name, {"BL": f"{t}rblr", "DONE": f"{t}done_x"},
                "replica_col", p.tag)
        else:
            add(f"XDET_{p.tag}", lv["rdet"].name, {"BL": f"{t}rblr", "DONE": f"{t}done"},
                "replica_col", p.tag)
        # read control
        # RWLEN = CLK & REN_l & !DONE as NOR2(!(CLK & REN_l), DONE): one gate from DONE to
        # the predecoder enable, so the replica ends the wordline pulse promptly
        add(f"XRACTN_{p.tag}", "sg13g2_nand2_2", {"A": "CLK", "B": f"{t}en_l", "Y": f"{t}ract_n"},
            "ctrl", p.tag)
        add(f"XRWLEN_{p.tag}", "sg13g2_nor2_2", {"A": f"{t}ract_n", "B": f"{t}done", "Y": en},
            "ctrl", p.tag)
        add(f"XRACT_{p.tag}", "sg13g2_and2_2", {"A": "CLK", "B": f"{t}en_l", "X": f"{t}ract"},
            "ctrl", p.tag)
        add(f"XSAE0_{p.tag}", "sg13g2_nand2_2", {"A": f"{t}done", "B": f"{t}ract", "Y": f"{t}sae_n"},
            "ctrl", p.tag)
        add(f"XSAE1_{p.tag}", "sg13g2_inv_8", {"A": f"{t}sae_n", "Y": f"{t}sae"}, "ctrl", p.tag)
        add(f"XPCH0_{p.tag}", "sg13g2_or2_2", {"A": "CLK", "B": f"{t}sae", "X": f"{t}pch_i"},
            "ctrl", p.tag)
        add(f"XPCH1_{p.tag}", "sg13g2_buf_8", {"A": f"{t}pch_i", "X": f"{t}pchb"}, "ctrl", p.tag)
    check_nets(m)
    return m


def _rw_port(m: Macro, p: MPort, add, lv, en: str, n0: int) -> None:
    """Periphery of one read/write port P of the 2RW macro (after its input address/EN
    latches, predecoders and row drivers, which are the same as any port's).

    Per cycle the port does one operation: EN & WE writes D<P> into row ADDR, EN & !WE reads
    it onto Q<P>. Control (kit gates): wr = EN_l & WE_l, rd = EN_l & !WE_l;
    WLEN = (CLK & wr) | (CLK & rd & !DONE): a write holds the wordline for the whole high phase,
    a read ends it with the replica; WDRV (write-driver enable, net `<p>wdrv` - not `<p>we`,
    which SPICE would join to the pin <P>WE) = CLK & wr; SAE = CLK & rd & DONE;
    PCHB = CLK | SAE (both bitlines precharged while CLK is low, released for the high phase).
    Column (our leaves): `fb_rwdrv` (BL/BLB precharge + pull-down write driver), `fb_sense` on
    BL (single-ended; BL discharges when Q = 0, as the 8T's read bitline).
    Replica column: rows real cells on the replica bitline of P; the cell of the far row
    (replica_row) is read by
    the replica wordline and holds Q = 0 through the OTHER port's access pair (its wordline
    = !replica wordline, bitlines tied to 0/1), so it is forced between reads and reads like
    any cell (nothing extra on Q) while the replica wordline is high."""
    cell, cols, rows = m.cell, m.cols, m.rows
    t = p.tag.lower()
    a = cell.access[p.index]
    o = next(q for q in m.ports if q.kind == "rw" and q is not p)
    oa = cell.access[o.index]
    add(f"XREG_{p.tag}WE", "sg13g2_dllrq_1",
        {"D": p.pin("WE"), "GATE_N": "clkl", "RESET_B": "VDD", "Q": f"{t}we_l"}, "inreg", p.tag)
    for c in range(cols):
        add(f"XDREG_{p.tag}{c}", "sg13g2_dllrq_1",
            {"D": d_pin(m, p, c), "GATE_N": "clkl", "RESET_B": "VDD", "Q": f"{t}d_{c}"},
            "inreg", p.tag, col=c)
    add(f"XWR_{p.tag}", "sg13g2_and2_2", {"A": f"{t}en_l", "B": f"{t}we_l", "X": f"{t}wr"},
        "ctrl", p.tag)
    add(f"XWEB_{p.tag}", "sg13g2_inv_1", {"A": f"{t}we_l", "Y": f"{t}we_lb"}, "ctrl", p.tag)
    add(f"XRDOP_{p.tag}", "sg13g2_and2_2", {"A": f"{t}en_l", "B": f"{t}we_lb", "X": f"{t}rd"},
        "ctrl", p.tag)
    # planted 'wen_not_clocked': the write wordline / write-driver enables take the latched
    # write request on both inputs instead of CLK (retention with busy inputs catches it)
    ck = f"{t}wr" if "wen_not_clocked" in m.faults else "CLK"
    add(f"XWWL_{p.tag}", "sg13g2_and2_2", {"A": ck, "B": f"{t}wr", "X": f"{t}wwlen"},
        "ctrl", p.tag)
    add(f"XRACTN_{p.tag}", "sg13g2_nand2_2", {"A": "CLK", "B": f"{t}rd", "Y": f"{t}ract_n"},
        "ctrl", p.tag)
    add(f"XRWLEN_{p.tag}", "sg13g2_nor2_2", {"A": f"{t}ract_n", "B": f"{t}done", "Y": f"{t}rwlen"},
        "ctrl", p.tag)
    add(f"XWLEN_{p.tag}", "sg13g2_or2_2", {"A": f"{t}wwlen", "B": f"{t}rwlen", "X": en},
        "ctrl", p.tag)
    add(f"XWE0_{p.tag}", "sg13g2_and2_2", {"A": ck, "B": f"{t}wr", "X": f"{t}wdrv_i"},
        "ctrl", p.tag)
    add(f"XWE1_{p.tag}", "sg13g2_buf_8", {"A": f"{t}wdrv_i", "X": f"{t}wdrv"}, "ctrl", p.tag)
    add(f"XRACT_{p.tag}", "sg13g2_and2_2", {"A": "CLK", "B": f"{t}rd", "X": f"{t}ract"},
        "ctrl", p.tag)
    add(f"XSAE0_{p.tag}", "sg13g2_nand2_2", {"A": f"{t}done", "B": f"{t}ract", "Y": f"{t}sae_n"},
        "ctrl", p.tag)
    add(f"XSAE1_{p.tag}", "sg13g2_inv_8", {"A": f"{t}sae_n", "Y": f"{t}sae"}, "ctrl", p.tag)
    add(f"XPCH0_{p.tag}", "sg13g2_or2_2", {"A": "CLK", "B": f"{t}sae", "X": f"{t}pch_i"},
        "ctrl", p.tag)
    add(f"XPCH1_{p.tag}", "sg13g2_buf_8", {"A": f"{t}pch_i", "X": f"{t}pchb"}, "ctrl", p.tag)
    for c in range(cols):
        add(f"XWD_{p.tag}{c}", lv["rwdrv"].name,
            {"D": f"{t}d_{c}", "WE": f"{t}wdrv", "PCHB": f"{t}pchb", "BL": f"{t}bl_{c}",
             "BLB": f"{t}blb_{c}"}, "column", p.tag, col=c)
        add(f"XSA_{p.tag}{c}", lv["sense"].name,
            {"BL": f"{t}bl_{c}", "SAE": f"{t}sae", "Q": q_pin(m, p, c)}, "column", p.tag, col=c)
    # replica column of P
    rr = replica_row(m.rows)
    for r in range(rows):
        nets = {"VDD": "VDD", "VSS": "VSS",
                a.wl: f"{t}rwlr" if r == rr else "VSS", a.bl: f"{t}rblr", a.blb: "VDD",
                oa.wl: f"{t}rfrc" if r == rr else "VSS", oa.bl: "VSS", oa.blb: "VDD"}
        add(f"XR{p.tag}_{r}", cell.name, nets, "replica", p.tag, row=r)
    add(f"XRFRC_{p.tag}", "sg13g2_inv_1", {"A": f"{t}rwlr", "Y": f"{t}rfrc"}, "ctrl", p.tag)
    rp = {f"A{i}": "VSS" for i in range(n0)}
    rp.update({"EN": en, "P0": f"{t}rp0", **{f"P{k}": f"{t}rpx_{k}" for k in range(1, 1 << n0)}})
    add(f"XRPRE_{p.tag}", lv["pre0"].name, rp, "replica_col", p.tag)
    add(f"XRRD_{p.tag}", lv["rowdrv"].name, {"A": f"{t}rp0", "B": "VDD", "WL": f"{t}rwlr"},
        "replica_col", p.tag)
    add(f"XRWLL_{p.tag}", lv["wlload_" + p.tag].name, {"WL": f"{t}rwlr"}, "replica_col", p.tag)
    add(f"XRPC_{p.tag}", lv["rpch"].name, {"BL": f"{t}rblr", "PCHB": f"{t}pchb"},
        "replica_col", p.tag)
    add(f"XDET_{p.tag}", lv["rdet"].name, {"BL": f"{t}rblr", "DONE": f"{t}done"},
        "replica_col", p.tag)


def check_nets(m: Macro) -> None:
    """SPICE and CDL ignore case: an internal net spelled like a pin in another case would be
    joined to that pin. Raise ValueError naming any."""
    pins = {p.upper(): p for p in m.pins}
    bad = sorted({n for i in m.insts for _, n in i.conns if n.upper() in pins and n not in m.pins})
    if bad:
        raise ValueError(f"{m.top}: internal net(s) {bad} equal pin(s) "
                         f"{[pins[n.upper()] for n in bad]} but for case")


def _inst_card(i: Inst) -> str:
    return f"{i.name} {' '.join(n for _, n in i.conns)} {i.cell}"


def netlists(m: Macro) -> tuple[str, str]:
    """(spice, cdl): leaf and bitcell subcircuits, then the top; kit cells by .include."""
    head = f"* {m.top}: Flenbit {m.variant} register file {m.rows}x{m.cols} (generated)\n"
    sp = [head, f'.include "{stdcell_path("spice")}"\n', spice_subckt(m.cell)]
    cd = [head, f'.INCLUDE "{stdcell_path("cdl")}"\n', cdl_subckt(m.cell)]
    for lf in m.leaves.values():
        sp.append(L.spice(lf))
        cd.append(L.cdl(lf))
    body = [_inst_card(i) for i in m.insts]
    sp.append("\n".join([f".subckt {m.top} {' '.join(m.pins)}", *body, f".ends {m.top}"]) + "\n")
    cd.append("\n".join([f".SUBCKT {m.top} {' '.join(m.pins)}", *body, f".ENDS {m.top}"]) + "\n")
    return "".join(sp), "".join(cd)


def macro_netlist(variant: str = "8t_1w1r", rows: int = 16, cols: int = 16, **kw):
    """(spice_text, cdl_text, top_name, pin_list) of the macro."""
    m = build(variant, rows, cols, **kw)
    sp, cd = netlists(m)
    return sp, cd, m.top, list(m.pins)


def device_count(m: Macro) -> dict:
    n = {"bitcell": 0, "leaf": 0, "stdcell_instances": 0}
    for i in m.insts:
        if i.cell == m.cell.name:
            n["bitcell"] += len(m.cell.devices)
        elif i.cell in m.leaves:
            n["leaf"] += len(m.leaves[i.cell].devices)
        else:
            n["stdcell_instances"] += 1
    return n
