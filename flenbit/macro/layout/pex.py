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


# Metal1.text (8/25) and Metal2.text (10/25): where the probe labels of flat_copy go
LABEL_LAYERS = {"cont": (8, 25), "via1": (10, 25)}
PROBE_EXCLUDE = {"VDD", "VSS"}


def probe_points(lvsdb, top) -> dict:
    """{schematic net name: (layer, datatype, x_dbu, y_dbu)} for every net of the top circuit
    that the kit LVS (`lvsdb`, flenbit.verify.run_lvs of the hierarchical layout) paired with a
    schematic net, except the supplies: a point on a contact (Metal1 label) or else a Via1
    (Metal2 label) of that net, in the top cell's coordinates. flat_copy writes them as text
    labels, so the flat extraction names these nets (e.g. RBL_0, RSAE, RWL_3) and the benches
    can probe them. Raises ValueError when the LVS did not pair `top`."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    ly = lvs.internal_layout()
    regs = {}
    for name in lvs.layer_names():
        li = lvs.layer_index(name)
        info = ly.get_info(li) if li is not None else None
        if info is not None and (info.layer, info.datatype) in ((6, 0), (19, 0)):
            regs["cont" if info.layer == 6 else "via1"] = lvs.layer_by_index(li)
    if "cont" not in regs:
        raise ValueError(f"{lvsdb}: no contact layer (6/0) in the LVS database")
    xref = lvs.xref()
    out = {}
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if a is None or b is None or a.name.upper() != top.upper():
            continue
        circ = lvs.netlist().circuit_by_name(a.name)
        for np_ in xref.each_net_pair(cp):
            if np_.first() is None or np_.second() is None:
                continue
            sname = np_.second().name
            if not sname or sname.upper() in PROBE_EXCLUDE or "." in sname:
                continue
            net = circ.net_by_cluster_id(np_.first().cluster_id)
            for kind in ("cont", "via1"):
                if kind not in regs:
                    continue
                sh = lvs.shapes_of_net(net, regs[kind], True)
                if not sh.is_empty():
                    c = next(iter(sh.each())).bbox().center()
                    out[sname.upper()] = (*LABEL_LAYERS[kind], c.x, c.y)
                    break
        return out
    raise ValueError(f"{lvsdb}: the LVS has no circuit pair for {top}")


def flat_copy(gds, top, out, labels=None) -> Path:
    """`top` of `gds` flattened, without the labels of its subcells, written to `out`.
    `labels`: {text: (layer, datatype, x, y)} (probe_points) added as top-level text labels."""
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
    for text, (layer, dt, x, y) in sorted((labels or {}).items()):
        t.shapes(ly.layer(layer, dt)).insert(kdb.Text(text, kdb.Trans(x, y)))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(t.cell_index())
    ly.write(str(out), opt)
    return out


HALO_UM = None         # kpex's own sidewall halo (8 um for sg13g2) unless given
THREADS = 3


def kpex_cmd(gds, cdl, top, kdir, halo=None, threads=THREADS, reduce=None, tau=None,
             scale=True) -> list:
    """kpex 2.5D RC command line (the options are recorded in info.json)."""
    from ... import pex as P
    cmd = [P._kpex(), "extract", "--pdk", "ihp-sg13g2", "--gds", str(Path(gds).resolve()),
           "--schematic", str(Path(cdl).resolve()), "--cell", top, "--2.5D", "--mode", "RC",
           "--threads", str(threads), "--report-caps", "False",
           "--out-dir", str(Path(kdir).resolve())]
    if halo is not None:
        cmd += ["--halo", f"{halo:g}", "--scale", str(bool(scale))]
    if reduce:
        cmd += ["--reduce", reduce]
        if tau:
            cmd += ["--reduce-tau", tau]
    return cmd


def _count_cards(path) -> dict:
    n = {"X": 0, "R": 0, "C": 0}
    with open(path) as f:
        for ln in f:
            k = ln[:1].upper()
            if k in n:
                n[k] += 1
    return {"devices": n["X"], "resistors": n["R"], "capacitors": n["C"]}


def extract_macro(gds, cdl, top, out_dir, halo=HALO_UM, threads=THREADS, labels=True,
                  lvsdb=None, reduce=None, tau=None, scale=True) -> tuple[Path, dict]:
    """Flatten, label the top-level nets (probe_points from the kit LVS; `lvsdb` reused if
    given, else run here), run kpex 2.5D RC against `cdl`; returns (netlist, info).
    `halo` (um): kpex --halo, None = the tech's 8 um (`scale`: kpex --scale, the fringe
    fraction beyond the halo put inside it, else dropped); `reduce`: kpex --reduce
    ('floating' | 'ticer', with `tau`), the reduced netlist is then the result (the full one
    stays in out_dir/kpex). info: element counts, options, seconds, peak memory (kB)."""
    import resource
    import subprocess
    from ... import pex as P
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    pts = {}
    if labels:
        if lvsdb is None:
            from ...verify import run_lvs
            lv = run_lvs(gds, cdl, top, out_dir / "lvs")
            if not lv["match"]:
                raise RuntimeError(f"{top}: kit LVS does not match ({out_dir / 'lvs'}): no "
                                   "extraction of a layout that fails LVS")
            lvsdb = lv["lvsdb"]
        pts = probe_points(lvsdb, top)
    flat = flat_copy(gds, top, out_dir / f"{top}.gds", pts)
    c = out_dir / f"{top}.cdl"
    if Path(cdl).resolve() != c.resolve():
        shutil.copy(cdl, c)
    kdir = out_dir / "kpex"
    if kdir.exists():
        shutil.rmtree(kdir)
    cmd = kpex_cmd(flat, c, top, kdir, halo, threads, reduce, tau, scale)
    t0 = time.time()
    with open(out_dir / "kpex_run.log", "w") as log:
        p = subprocess.run(["/usr/bin/time", "-v"] + cmd, env=P._env(), stdout=log,
                           stderr=subprocess.STDOUT, cwd=out_dir)
    dt = time.time() - t0
    sub = kdir / f"{flat.stem}__{top}"
    raw = sub / f"{top}_k25d_pex_netlist.spice"
    red = sub / f"{top}_k25d_pex_netlist_reduced.spice"
    src = red if reduce else raw
    if p.returncode != 0 or not src.is_file():
        raise RuntimeError(f"kpex failed for {top} (rc={p.returncode}); see "
                           f"{out_dir / 'kpex_run.log'}")
    net = out_dir / f"{top}_pex.spice"
    shutil.copy(src, net)
    peak = None
    for ln in (out_dir / "kpex_run.log").read_text(errors="replace").splitlines()[-40:]:
        if "Maximum resident set size" in ln:
            peak = int(ln.split(":")[-1])
    info = {"top": top, "seconds": round(dt, 1), **_count_cards(net),
            "full": _count_cards(raw) if reduce else None,
            "options": {"halo_um": halo if halo is not None else 8.0, "threads": threads,
                        "scale_fringe_to_halo": bool(scale),
                        "reduce": reduce, "tau": tau, "mode": "RC", "engine": "2.5D"},
            "labels": len(pts), "peak_rss_kb": peak,
            "cmd": " ".join(cmd), "wall": round(time.time() - t0, 1)}
    (out_dir / "info.json").write_text(json.dumps(info, indent=1))
    return net, info


SUPPLY_ALIASES = {"VSUBS": "VSS", "SUB": "VSS"}     # kpex's substrate node is the macro's VSS


def bench_netlist(pex_netlist, m, out) -> Path:
    """A netlist the macro benches can include in place of the schematic one: kpex's .subckt
    renamed `<top>_pex`, wrapped in a `.subckt <top>` with the schematic's pin order (ports
    matched by name, kpex's substrate node tied to VSS; a port named by a probe label of
    flat_copy, e.g. RBL_0, becomes the node of that name inside <top>, so a bench probes
    xrf.rbl_0 as on the schematic netlist). Raises ValueError naming a macro pin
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
        elif not pt.startswith(("$", "\\$")):
            conn.append(pt)                    # a probe label (flat_copy): a node of <top>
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
    """flenbit.macro.bench.run_pattern on the extracted netlist (wrapped by bench_netlist)."""
    from .. import bench as B
    return B.run_pattern(m, tag=kw.pop("tag", "pattern_pex"), netlist=pex_netlist, **kw)
