"""Behavioural Verilog of the register-file macro and an Icarus run of a cycle list.

Semantics (per port, on the rising edge of CLK):
- write port W: if WEN, mem[WADDR] <= D.
- read port R (or Rk): if REN, Q <= mem[RADDR] (the value before this edge's write);
  Q holds the last read otherwise, and is X before the first read.
- read during write of the same address in one cycle: that read port's Q is X (the bitline
  sees the cell while it flips); the write completes. Different addresses never interact.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path


def macro_verilog(m) -> str:
    """Verilog module named like the macro's top subcircuit."""
    ab, C = m.abits, m.cols
    io = ["    input  wire CLK"]
    for p in m.ports:
        io.append(f"    input  wire [{ab - 1}:0] {p.tag}ADDR")
        io.append(f"    input  wire {p.tag}EN")
        if p.kind == "w":
            io.append(f"    input  wire [{C - 1}:0] D")
        else:
            io.append(f"    output reg  [{C - 1}:0] {vq(p)}")
    w = next(p for p in m.ports if p.kind == "w")
    body = [f"// {m.top}: behavioural model of the Flenbit {m.variant} register file "
            f"{m.rows}x{m.cols} (generated)", "`timescale 1ns/1ps", f"module {m.top} (",
            ",\n".join(io), ");", f"  reg [{C - 1}:0] mem [0:{m.rows - 1}];"]
    for p in m.ports:
        if p.kind == "r":
            body.append(f"  initial {vq(p)} = {{{C}{{1'bx}}}};")
    body.append("  always @(posedge CLK) begin")
    for p in m.ports:
        if p.kind == "r":
            body.append(f"    if ({p.tag}EN) {vq(p)} <= ({w.tag}EN && {w.tag}ADDR == {p.tag}ADDR) ? "
                        f"{{{C}{{1'bx}}}} : mem[{p.tag}ADDR];")
    body.append(f"    if ({w.tag}EN) mem[{w.tag}ADDR] <= D;")
    body += ["  end", "endmodule"]
    return "\n".join(body) + "\n"


def vq(p) -> str:
    return "Q" if p.tag == "R" else f"Q{p.tag[1:]}"


def testbench(m, cycles) -> str:
    """cycles: list of dicts port-tag -> (addr, en, data-bits or None). Prints, after every
    rising edge, `Q <k> <port> <bits, column 0 first>`."""
    ab, C = m.abits, m.cols
    decl, conn = ["  reg CLK = 0;"], [".CLK(CLK)"]
    for p in m.ports:
        decl += [f"  reg [{ab - 1}:0] {p.tag}ADDR = 0;", f"  reg {p.tag}EN = 0;"]
        conn += [f".{p.tag}ADDR({p.tag}ADDR)", f".{p.tag}EN({p.tag}EN)"]
        if p.kind == "w":
            decl.append(f"  reg [{C - 1}:0] D = 0;")
            conn.append(".D(D)")
        else:
            decl.append(f"  wire [{C - 1}:0] {vq(p)};")
            conn.append(f".{vq(p)}({vq(p)})")
    steps = []
    for k, cy in enumerate(cycles):
        s = []
        for p in m.ports:
            addr, en, data = cy[p.tag]
            s.append(f"{p.tag}ADDR = {ab}'d{addr}; {p.tag}EN = {int(en)};")
            if p.kind == "w":
                bits = "".join(str(b) for b in reversed(data))
                s.append(f"D = {C}'b{bits};")
        s.append("#5 CLK = 1; #1")
        for p in m.ports:
            if p.kind == "r":
                s.append(f'$display("Q {k} {p.tag} %b", {vq(p)});')
        s.append("#4 CLK = 0;")
        steps.append("    " + " ".join(s))
    return "\n".join(["`timescale 1ns/1ps", "module tb;", *decl,
                      f"  {m.top} dut ({', '.join(conn)});", "  initial begin", *steps,
                      '    $display("DONE");', "    $finish;", "  end", "endmodule"]) + "\n"


def run_icarus(m, cycles, workdir: Path) -> dict:
    """{(k, port tag): tuple of bits per column, None for X} after each cycle's rising edge."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog not found on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "macro.v").write_text(macro_verilog(m))
    (workdir / "tb.v").write_text(testbench(m, cycles))
    p = subprocess.run(["iverilog", "-g2012", "-o", "sim", "tb.v", "macro.v"], cwd=workdir,
                       capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog failed: {p.stderr}")
    p = subprocess.run(["vvp", "-n", "sim"], cwd=workdir, capture_output=True, text=True,
                       timeout=300)
    if "DONE" not in p.stdout:
        raise RuntimeError(f"Icarus run did not finish: {p.stdout[-500:]} {p.stderr[-500:]}")
    out = {}
    for ln in p.stdout.splitlines():
        if ln.startswith("Q "):
            _, k, tag, b = ln.split()
            out[(int(k), tag)] = tuple(int(ch) if ch in "01" else None for ch in reversed(b))
    return out
