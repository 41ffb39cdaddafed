"""Layout of the macro periphery leaves and of the whole macro (issue 11): kit DRC (full deck,
--antenna, density/fill of a finished tile set aside) and kit LVS, planted layout fault."""
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from flenbit.cell import make_cell
from flenbit.macro import assembly as A
from flenbit.macro import leaf as L
from flenbit.macro.layout.leaf import bitcell_pitch, layout_leaf
from flenbit.macro.layout.macro import layout_macro, short_decoder_outputs
from flenbit.verify import run_drc, run_lvs

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "test_macro_layout"
WORKERS = max(1, min(2, len(os.sched_getaffinity(0))))


def _check_leaf(lf, out):
    gds, g = layout_leaf(lf, out_dir=out)
    cdl = out / f"{lf.name}.cdl"
    cdl.write_text(L.cdl(lf))
    d = run_drc(gds, lf.name, out / f"drc_{lf.name}")
    v = run_lvs(gds, cdl, lf.name, out / f"lvs_{lf.name}")
    return lf, g, d, v


def _leaves():
    m = A.build("8t_1w1r", 4, 4)
    extra = [lf for lf in A.build("8t_1w1r", 16, 16).leaves.values() if lf.name not in m.leaves]
    return [L.inv(), L.nand(2), L.nand(3)] + list(m.leaves.values()) + extra


def test_leaves_drc_lvs_and_pitch():
    out = OUT / "leaves"
    W, H = bitcell_pitch("8t_1w1r")
    leaves = _leaves()
    with ThreadPoolExecutor(WORKERS) as ex:
        res = list(ex.map(lambda lf: _check_leaf(lf, out), leaves))
    bad = []
    for lf, g, d, v in res:
        if d["errors"]:
            bad.append(f"{lf.name}: DRC {d['rules']}")
        if not v["match"]:
            bad.append(f"{lf.name}: LVS {v['details'][:3]}")
        if lf.kind == "column":
            k = g.width / W
            assert abs(k - round(k)) < 1e-6 and round(k) >= 1, (lf.name, g.width, W)
        else:
            assert abs(g.height - H) < 1e-6, (lf.name, g.height, H)
        assert set(g.pins) == set(lf.pins), (lf.name, sorted(g.pins))
    assert not bad, bad
    assert len(res) >= 10


def test_leaf_repitched_with_the_cell():
    """A taller bitcell (wider access devices) gives taller row leaves."""
    base = make_cell("8t_1w1r")
    big = base.with_size("PD1", w=round(base.device("PD1").w + 0.4, 3))
    from flenbit.layout.bitcell import layout_geometry
    h0, h1 = layout_geometry(base)["height"], layout_geometry(big)["height"]
    assert h1 > h0
    _, g = layout_leaf(L.rowdrv(), pitch=h1, out_dir=OUT / "repitch")
    assert abs(g.height - h1) < 1e-6


def test_macro_4x4_drc_lvs_and_decoder_short():
    out = OUT / "m4"
    gds, cdl, info = layout_macro("8t_1w1r", 4, 4, out)
    top = info["top"]
    bad = short_decoder_outputs(gds, info, out / "fault" / f"{top}.gds")
    with ThreadPoolExecutor(WORKERS) as ex:
        fd = ex.submit(run_drc, gds, top, out / "drc")
        fl = ex.submit(run_lvs, gds, cdl, top, out / "lvs")
        ff = ex.submit(run_lvs, bad, cdl, top, out / "fault" / "lvs")
        d, v, vf = fd.result(), fl.result(), ff.result()
    assert d["errors"] == 0, d["rules"]
    assert v["match"], v["details"][:10]
    # the planted short of two adjacent decoder outputs must be caught
    assert not vf["match"]
    assert any("WWL_0" in s.upper() or "WWL_1" in s.upper() for s in vf["details"]), vf["details"]
    # kit standard cells by reference only: their cells are in the GDS written to build/
    ly = kdb.Layout()
    ly.read(str(gds))
    assert ly.cell("sg13g2_dllrq_1") is not None
    assert ly.cell(top).dbbox().width() > 0
