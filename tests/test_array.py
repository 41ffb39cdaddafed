"""8x8 array: behavioural Verilog (Icarus) and transistor-level ngspice agree on the pattern,
and a planted shorted storage node makes the transistor-level test fail - on the schematic
cells and on the KLayout-PEX extraction of the whole 8x8 array layout."""
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest


from flenbit.array import patterns, read_subckt, run_pattern
from flenbit.benches import Cond
from flenbit.cell import VARIANTS, make_cell
from flenbit.verilog import array_verilog, run_icarus

from conftest import require


@pytest.fixture(autouse=True)
def _tools():
    require("iverilog", "vvp", "ngspice")


def expected(cycles):
    return [(k, cy.data) for k, cy in enumerate(cycles) if cy.op == "r"]


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_behavioural_pattern(variant, tmp_path):
    cell = make_cell(variant)
    cyc = patterns(cell)
    r = run_icarus(cell, cyc, tmp_path)
    assert r["errors"] == 0 and r["reads"] == len(expected(cyc)) > 0
    assert r["bits"] == expected(cyc)


def test_behavioural_same_address_rules(tmp_path):
    cell = make_cell("8t_2rw")
    (tmp_path / "a.v").write_text(array_verilog(cell))
    (tmp_path / "tb.v").write_text("""`timescale 1ns/1ps
module tb;
  reg [7:0] WL0 = 0, WL1 = 0, D0 = 0, D1 = 0; reg WE0 = 0, WE1 = 0;
  wire [7:0] Q0, Q1;
  flenbit_8t_2rw_array8x8 dut(.WL0(WL0), .WE0(WE0), .D0(D0), .Q0(Q0), .WL1(WL1), .WE1(WE1), .D1(D1), .Q1(Q1));
  initial begin
    D0 = 8'hF0; D1 = 8'hFF; WE0 = 1; WE1 = 1; WL0 = 1; WL1 = 1; #1; WL0 = 0; WL1 = 0; WE0 = 0; WE1 = 0; #1;
    WL0 = 1; #1; $display("CONFLICT %b", Q0); WL0 = 0; #1;
    D1 = 8'h0F; WE1 = 1; WL1 = 2; WL0 = 2; #1; $display("RDW %b", Q0); WL0 = 0; WL1 = 0; WE1 = 0; #1;
    WL0 = 2; #1; $display("AFTER %b", Q0); WL0 = 0; #1;
    WL0 = 3; #1; $display("TWO %b", Q0); $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", "s", "tb.v", "a.v"], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "s"], cwd=tmp_path, capture_output=True, text=True).stdout
    assert "CONFLICT 1111xxxx" in out          # differing bits unknown, equal bits kept
    assert "RDW xxxxxxxx" in out               # read of a row being written by the other port
    assert "AFTER 00001111" in out             # the write itself took place
    assert "TWO xxxxxxxx" in out


def test_transistor_level_pattern_and_fault(tmp_path):
    cell = make_cell("8t_1w1r")
    cyc = patterns(cell)
    with ThreadPoolExecutor(2) as ex:
        good = ex.submit(run_pattern, cell, Cond("tt"), cyc)
        bad = ex.submit(run_pattern, cell, Cond("tt"), cyc, (3, 5))
        good, bad = good.result(), bad.result()
    assert good["reads"] == len(expected(cyc))
    assert good["mismatches"] == []
    beh = run_icarus(cell, cyc, tmp_path)
    assert good["bits"] == beh["bits"] == expected(cyc)      # all three agree
    assert bad["mismatches"], "a shorted storage node was not caught"
    assert all(m[2] == 3 and m[3] == 5 for m in bad["mismatches"])


def test_whole_array_extracted_pattern_and_fault():
    """kpex 2.5D RC of a whole flat array layout (8t_1w1r; bitlines, wordlines, rails and
    inter-cell coupling extracted), the full pattern at tt: no mismatch; the same netlist with
    cell (1, 2)'s storage node shorted to VSS fails, at that cell only. CI runs the 4x4 array
    from the same code (the 8x8 of every variant at tt/ff/ss is `make array`): one kpex run
    (cached in build/pex_array/ while the cell and the layout code are unchanged), then both
    simulations in parallel."""
    from flenbit.layout.array import pin_names
    from flenbit.pex import extract_array
    n = 4
    cell = make_cell("8t_1w1r")
    net, info = extract_array(cell, rows=n, cols=n)
    assert info["devices"] == n * n * len(cell.devices) and info["resistors"] > 0
    # the deck wires XARR by the extracted .subckt line, which is not the CDL's pin order
    _, ports = read_subckt(net)
    assert sorted(ports) == sorted(pin_names(cell, n, n)) and ports != pin_names(cell, n, n)
    cyc = patterns(cell, n, n)
    kw = dict(array_netlist=net, rows=n, cols=n)
    with ThreadPoolExecutor(2) as ex:
        good = ex.submit(run_pattern, cell, Cond("tt"), cyc, **kw)
        bad = ex.submit(run_pattern, cell, Cond("tt"), cyc, (1, 2), **kw)
        good, bad = good.result(), bad.result()
    assert good["reads"] == len(expected(cyc))
    assert good["mismatches"] == []
    assert good["bits"] == expected(cyc)
    assert bad["mismatches"], "a shorted storage node in the extracted array was not caught"
    assert all(m[2] == 1 and m[3] == 2 for m in bad["mismatches"])
