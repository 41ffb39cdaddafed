"""Layout sign-off (issue 5): kit DRC (full default deck) and deep LVS of the three bitcells,
a mirrored 2x2 tile, a resized design, and planted faults that the checks must catch.

All checks run once per session, in parallel (each DRC run takes ~20-40 s).
"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import klayout.db  # noqa: E402,F401  (an ImportError is a failure, not a skip)
from conftest import require_pdk  # noqa: E402

from flenbit.cell import make_cell                       # noqa: E402
from flenbit.cpu import workers                         # noqa: E402
from flenbit.netlist import cdl_subckt                   # noqa: E402
from flenbit.layout import faults                        # noqa: E402
from flenbit.check import load_spec                     # noqa: E402
from flenbit.layout.bitcell import cell_area, layout_cell, tile_2x2  # noqa: E402
from flenbit.verify import run_drc, run_lvs              # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "test_layout"
VARIANTS = ["8t_1w1r", "10t_1w2r", "8t_2rw"]
DRC_DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"



@pytest.fixture(autouse=True)
def _kit():
    require_pdk()


def _cdl(cell, d):
    p = d / f"{cell.name}.cdl"
    p.write_text(cdl_subckt(cell))
    return p


@pytest.fixture(scope="session")
def results():
    jobs = {}
    for v in VARIANTS:
        cell = make_cell(v)
        d = OUT / v
        gds = layout_cell(cell, d)
        cdl = _cdl(cell, d)
        jobs[("drc", v)] = (run_drc, gds, cell.name, d / "drc")
        jobs[("lvs", v)] = (run_lvs, gds, cdl, cell.name, d / "lvs")
        tile = tile_2x2(gds, cell.name)
        jobs[("drc_tile", v)] = (run_drc, tile, f"{cell.name}_2x2", d / "drc_2x2")
        jobs[("area", v)] = cell_area(gds, cell.name)
        # planted faults
        fd = d / "faults"
        jobs[("fault", v, "short_storage_to_bitline")] = (
            run_lvs, faults.short_storage_to_bitline(cell, gds, fd / "short" / f"{cell.name}.gds"),
            cdl, cell.name, fd / "short" / "lvs")
        jobs[("fault", v, "open_storage_metal")] = (
            run_lvs, faults.open_storage_metal(cell, gds, fd / "open" / f"{cell.name}.gds"),
            cdl, cell.name, fd / "open" / "lvs")
        jobs[("fault", v, "missized_device")] = (
            run_lvs, faults.missized_device(cell, fd / "missized"), cdl, cell.name,
            fd / "missized" / "lvs")
        jobs[("fault", v, "swapped_bitline_labels")] = (
            run_lvs, faults.swapped_bitline_labels(cell, gds, fd / "labels" / f"{cell.name}.gds"),
            cdl, cell.name, fd / "labels" / "lvs")
        jobs[("fault", v, "poly_space_violation")] = (
            run_drc, faults.poly_space_violation(cell, gds, fd / "poly" / f"{cell.name}.gds"),
            cell.name, fd / "poly" / "drc")
    # a non-default size: wider pull-downs and a longer read-stack driver
    big = make_cell("8t_1w1r").with_size("PD1", w=0.5).with_size("PD2", w=0.5).with_size("RD", l=0.18)
    d = OUT / "8t_1w1r_resized"
    gds = layout_cell(big, d)
    jobs[("drc", "resized")] = (run_drc, gds, big.name, d / "drc")
    jobs[("lvs", "resized")] = (run_lvs, gds, _cdl(big, d), big.name, d / "lvs")
    jobs[("area", "resized")] = cell_area(gds, big.name)
    jobs[("area", "default8")] = jobs[("area", "8t_1w1r")]

    res = {k: v for k, v in jobs.items() if not isinstance(v, tuple) or not callable(v[0])}
    runs = {k: v for k, v in jobs.items() if k not in res}
    with ThreadPoolExecutor(max_workers=workers(cap=8)) as ex:
        futs = {k: ex.submit(v[0], *v[1:]) for k, v in runs.items()}
        for k, f in futs.items():
            res[k] = f.result()
    return res


@pytest.mark.parametrize("variant", VARIANTS)
def test_drc_clean(results, variant):
    r = results[("drc", variant)]
    assert r["errors"] == 0, f"{variant}: DRC violations {r['rules']}"


@pytest.mark.parametrize("variant", VARIANTS)
def test_lvs_match(results, variant):
    r = results[("lvs", variant)]
    assert r["match"], f"{variant}: LVS mismatch {r['details']}"


@pytest.mark.parametrize("variant", VARIANTS)
def test_area_within_target(results, variant):
    area, w, h = results[("area", variant)]
    limit = next(r["limit"] for r in load_spec()["rows"] if r["id"] == "area")[variant] * 1e12
    assert area <= limit, f"{variant}: {w} x {h} = {area:.3f} um2"


@pytest.mark.parametrize("variant", VARIANTS)
def test_tile_2x2_drc_clean(results, variant):
    r = results[("drc_tile", variant)]
    assert r["errors"] == 0, f"{variant} 2x2 tile: DRC violations {r['rules']}"


def test_resized_design_clean_and_matching(results):
    assert results[("area", "resized")] != results[("area", "default8")], "size change had no effect"
    assert results[("drc", "resized")]["errors"] == 0, results[("drc", "resized")]["rules"]
    assert results[("lvs", "resized")]["match"], results[("lvs", "resized")]["details"]


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("fault", ["short_storage_to_bitline", "open_storage_metal", "missized_device",
                                   "swapped_bitline_labels"])
def test_lvs_catches_fault(results, variant, fault):
    r = results[("fault", variant, fault)]
    assert r["lvsdb"] is not None, "LVS did not run"
    assert not r["match"], f"{variant}: LVS did not catch {fault}"


@pytest.mark.parametrize("variant", VARIANTS)
def test_drc_catches_poly_spacing(results, variant):
    r = results[("fault", variant, "poly_space_violation")]
    assert r["errors"] > 0
    assert "Gat.b" in r["rules"], f"{variant}: expected Gat.b, got {r['rules']}"
