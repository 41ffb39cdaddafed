"""Transistor-level benches of the register-file macro (ngspice).

The macro netlist (flenbit.macro.assembly) is instantiated once as XRF; the bench drives only
CLK, the input pins and the supply, and loads every Q with a capacitor. A run is a list of
cycles; each cycle gives, per port tag, (address, enable, data bits or None). CLK rises at
(k + 1/2) T and falls at (k + 1) T; the inputs of cycle k change at T/4 after the rising edge
of cycle k-1 (hold T/4, setup 3T/4). Q of every read port is sampled at the end of each cycle
and compared with the behavioural Verilog (Icarus) on the same cycle list.
"""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice as ng
from ..benches import Cond
from . import assembly as A
from .verilog import run_icarus

BUILD = ng.BUILD / "macro"
QLOAD = 5e-15          # output load on every Q (F)


def checkerboard(m, inverse=False):
    return [[(r + c + int(inverse)) % 2 for c in range(m.cols)] for r in range(m.rows)]


def _idle(m):
    return {p.tag: (0, 0, [0] * m.cols if p.kind == "w" else None) for p in m.ports}


def patterns(m) -> list[dict]:
    """Checkerboard, inverse checkerboard and March C- through the write port and every read
    port. Each element is pipelined over the two ports: in one cycle the read port reads the
    next address while the write port writes the address read in the cycle before, so every
    read also runs beside a write of another row (the simultaneous use of the ports) and
    March's order per address (read before write) is kept."""
    w = next(p for p in m.ports if p.kind == "w")
    rps = [p for p in m.ports if p.kind == "r"]
    R = m.rows
    cyc = []

    def cycle(wr=None, rd=None, rport=None):
        c = _idle(m)
        if wr is not None:
            c[w.tag] = (wr[0], 1, list(wr[1]))
        if rd is not None:
            for p in (rps if rport is None else [rport]):
                c[p.tag] = (rd, 1, None)
        cyc.append(c)

    for inv in (False, True):
        pat = checkerboard(m, inv)
        for r in range(R + 1):            # write r while reading r-1 (all read ports)
            cycle((r, pat[r]) if r < R else None, r - 1 if r else None)
    zero, one = [0] * m.cols, [1] * m.cols
    for k, rp in enumerate(rps):
        for r in range(R):
            cycle((r, zero))
        for order, b in ((range(R), one), (range(R), zero),
                         (range(R - 1, -1, -1), one), (range(R - 1, -1, -1), zero)):
            order = list(order)
            for i in range(len(order) + 1):   # read order[i] while writing order[i-1]
                cycle((order[i - 1], b) if i else None, order[i] if i < len(order) else None, rp)
        for r in range(R):
            cycle(None, r)
    return cyc


@dataclass(frozen=True)
class Timing:
    period: float = 5e-9
    edge: float = 50e-12
    t0: float = 3e-9                    # power-on: VDD ramps from 0 over `ramp`, CLK low
    ramp: float = 1e-9

    def rise(self, k):
        return self.t0 + (k + 0.5) * self.period

    def change(self, k):               # inputs of cycle k become valid here
        return 0.0 if k == 0 else self.rise(k - 1) + self.period / 4

    def sample(self, k):
        return self.rise(k + 1) - 0.05 * self.period


def _pwl_levels(values, times, vdd, edge, ramp=0.0):
    s, prev = [], None
    for v, t in zip(values, times):
        v = vdd if v else 0.0
        if prev is None:
            s.append("0 0")
            s.append(f"{max(ramp, edge):.5g} {v:g}")
        elif v != prev:
            s += [f"{t:.5g} {prev:g}", f"{t + edge:.5g} {v:g}"]
        prev = v
    return "PWL(" + " ".join(s) + ")"


def _clock(n, tm: Timing, vdd, tail=0.0):
    s = ["0 0"]
    for k in range(n):
        a, b = tm.rise(k), tm.rise(k) + tm.period / 2
        s += [f"{a:.5g} 0", f"{a + tm.edge:.5g} {vdd:g}", f"{b:.5g} {vdd:g}", f"{b + tm.edge:.5g} 0"]
    return "PWL(" + " ".join(s) + ")"


def write_netlist(m) -> Path:
    sp, cd = A.netlists(m)
    BUILD.mkdir(parents=True, exist_ok=True)
    tag = m.top + ("_" + "_".join(m.faults) if m.faults else "")
    p = BUILD / f"{tag}.spice"
    p.write_text(sp)
    (BUILD / f"{tag}.cdl").write_text(cd)
    return p


