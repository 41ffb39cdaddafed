"""Hand-over views (issue 7): LEF abstracts read by OpenROAD, the 8x8 array layout DRC/LVS
clean, and the measured Liberty per corner read by OpenSTA with a timed path."""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import klayout.db  # noqa: E402,F401  (an ImportError is a failure, not a skip)
from conftest import require, require_pdk  # noqa: E402

from flenbit.array import _ports                      # noqa: E402
from flenbit.cell import VARIANTS, make_cell          # noqa: E402
from flenbit.cpu import workers                       # noqa: E402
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


def test_openroad_reads_lefs(tmp_path):
    require("openroad")
    require_pdk()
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
    with ThreadPoolExecutor(max_workers=workers(cap=7)) as ex:
        futs = {k: ex.submit(f[0], *f[1:]) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_array_drc_clean(array_signoff, variant):
    require_pdk()
    r = array_signoff[("drc", variant)]
    assert r["errors"] == 0, f"{variant} 8x8: DRC violations {r['rules']}"


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_array_lvs_match(array_signoff, variant):
    r = array_signoff[("lvs", variant)]
    assert r["match"], f"{variant} 8x8: LVS mismatch {r['details'][:10]}"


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


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("variant", list(VARIANTS))
def test_liberty_sta_paths(variant, corner, tmp_path):
    require("sta")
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


# ---------------------------------------------------------------- Liberty content
def _blocks(text, head):
    """Bodies of every `head (...) { ... }` group (brace-matched)."""
    out = []
    for m in re.finditer(rf"\b{head}\s*\(([^)]*)\)\s*{{", text):
        depth, i = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        out.append((m.group(1).strip().strip('"'), text[m.end():i - 1]))
    return out


def _nums(s):
    return [float(x) for x in re.findall(r"-?[0-9]+\.?[0-9]*(?:e-?[0-9]+)?", s)]


def lib_problems(text, cell):
    """Everything the Liberty of `cell` must satisfy; returns a list of problems (empty = ok)."""
    bad = []
    wports, rports = _ports(cell)
    tmpl = dict(_blocks(text, "lu_table_template"))
    if "delay_3x3" not in tmpl:
        return ["lu_table_template delay_3x3 missing"]
    t = tmpl["delay_3x3"]
    if "variable_1 : input_net_transition" not in t or "variable_2 : total_output_net_capacitance" not in t:
        bad.append("template variables")
    i1 = _nums(re.search(r'index_1 \("([^"]+)"\)', t).group(1))
    i2 = _nums(re.search(r'index_2 \("([^"]+)"\)', t).group(1))
    if len(i1) != 3 or len(i2) != 3 or i1 != sorted(i1) or i2 != sorted(i2) or min(i1 + i2) <= 0:
        bad.append(f"template indices {i1} {i2}")
    if "(scalar)" in re.sub(r"(rise|fall)_constraint \(scalar\)", "", text):
        bad.append("a scalar delay/transition table")
    pins = dict(_blocks(text, "bus") + _blocks(text, "pin"))
    for i in range(len(cell.access)):
        ins = [f"WL{i}"] + ([f"WE{i}", f"D{i}"] if i in wports else [])
        for pin in ins:
            body = pins.get(pin, "")
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                m = re.search(rf"^\s*{key} : ([0-9.e-]+);", body, re.M)
                if not m or float(m.group(1)) <= 0:
                    bad.append(f"{pin}: {key} missing or not positive")
        if i in wports:
            m = re.search(r"min_pulse_width_high : ([0-9.e-]+);", pins.get(f"WL{i}", ""))
            if not m or float(m.group(1)) <= 0:
                bad.append(f"WL{i}: min_pulse_width_high missing or not positive")
            for pin, want in ((f"D{i}", {("setup_falling", "rise"), ("setup_falling", "fall"),
                                         ("hold_falling", "rise"), ("hold_falling", "fall")}),
                              (f"WE{i}", {("setup_falling", "rise"), ("hold_falling", "rise"),
                                          ("hold_rising", "fall")})):
                got = {}
                for _, tb in _blocks(pins.get(pin, ""), "timing"):
                    tt = re.search(r"timing_type : (\w+);", tb).group(1)
                    if f'related_bus_pins : "WL{i}"' not in tb:
                        bad.append(f"{pin} {tt}: not related to WL{i}")
                    for rf in ("rise", "fall"):
                        m = re.search(rf'{rf}_constraint \(scalar\) {{ values \("(-?[0-9.]+)"\); }}', tb)
                        if m:
                            got[(tt, rf)] = float(m.group(1))
                if set(got) != want:
                    bad.append(f"{pin}: constraints {sorted(got)} != {sorted(want)}")
                for (tt, rf), v in got.items():
                    if (tt.startswith("setup") or tt == "hold_rising") and v <= 0:
                        bad.append(f"{pin} {tt} {rf}: {v} not positive (a write takes time)")
        if i in rports:
            body = pins.get(f"Q{i}", "")
            tims = _blocks(body, "timing")
            if len(tims) != 1:
                bad.append(f"Q{i}: {len(tims)} timing groups")
                continue
            tb = tims[0][1]
            if f'related_bus_pins : "WL{i}"' not in tb:
                bad.append(f"Q{i}: arc not from WL{i}")
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tabs = _blocks(tb, kind)
                if len(tabs) != 1 or tabs[0][0] != "delay_3x3":
                    bad.append(f"Q{i}: {kind} table missing or not on delay_3x3")
                    continue
                rows = [_nums(r) for r in re.findall(r'"([^"]+)"', tabs[0][1])]
                if len(rows) != 3 or any(len(r) != 3 for r in rows):
                    bad.append(f"Q{i}: {kind} is not 3x3")
                    continue
                if min(min(r) for r in rows) <= 0:
                    bad.append(f"Q{i}: {kind} has a value <= 0")
                for r in rows:             # more load on the bitline: slower, slower edge
                    if not all(a < b for a, b in zip(r, r[1:])):
                        bad.append(f"Q{i}: {kind} does not grow with load: {r}")
                if kind.startswith("cell"):  # a slower wordline edge reaches the cell later
                    for col in zip(*rows):
                        if not all(a < b for a, b in zip(col, col[1:])):
                            bad.append(f"Q{i}: {kind} does not grow with input slew: {col}")
    m = re.search(r"cell_leakage_power : ([0-9.e-]+);", text)
    if not m or float(m.group(1)) <= 0:
        bad.append("cell_leakage_power missing or not positive")
    return bad


def _lib(variant, corner):
    cell = make_cell(variant)
    p = CELLS / variant / f"{cell.name}_array8x8_{corner}.lib"
    assert p.is_file(), f"{p} missing: run 'python -m flenbit liberty'"
    return cell, p.read_text()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("variant", list(VARIANTS))
def test_liberty_tables_and_values(variant, corner):
    cell, text = _lib(variant, corner)
    assert lib_problems(text, cell) == []


def test_liberty_checks_catch_planted_faults():
    """The content check fails on a missing table, a non-monotone row, a zero WE capacitance
    and a missing hold arc."""
    cell, text = _lib("8t_1w1r", "tt")
    assert lib_problems(text, cell) == []
    no_tab = re.sub(r"cell_fall \(delay_3x3\) \{.*?\}\n", "", text, count=1, flags=re.S)
    assert any("cell_fall table missing" in b for b in lib_problems(no_tab, cell))
    m = re.search(r'(cell_rise \(delay_3x3\) \{\s*values \( \\\s*")([0-9.]+), ([0-9.]+)', text)
    swapped = text[:m.start(2)] + f"{m.group(3)}, {m.group(2)}" + text[m.end(3):]
    assert any("does not grow with load" in b for b in lib_problems(swapped, cell))
    we0 = re.sub(r"(pin \(WE0\) \{\s*direction : input;\s*capacitance : )[0-9.]+", r"\g<1>0", text)
    assert any("WE0: capacitance" in b for b in lib_problems(we0, cell))
    nohold = re.sub(r"timing_type : hold_falling;", "timing_type : setup_rising;", text, count=1)
    assert any("constraints" in b for b in lib_problems(nohold, cell))


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_liberty_corners_ordered(variant):
    """Measured, not typed: ss slower than tt slower than ff (read delay at the middle of the
    table, D setup, WL pulse); leakage rises with temperature; tt is 1.2 V, 27 C."""
    cell = make_cell(variant)
    txt = {c: _lib(variant, c)[1] for c in CORNERS}

    def mid(t):
        tab = _blocks(t, "cell_fall")[0][1]
        return _nums(re.findall(r'"([^"]+)"', tab)[1])[1]
    rd = {c: mid(t) for c, t in txt.items()}
    su = {c: max(_nums(" ".join(re.findall(r'setup_falling;\s*rise_constraint \(scalar\) { values \("([0-9.]+)"', t))))
          for c, t in txt.items()}
    pw = {c: float(re.search(r"min_pulse_width_high : ([0-9.]+)", t).group(1)) for c, t in txt.items()}
    lk = {c: float(re.search(r"cell_leakage_power : ([0-9.]+)", t).group(1)) for c, t in txt.items()}
    assert rd["ff"] < rd["tt"] < rd["ss"], rd
    assert su["ff"] < su["tt"] < su["ss"], su
    assert pw["ff"] < pw["tt"] < pw["ss"], pw
    assert lk["ss"] > lk["tt"] > 0, lk
    assert "nom_temperature : 27;" in txt["tt"] and "nom_voltage : 1.2;" in txt["tt"]
    assert "nom_temperature : -40;" in txt["ff"] and "nom_voltage : 1.32;" in txt["ff"]
    assert "nom_temperature : 125;" in txt["ss"] and "nom_voltage : 1.08;" in txt["ss"]
    assert all("WHAT THIS BLOCK MODELS" in t for t in txt.values())


def test_openroad_reads_liberty(tmp_path):
    require("openroad")
    libs = [CELLS / v / f"{make_cell(v).name}_array8x8_{c}.lib" for v in VARIANTS for c in CORNERS]
    tcl = [f"read_liberty {p}" for p in libs] + ['puts "LIBS [llength [get_libs *]]"']
    (tmp_path / "l.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tmp_path / "l.tcl")],
                       capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    bad = [ln for ln in log.splitlines() if re.search(r"\b(ERROR|WARNING|Error|Warning)\b", ln)]
    assert not bad, "\n".join(bad)
    assert f"LIBS {len(libs)}" in log, log


def test_search_finds_threshold():
    """The parallel bisection of the write constraints, on a known threshold."""
    from flenbit.views.liberty import search
    calls = []

    def ev(pts):
        calls.append(pts)
        return {g: [x >= th for x in xs] for g, (xs, th) in
                ((g, (xs, {1: 0.123e-9, 0: -0.0457e-9}[g])) for g, xs in pts.items())}
    got, runs = search(ev, (1, 0), -0.3e-9, 1.0e-9, n=4)
    assert abs(got[1] - 0.123e-9) <= 1e-12 and got[1] >= 0.123e-9
    assert abs(got[0] + 0.0457e-9) <= 1e-12 and got[0] >= -0.0457e-9
    assert runs == len(calls) <= 8
    with pytest.raises(Exception, match="lower end"):
        search(lambda p: {g: [True] * len(x) for g, x in p.items()}, ("a",), 0, 1e-9, n=4)


def test_pwl_pulses():
    """Edges keep their 50 % times; a zero-width pulse stays a (triangle) pulse."""
    from flenbit.views.liberty import _pwl
    s = _pwl(0, [(1e-9, 1), (1e-9, 0)], 1.2, 0.1e-9)
    assert s == "PWL(0.000p 0 950.000p 0 1000.000p 0.6 1050.000p 0)", s
    s = _pwl(1, [(2e-9, 0)], 1.0, 0.2e-9)
    assert s == "PWL(0.000p 1 1900.000p 1 2100.000p 0)", s
