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


SUPPLY_ALIASES = {"VSUBS": "VSS", "SUB": "VSS"}     # kpex's substrate node is the macro's VSS


def bench_netlist(pex_netlist, m, out) -> Path:
    """A netlist the macro benches can include in place of the schematic one: kpex's .subckt
    renamed `<top>_pex`, wrapped in a `.subckt <top>` with the schematic's pin order (ports
    matched by name, kpex's substrate node tied to VSS). Raises ValueError naming a macro pin
    the extracted netlist lacks."""
    text = Path(pex_netlist).read_text()
    lines = text.splitlines()
    head_i = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    # the .subckt line may continue on '+' lines
    j = head_i + 1
    while j < len(lines) and lines[j].startswith("+"):
        j += 1
    toks = " ".join([lines[head_i]] + [ln[1:] for ln in lines[head_i + 1:j]]).split()
    ports = toks[2:]
    inner = f"{m.top}_pex"
    body = [f".subckt {inner} {' '.join(ports)}"] + lines[j:]
    body = [(f".ends {inner}" if ln.lower().startswith(".ends") else ln) for ln in body]
    pins = {p.upper(): p for p in m.pins}
    conn, missing = [], set(m.pins)
    for k, pt in enumerate(ports):
        name = SUPPLY_ALIASES.get(pt.upper(), pt.upper())
        if name in pins:
            conn.append(pins[name])
            missing.discard(pins[name])
        else:
            conn.append(f"pex_nc{k}")          # an unnamed layout net kpex made a port
    if missing:
        raise ValueError(f"{pex_netlist}: macro pins missing in the extracted netlist: "
                         f"{sorted(missing)}")
    wrap = [f".subckt {m.top} {' '.join(m.pins)}", f"XPEX {' '.join(conn)} {inner}",
            f".ends {m.top}"]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* extracted macro (kpex) for the macro benches\n" + "\n".join(body + wrap)
                   + "\n")
    return out


def run_pattern_extracted(m, pex_netlist, **kw) -> dict:
    """flenbit.macro.bench.run_pattern on the extracted netlist (bench_netlist) instead of the
    schematic one. bench.run_pattern writes and includes its own netlist; until it takes a
    netlist argument, its write_netlist is replaced for the duration of the call."""
    from .. import bench as B
    wrapped = bench_netlist(pex_netlist, m, B.BUILD / f"{m.top}_pexwrap.spice")
    orig = B.write_netlist
    B.write_netlist = lambda m_: wrapped
    try:
        return B.run_pattern(m, tag=kw.pop("tag", "pattern_pex"), **kw)
    finally:
        B.write_netlist = orig
