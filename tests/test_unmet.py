"""The one list of figures not yet met: rows missing the brief, rows not measured, rows
failing the limit in force; `release` refuses while the list holds one."""
import json
import subprocess
import sys

from conftest import ROOT
from flenbit.unmet import unmet


def good(variant):
    f = {"hold_snm": 0.45, "read_snm": 0.15, "wtv": 0.6, "leakage": 30e-12, "drv": 0.07,
         "read_swing_time": 0.1e-9, "area": 11e-12, "hold_snm_0v6_5sigma": 0.2,
         "_variant": variant, "_errors": {}}
    return {c: dict(f) for c in ("tt", "ff", "ss")}


def macro_good():
    f = {"clk_q_access": 1e-9, "min_cycle": 3e-9, "energy_read": 1e-12, "energy_write": 1e-12,
         "area_per_bit": 20e-12, "retention_errors": 0, "_source": "extracted"}
    return {v: {c: dict(f) for c in ("tt", "ff", "ss")} for v in ("8t_1w1r", "10t_1w2r", "8t_2rw")}


def write(tmp_path, cells, macro):
    c, m = tmp_path / "cells.json", tmp_path / "macro.json"
    c.write_text(json.dumps(cells))
    m.write_text(json.dumps(macro))
    return c, m


def all_good():
    return {f"flenbit_{v}": good(v) for v in ("8t_1w1r", "10t_1w2r", "8t_2rw")}


def test_everything_met_gives_empty_list(tmp_path):
    assert unmet(*write(tmp_path, all_good(), macro_good())) == []


def test_brief_missed_under_revised_limit_is_listed(tmp_path):
    cells = all_good()
    cells["flenbit_8t_2rw"]["ff"]["leakage"] = 259e-12         # passes 300 pA, misses 100 pA
    rows = unmet(*write(tmp_path, cells, macro_good()))
    assert [(r["id"], r["variant"], r["corner"]) for r in rows] == [("leakage", "8t_2rw", "ff")]
    assert "brief <= 100 pA not met: measured 259 pA" in rows[0]["why"]


def test_limit_failure_and_missing_figure_listed(tmp_path):
    cells = all_good()
    cells["flenbit_8t_1w1r"]["ss"]["hold_snm"] = 0.2
    del cells["flenbit_10t_1w2r"]["tt"]["wtv"]
    cells["flenbit_10t_1w2r"]["tt"]["_errors"]["ncurve"] = "ngspice failed"
    macro = macro_good()
    del macro["8t_2rw"]
    rows = unmet(*write(tmp_path, cells, macro))
    ids = {(r["id"], r["variant"], r["corner"]) for r in rows}
    assert ("hold_snm", "8t_1w1r", "ss") in ids
    assert ("wtv", "10t_1w2r", "tt") in ids
    assert ("macro_access", "8t_2rw", "ss") in ids and ("macro_area", "8t_2rw", "tt") in ids
    why = {(r["id"], r["variant"]): r["why"] for r in rows}
    assert "FAILS the limit in force" in why[("hold_snm", "8t_1w1r")]
    assert "ngspice failed" in why[("wtv", "10t_1w2r")]


def test_no_figures_lists_every_row_with_its_reason(tmp_path):
    rows = unmet(tmp_path / "none.json", tmp_path / "none2.json")
    ids = {r["id"] for r in rows}
    assert {"hold_snm", "wtv", "macro_access", "macro_area"} <= ids
    assert all(r["why"] for r in rows)
    pend = [r for r in rows if r["id"] == "macro_access"]
    assert "has not landed" in pend[0]["why"]


def test_release_refuses_while_list_holds_a_row(tmp_path):
    c, m = write(tmp_path, all_good(), macro_good())
    p = subprocess.run([sys.executable, "-m", "flenbit", "release", "--cells", str(c),
                        "--macro", str(m)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and "every figure met" in p.stdout, p.stdout + p.stderr
    cells = all_good()
    cells["flenbit_8t_1w1r"]["ff"]["leakage"] = 203e-12
    c, m = write(tmp_path, cells, macro_good())
    p = subprocess.run([sys.executable, "-m", "flenbit", "release", "--cells", str(c),
                        "--macro", str(m)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1
    assert "RELEASE REFUSED: 1 figure(s) not yet met: leakage/8t_1w1r/ff" in p.stdout


def test_macro_row_on_schematic_only_is_listed(tmp_path):
    macro = macro_good()
    macro["8t_1w1r"]["ss"]["_source"] = "schematic"
    rows = unmet(*write(tmp_path, all_good(), macro))
    assert {(r["id"], r["variant"]) for r in rows} == {("macro_access", "8t_1w1r"),
                                                      ("macro_cycle", "8t_1w1r"),
                                                      ("macro_retention", "8t_1w1r")}
    assert all("schematic netlist only" in r["why"] for r in rows)
