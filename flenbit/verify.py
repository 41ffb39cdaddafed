"""Sign-off checks of a layout with the kit's KLayout decks (IHP SG13G2).

run_drc: full default deck (main + density + sg13g2_maximal, --antenna); the result
database is read with klayout.rdb and every violation counts except the density /
fill rules that only apply to a finished, filled tile (FILL_ONLY_RULES below).
run_lvs: run_lvs.py --run_mode=deep; the verdict comes from the .lvsdb cross-reference
(klayout.db.LayoutVsSchematic), not from the exit code (it exits 0 on mismatch).
"""
from __future__ import annotations

import fnmatch
import os
import subprocess
import sys
import time
from pathlib import Path

from .cpu import cores

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

# Density / fill rules of a finished, filled chip (not meaningful for one cell):
# global Activ / GatPoly densities, global Metal(n) densities, metal filler coverage,
# TopMetal densities and LBE density.
FILL_ONLY_RULES = [
    "AFil.g", "AFil.g1", "AFil.g2", "AFil.g3", "GFil.g",
    "M1.j", "M1.k", "M2.j", "M2.k", "M3.j", "M3.k", "M4.j", "M4.k", "M5.j", "M5.k",
    "M1Fil.*", "M2Fil.*", "M3Fil.*", "M4Fil.*", "M5Fil.*",
    "TM1.c", "TM1.d", "TM2.c", "TM2.d", "LBE.i",
]


def _is_fill_only(rule: str) -> bool:
    return any(fnmatch.fnmatchcase(rule, pat) for pat in FILL_ONLY_RULES)


def _python():
    """A Python that has klayout, docopt, pandas and pyyaml for the kit scripts."""
    return os.environ.get("FLENBIT_KIT_PYTHON", sys.executable)


def _env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(PDK_ROOT)
    return env


def read_lyrdb(path) -> dict:
    """Violation counts per rule (category) from a KLayout report database."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    db.load(str(path))
    counts = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        name = cat.name()
        counts[name] = counts.get(name, 0) + 1
    return counts


def run_drc(gds, top, run_dir, threads: int | None = None) -> dict:
    """Full default DRC deck. Returns {'errors', 'rules', 'ignored', 'lyrdb', 'seconds', 'rc'}.
    `threads`: KLayout threads of the run (default: the CPUs this process may use)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [_python(), str(TECH / "drc" / "run_drc.py"), f"--path={Path(gds).resolve()}",
           f"--topcell={top}", f"--run_dir={run_dir.resolve()}", "--antenna",
           # the kit's default is os.cpu_count() threads, 8 even when pinned to 2 cores
           f"--density_thr={threads or cores()}"]
    t0 = time.time()
    p = subprocess.run(cmd, env=_env(), capture_output=True, text=True)
    dt = time.time() - t0
    (run_dir / "run_drc.log").write_text(p.stdout + "\n" + p.stderr)
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC wrote no result database in {run_dir} (rc={p.returncode}); "
                           f"see {run_dir / 'run_drc.log'}")
    counts = {}
    for db in dbs:
        for k, v in read_lyrdb(db).items():
            counts[k] = counts.get(k, 0) + v
    rules = {k: v for k, v in counts.items() if not _is_fill_only(k)}
    ignored = {k: v for k, v in counts.items() if _is_fill_only(k)}
    return {"errors": sum(rules.values()), "rules": rules, "ignored": ignored,
            "lyrdb": [str(d) for d in dbs], "seconds": dt, "rc": p.returncode}


def run_lvs(gds, cdl, top, run_dir) -> dict:
    """Deep LVS against the CDL. Returns {'match', 'lvsdb', 'seconds', 'details'}."""
    import klayout.db as kdb
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lvsdb"):
        old.unlink()
    cmd = [_python(), str(TECH / "lvs" / "run_lvs.py"), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir.resolve()}", "--run_mode=deep"]
    t0 = time.time()
    p = subprocess.run(cmd, env=_env(), capture_output=True, text=True)
    dt = time.time() - t0
    (run_dir / "run_lvs.log").write_text(p.stdout + "\n" + p.stderr)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        return {"match": False, "lvsdb": None, "seconds": dt,
                "details": f"no .lvsdb written (rc={p.returncode}); see {run_dir / 'run_lvs.log'}"}
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(dbs[0]))
    xref = lvs.xref()
    details = []
    match = True
    n_circuits = 0
    for cp in xref.each_circuit_pair():
        n_circuits += 1
        st = cp.status()
        if st not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
            match = False
        ok_any = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
        # devices must match exactly (a size warning is a mismatch); nets and pins may warn
        for kind, pairs, ok in (("device", xref.each_device_pair(cp), (kdb.NetlistCrossReference.Match,)),
                                ("net", xref.each_net_pair(cp), ok_any),
                                ("pin", xref.each_pin_pair(cp), ok_any)):
            for pr in pairs:
                if pr.status() not in ok:
                    match = False
                    x, y = pr.first(), pr.second()
                    details.append(f"{kind} {x.expanded_name() if x else None} <-> "
                                   f"{y.expanded_name() if y else None}: {pr.status()}")
        # KLayout pairs nets by topology and takes names as hints only: require every
        # schematic pin of the top circuit to land on a layout net carrying the same label.
        sch = cp.second()
        if sch is not None and cp.first() is not None and cp.first().name.upper() == top.upper():
            for pin in sch.each_pin():
                snet = sch.net_for_pin(pin.id())
                lnet = xref.other_net_for(snet) if snet is not None else None
                lname = lnet.name if lnet is not None else None
                if lname is None or lname.upper() != pin.name().upper():
                    match = False
                    details.append(f"pin {pin.name()}: layout net {lname!r} does not carry its label")
    if n_circuits == 0:
        match = False
        details.append("no circuit pairs in the cross-reference")
    return {"match": match, "lvsdb": str(dbs[0]), "seconds": dt, "details": details}
