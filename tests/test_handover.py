"""Hand-over views (issue 7): LEF abstracts read by OpenROAD, the 8x8 array layout DRC/LVS
clean, and the measured Liberty per corner read by OpenSTA with a timed path."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

pytest.importorskip("klayout.db")

from flenbit.array import _ports                      # noqa: E402
from flenbit.cell import VARIANTS, make_cell          # noqa: E402
from flenbit.generate import CELLS                    # noqa: E402
from flenbit.views.lef import lef_views               # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH_LEF = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DRC_DECK = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
CORNERS = ("tt", "ff", "ss")


# ---------------------------------------------------------------- LEF
@pytest.mark.parametrize("variant", list(VARIANTS))
def test_committed_lefs_up_to_date(variant):
    for fn, text in lef_views(make_cell(variant)).items():
        p = CELLS / variant / fn
        assert p.is_file(), f"{p} is not committed: run 'python -m flenbit views'"
        assert p.read_text() == text, f"{p} is stale: run 'python -m flenbit views'"


@pytest.mark.skipif(shutil.which("openroad") is None or not TECH_LEF.is_file(),
                    reason="openroad or the kit's tech LEF missing")
def test_openroad_reads_lefs(tmp_path):
    lefs, masters = [], {}
    for v in VARIANTS:
        cell = make_cell(v)
        for fn in (f"{cell.name}.lef", f"{cell.name}_array8x8.lef"):
            lefs.append(CELLS / v / fn)
            masters[fn[:-4]] = len(re.findall(r"^  PIN ", (CELLS / v / fn).read_text(), re.M))
    tcl = [f"read_lef {TECH_LEF}"] + [f"read_lef {p}" for p in lefs]
    for m in masters:
        tcl.append(f'set m [[ord::get_db] findMaster {m}]')
        tcl.append(f'puts "MASTER {m} [llength [$m getMTerms]] [$m getWidth] [$m getHeight]"')
    (tmp_path / "r.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tmp_path / "r.tcl")],
                       capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    bad = [ln for ln in log.splitlines() if re.search(r"\b(ERROR|WARNING|Error|Warning)\b", ln)]
    assert not bad, "\n".join(bad)
    got = {m: int(n) for m, n in re.findall(r"^MASTER (\S+) (\d+)", log, re.M)}
    assert got == masters, log
    cell = make_cell("8t_1w1r")
    assert masters[f"{cell.name}_array8x8"] == 8 * 2 + 8 * 3 + 2     # WWL/RWL rows, WBL/WBLB/RBL, rails


# ---------------------------------------------------------------- 8x8 array layout
@pytest.fixture(scope="module")
def array_signoff():
    from flenbit.layout.array import array_name, layout_array
    from flenbit.verify import run_drc, run_lvs
    out = ROOT / "build" / "test_handover"
    jobs = {}
    for v in VARIANTS:
        cell = make_cell(v)
        gds, cdl = layout_array(cell, out / v)
        n = array_name(cell)
        jobs[("drc", v)] = (run_drc, gds, n, out / v / "drc")
        jobs[("lvs", v)] = (run_lvs, gds, cdl, n, out / v / "lvs")
    # planted fault: two wordline labels swapped (rows 0 and 1) must fail LVS
    import klayout.db as kdb
    cell = make_cell(list(VARIANTS)[0])
    gds = out / list(VARIANTS)[0] / f"{array_name(cell)}.gds"
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(array_name(cell))
    wl = cell.access[0].wl
    for s_ in top.shapes(ly.find_layer(10, 25)).each():
        if s_.text_string in (f"{wl}_0", f"{wl}_1"):
            s_.text_string = f"{wl}_1" if s_.text_string == f"{wl}_0" else f"{wl}_0"
    bad = out / "fault_swapped_wl" / gds.name
    bad.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(bad))
    jobs[("fault", "swapped_wl")] = (run_lvs, bad, gds.with_suffix(".cdl"), array_name(cell), bad.parent / "lvs")
    with ThreadPoolExecutor(max_workers=min(7, os.cpu_count() or 2)) as ex:
        futs = {k: ex.submit(f[0], *f[1:]) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.skipif(not DRC_DECK.is_file(), reason="IHP SG13G2 KLayout decks not installed")
@pytest.mark.parametrize("variant", list(VARIANTS))
def test_array_drc_clean(array_signoff, variant):
    r = array_signoff[("drc", variant)]
    assert r["errors"] == 0, f"{variant} 8x8: DRC violations {r['rules']}"


@pytest.mark.skipif(not DRC_DECK.is_file(), reason="IHP SG13G2 KLayout decks not installed")
@pytest.mark.parametrize("variant", list(VARIANTS))
def test_array_lvs_match(array_signoff, variant):
    r = array_signoff[("lvs", variant)]
    assert r["match"], f"{variant} 8x8: LVS mismatch {r['details'][:10]}"


@pytest.mark.skipif(not DRC_DECK.is_file(), reason="IHP SG13G2 KLayout decks not installed")
def test_array_lvs_catches_swapped_wordline_labels(array_signoff):
    r = array_signoff[("fault", "swapped_wl")]
    assert r["lvsdb"] is not None, "LVS did not run"
    assert not r["match"], "LVS did not catch two swapped wordline labels"


def test_array_cdl_has_64_instances():
    from flenbit.layout.array import array_cdl
    for v in VARIANTS:
        text = array_cdl(make_cell(v))
        assert len(re.findall(r"^X\d+_\d+ ", text, re.M)) == 64


# ---------------------------------------------------------------- Liberty
def _wrapper(cell):
    wports, rports = _ports(cell)
    io, conn = [], []
    for i, _ in enumerate(cell.access):
        io.append(f"input [7:0] wl{i}")
        conn.append(f".WL{i}(wl{i})")
        if i in wports:
            io += [f"input we{i}", f"input [7:0] d{i}"]
            conn += [f".WE{i}(we{i})", f".D{i}(d{i})"]
        if i in rports:
            io.append(f"output [7:0] q{i}")
            conn.append(f".Q{i}(q{i})")
    return (f"module top ({', '.join(io)});\n  {cell.name}_array8x8 u0 ({', '.join(conn)});\nendmodule\n")


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA (sta) not installed")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("variant", list(VARIANTS))
def test_liberty_sta_paths(variant, corner, tmp_path):
    cell = make_cell(variant)
    lib = CELLS / variant / f"{cell.name}_array8x8_{corner}.lib"
    assert lib.is_file(), f"{lib} missing: run 'python -m flenbit liberty'"
    wports, rports = _ports(cell)
    (tmp_path / "top.v").write_text(_wrapper(cell))
    wp, rp = wports[0], rports[-1]
    ins = " ".join([f"d{i}[*] we{i}" for i in wports]
                   + [f"wl{i}[*]" for i in range(len(cell.access)) if i != wp])
    outs = " ".join(f"q{i}[*]" for i in rports)
    tcl = f"""read_liberty {lib}
