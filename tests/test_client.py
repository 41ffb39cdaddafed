"""Client of the register-file macro (issue 12), fast form: the sample logger with the macro's
Verilog model gives the expected samples (RTL), and the flow's netlist/DEF helpers map the
macro pins right. The full flow (synthesis, OpenROAD, OpenSTA at ss, DRC, LVS, gate-level
simulation) is `python -m flenbit.client` (reports/client.md)."""
from __future__ import annotations

from conftest import require

from flenbit.client import flow as F
from flenbit.macro import assembly as A


def test_sample_logger_rtl_with_macro_model(tmp_path):
    """Planted: a macro model whose write drops bit 0 of D gives other samples."""
    require("iverilog", "vvp")
    m = A.build("8t_1w1r", 4, 4)
    r = F.gate_sim(m, tmp_path / "ok", None, rtl=True)
    assert r["ok"] and r["got"] == [3, 8, 13, 2], r
    bad = tmp_path / "bad_model.v"
    bad.write_text(F.views("8t_1w1r", 4, 4)["v"].read_text()
                   .replace("mem[WADDR] <= D;", "mem[WADDR] <= D & ~4'b1;"))
    r = F.gate_sim(m, tmp_path / "bad", None, rtl=True, model=bad)
    assert not r["ok"] and r["got"] != r["expected"], r


def test_verilog_to_cdl_maps_macro_buses(tmp_path):
    """A gate-level instance with bus connections becomes an X card in the macro's CDL pin order
    (bus bit i -> pin <bus><i>); planted: a reversed bus is seen."""
    m = A.build("8t_1w1r", 4, 4)
    v = tmp_path / "n.v"
    v.write_text(f"""module sample_logger_4x4 (clk, a, VDD, VSS);
  input clk; input [1:0] a; inout VDD; inout VSS;
  {m.top} u_rf (.CLK(clk), .WADDR({{ \\a[1] , \\a[0] }}), .WEN(w), .D({{ d3, d2, d1, d0 }}),
    .RADDR({{ \\a[1] , \\a[0] }}), .REN(r), .Q({{ q3, q2, q1, q0 }}), .VDD(VDD), .VSS(VSS));
endmodule
""")
    mc = tmp_path / "m.cdl"
    mc.write_text(f".SUBCKT {m.top} " + " ".join(m.pins) + f"\n.ENDS {m.top}\n")
    out = F.verilog_to_cdl(m, v, tmp_path / "n.cdl", mc).read_text()
    card = [ln for ln in out.splitlines() if ln.startswith("Xu_rf")][0].split()
    nets = dict(zip(m.pins, card[1:-1]))
    assert nets["WADDR0"] == "a[0]" and nets["WADDR1"] == "a[1]", card
    assert [nets[f"D{i}"] for i in range(4)] == ["d0", "d1", "d2", "d3"], card
    assert [nets[f"Q{i}"] for i in range(4)] == ["q0", "q1", "q2", "q3"], card
    assert nets["VDD"] == "VDD" and card[-1] == m.top
    rev = v.read_text().replace("{ d3, d2, d1, d0 }", "{ d0, d1, d2, d3 }")
    v.write_text(rev)
    card = [ln for ln in F.verilog_to_cdl(m, v, tmp_path / "n2.cdl", mc).read_text().splitlines()
            if ln.startswith("Xu_rf")][0].split()
    assert dict(zip(m.pins, card[1:-1]))["D0"] == "d3"