def input_sources(m, cycles, tm: Timing, vdd) -> list[str]:
    n = len(cycles)
    times = [tm.change(k) for k in range(n)]
    lines = [f"VCLK CLK 0 {_clock(n, tm, vdd)}"]
    for p in m.ports:
        for i in range(m.abits):
            vals = [(cy[p.tag][0] >> i) & 1 for cy in cycles]
            lines.append(f"V{p.pin('ADDR', i)} {p.pin('ADDR', i)} 0 {_pwl_levels(vals, times, vdd, tm.edge, tm.ramp)}")
        vals = [int(cy[p.tag][1]) for cy in cycles]
        lines.append(f"V{p.pin('EN')} {p.pin('EN')} 0 {_pwl_levels(vals, times, vdd, tm.edge, tm.ramp)}")
        for c in range(m.cols):
            pin = A.data_pin(m, p, c)
            if p.kind == "w":
                vals = [cy[p.tag][2][c] for cy in cycles]
                lines.append(f"V{pin} {pin} 0 {_pwl_levels(vals, times, vdd, tm.edge, tm.ramp)}")
            else:
                lines.append(f"CL{pin} {pin} 0 {QLOAD:g}")
    return lines


def ic_line(m, q=0, vdd=1.2):
    a = []
    for r in range(m.rows):
        for c in range(m.cols):
            a.append(f"v(xrf.xc{r}_{c}.q)={q * vdd:g} v(xrf.xc{r}_{c}.qb)={(1 - q) * vdd:g}")
    return ".ic " + " ".join(a)


def power_on(c: Cond, tm: Timing) -> str:
    return f"PWL(0 0 {tm.ramp:.4g} {c.vdd:g})"


def head(m, netlist: Path, c: Cond, vdd_src: str | None = None) -> str:
    """Macro instance and supply. The run starts from all nodes at 0 (`uic`) and ramps VDD:
    the power-on of the macro, with CLK low (no wordline may rise)."""
    return (f"* Flenbit macro bench {m.top} ({c.tag})\n" + ng.model_lines(c.corner)
            + f".temp {c.temp:g}\n" + f'.include "{netlist}"\n'
            + f"VDD VDD 0 {vdd_src or f'{c.vdd:g}'}\n"
            + f"XRF {' '.join('0' if p == 'VSS' else p for p in m.pins)} {m.top}\n")


def pattern_deck(m, cycles, c: Cond, tm: Timing, netlist: Path) -> str:
    n = len(cycles)
    lines = input_sources(m, cycles, tm, c.vdd)
    ctl = [".control", f"tran {tm.period / 100:.4g} {tm.rise(n):.5g} uic"]
    echo = []
    for k in range(n):
        for p in m.ports:
            if p.kind == "r":
                for col in range(m.cols):
                    nm = f"q{k}_{p.tag}_{col}".lower()
                    ctl.append(f"meas tran {nm} FIND v({A.data_pin(m, p, col)}) AT={tm.sample(k):.6g}")
                    echo.append(f"echo FIG {nm} = $&{nm}")
    ctl += echo + [".endc", ".end"]
    return head(m, netlist, c, power_on(c, tm)) + "\n".join(lines) + "\n" + "\n".join(ctl) + "\n"


def run_pattern(m, c: Cond = Cond(), cycles=None, tm: Timing = Timing(), check_verilog=True,
                tag="pattern") -> dict:
    """Run the cycle list at transistor level and compare every read with Icarus.
    Returns {'cycles', 'bits_compared', 'mismatches': [(k, port, col, expected, got)],
    'seconds'}."""
    cycles = cycles or patterns(m)
    netlist = write_netlist(m)
    t0 = time.time()
    rtag = f"{m.top}_{tag}_{c.tag}" + ("_" + "_".join(m.faults) if m.faults else "")
    out, rd = ng.run(pattern_deck(m, cycles, c, tm, netlist), rtag, timeout=7200)
    secs = time.time() - t0
    names = [f"q{k}_{p.tag}_{col}".lower() for k in range(len(cycles)) for p in m.ports
             if p.kind == "r" for col in range(m.cols)]
    f = ng.figures(out, names, rtag)
    ng.cleanup(rd)
    beh = run_icarus(m, cycles, BUILD / "icarus" / rtag)
    mism, n = [], 0
    for k in range(len(cycles)):
        for p in m.ports:
            if p.kind != "r":
                continue
            exp = beh[(k, p.tag)]
            for col in range(m.cols):
                if exp[col] is None:
                    continue                   # X before the first read
                got = int(f[f"q{k}_{p.tag}_{col}".lower()] > c.vdd / 2)
                n += 1
                if got != exp[col]:
                    mism.append((k, p.tag, col, exp[col], got))
    return {"cycles": len(cycles), "bits_compared": n, "mismatches": mism, "seconds": secs}