read_verilog {tmp_path / 'top.v'}
link_design top
create_clock -name wclk -period 2 [get_ports {{wl{wp}[3]}}]
set_input_delay 0.5 -clock wclk [get_ports {{{ins}}}]
set_output_delay 0.2 -clock wclk [get_ports {{{outs}}}]
puts "CHECK_SETUP"
report_checks -from [get_ports {{d{wp}[5]}}] -format full
puts "CHECK_READ"
report_checks -from [get_ports {{wl{rp}[2]}}] -to [get_ports {{q{rp}[6]}}] -format full
"""
    (tmp_path / "s.tcl").write_text(tcl)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "s.tcl")],
                       capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert not re.search(r"\b(Error|ERROR)\b", log), log
    assert "No paths found" not in log, log
    setup, read = log.split("CHECK_SETUP", 1)[1].split("CHECK_READ", 1)
    assert "library setup time" in setup and "slack" in setup, setup
    assert f"u0/Q{rp}[6]" in read and "slack" in read, read
    # the read arc carries the measured delay (non-zero, below a nanosecond at these corners)
    m = re.search(rf"^\s+([0-9.]+)\s+[0-9.]+ [\^v] u0/Q{rp}\[6\]", read, re.M)
    assert m and 0.0 < float(m.group(1)) < 1.0, read


def _lib_value(text, key):
    return [float(x) for x in re.findall(rf"{key} \(scalar\) {{ values \(\"([0-9.]+)\"\)", text)]


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_liberty_corners_ordered(variant):
    """Measured, not typed: ss slower than tt slower than ff; leakage rises with temperature."""
    cell = make_cell(variant)
    txt = {c: (CELLS / variant / f"{cell.name}_array8x8_{c}.lib").read_text() for c in CORNERS}
    rd = {c: max(_lib_value(t, "cell_fall")) for c, t in txt.items()}
    wt = {c: max(_lib_value(t, "rise_constraint")) for c, t in txt.items()}
    lk = {c: float(re.search(r"cell_leakage_power : ([0-9.]+)", t).group(1)) for c, t in txt.items()}
    assert rd["ff"] < rd["tt"] < rd["ss"], rd
    assert wt["ff"] < wt["tt"] < wt["ss"], wt
    assert lk["ss"] > lk["tt"] > 0, lk
