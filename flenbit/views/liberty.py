"""Liberty of the 8x8 array per corner, from our own ngspice characterisation.

The block is the behavioural array of flenbit/verilog.py (`<cell>_array8x8`): per access port
i, WL<i>[7:0] (rows), write ports WE<i> and D<i>[7:0], read ports Q<i>[7:0]. Every figure is
measured on the transistor-level 8x8 array (flenbit/array.py's bench: precharge PMOS 1u/0.13u,
ideal write-driver switches, 50 ps input edges):

- read delay WL<i> -> Q<i> (combinational, non-unate arc): WL rising through VDD/2 until the
  read bitline of a discharging column falls through the sense threshold VDD/2 (row 0, the
  other columns hold the opposite value). Output transition: that bitline's 80 % -> 20 % fall.
  (The sense amplifier is not part of the array: Q is the bitline at the sense threshold.)
- write time: WL rising through VDD/2 until Q and QB of the written cell cross, worst of a
  0->1 and a 1->0 write. Used as min_pulse_width_high on WL<i> and as the setup of D<i> / WE<i>
  to WL<i> falling (data must be on the bitlines a write time before the wordline closes).
- pin capacitance: charge drawn by a 50 ps ramp of one wordline (WL) or one write bitline (D),
  the rest of the array holding, divided by VDD.
- leakage: hold power of the whole array from VDD, wordlines low, every bitline at VDD.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import ngspice as ng
from ..array import COLS, ROWS, Cycle, Timing, _ports, array_deck
from ..benches import Cond, _head, discharging_q
from ..cell import Cell
from ..netlist import flat_instance

# Kit-consistent corners (names of the kit's sg13g2_stdcell liberty files).
CORNERS = {
    "tt": ("tt", 1.20, 25.0, "typ_1p20V_25C"),
    "ff": ("ff", 1.32, -40.0, "fast_1p32V_m40C"),
    "ss": ("ss", 1.08, 125.0, "slow_1p08V_125C"),
}
TM = Timing(period=8e-9, pch_end=1.0e-9, wl_on=1.4e-9, wl_off=7.0e-9, sample=6.9e-9)


def corner_cond(corner: str) -> Cond:
    mos, vdd, temp, _ = CORNERS[corner]
    return Cond(mos, vdd, temp)


def _timing_cycles(cell):
    """For each write port: write row 0 with 1010.., read it through every read port, write
    the inverse, read again. Initial state is all 0, so column 0 flips 0->1 then 1->0."""
    wports, rports = _ports(cell)
    d1 = tuple((c + 1) % 2 for c in range(COLS))
    d2 = tuple(1 - b for b in d1)
    cyc = []
    for wp in wports:
        for d in (d1, d2):
            cyc.append(Cycle("w", wp, 0, d))
            cyc += [Cycle("r", rp, 0, d) for rp in rports]
    return cyc


def timing_deck(cell: Cell, c: Cond):
    cyc = _timing_cycles(cell)
    deck = array_deck(cell, cyc, c, TM)
    deck = deck[:deck.index(".control")]
    vdd = c.vdd
    meas, names = [], []
    wsign = {}
    for k, cy in enumerate(cyc):
        t0 = k * TM.period
        wl = f"v(wl{cy.port}_0)"
        if cy.op == "w":
            n = f"tw{k}"
            dirn = "RISE" if cy.data[0] == 1 else "FALL"
            meas.append(f"meas tran {n} TRIG {wl} VAL={vdd / 2:g} TD={t0:.4g} RISE=1 "
                        f"TARG v(dq) VAL=0 TD={t0:.4g} {dirn}=1")
            names.append(n)
            wsign[n] = cy.port
        else:
            p = cell.access[cy.port]
            dis = discharging_q(cell, p)
            col = next(i for i, b in enumerate(cy.data) if b == dis)
            bl = f"v(bl{cy.port}_{col})"
            n = f"tr{k}"
            meas.append(f"meas tran {n} TRIG {wl} VAL={vdd / 2:g} TD={t0:.4g} RISE=1 "
                        f"TARG {bl} VAL={vdd / 2:g} TD={t0:.4g} FALL=1")
            meas.append(f"meas tran s{k} TRIG {bl} VAL={0.8 * vdd:g} TD={t0:.4g} FALL=1 "
                        f"TARG {bl} VAL={0.2 * vdd:g} TD={t0:.4g} FALL=1")
            names += [n, f"s{k}"]
    ctl = [".control", f"tran 20p {len(cyc) * TM.period:.5g}", "let dq = v(C0_0_q) - v(C0_0_qb)"] + meas
    ctl += [f"echo FIG {n} = $&{n}" for n in names] + [".endc", ".end"]
    return deck + "\n".join(ctl) + "\n", cyc, names


def cap_leak_deck(cell: Cell, c: Cond):
    """Hold array; leakage first, then one 50 ps ramp per wordline / write bitline of row/col 0."""
    vdd, edge = c.vdd, 50e-12
    wports, _ = _ports(cell)
    lines, drive = [], []
    t = 1.5e-9
    for r in range(ROWS):
        for col in range(COLS):
            m = {"VDD": "vdd", "VSS": "0"}
            for i, p in enumerate(cell.access):
                m[p.wl] = f"wl{i}_{r}"
                m[p.bl] = f"bl{i}_{col}" if col == 0 else "vdd"
                if p.blb:
                    m[p.blb] = f"blb{i}_{col}" if col == 0 else "vdd"
            lines += flat_instance(cell, f"C{r}_{col}", m)
    srcs = []
    for i, p in enumerate(cell.access):
        for r in range(ROWS):
            if r == 0:
                lines.append(f"VWL{i}_0 wl{i}_0 0 PWL(0 0 {t:.4g} 0 {t + edge:.4g} {vdd:g} "
                             f"{t + 3e-10:.4g} {vdd:g} {t + 3e-10 + edge:.4g} 0)")
                drive.append((f"cwl{i}", f"VWL{i}_0", t))
                t += 1e-9
            else:
                lines.append(f"VWL{i}_{r} wl{i}_{r} 0 0")
        for b, nm in ((p.bl, f"bl{i}_0"), (p.blb, f"blb{i}_0")):
            if not b:
                continue
            src = f"VB{nm}"
            srcs.append(src)
            if i in wports and b == p.bl:
                lines.append(f"{src} {nm} 0 PWL(0 {vdd:g} {t:.4g} {vdd:g} {t + edge:.4g} 0 "
                             f"{t + 3e-10:.4g} 0 {t + 3e-10 + edge:.4g} {vdd:g})")
                drive.append((f"cbl{i}", src, t))
                t += 1e-9
            else:
                lines.append(f"{src} {nm} 0 {vdd:g}")
    ics = " ".join(f"v(C{r}_{col}_q)=0 v(C{r}_{col}_qb)={vdd:g}" for r in range(ROWS) for col in range(COLS))
    ileak = " + ".join(["i(VDD)"] + [f"i({s})" for s in srcs])
    meas = [f"let itot = {ileak}", "meas tran ileak AVG itot FROM=0.8n TO=1.4n"]
    names = ["ileak"]
    for n, src, t0 in drive:
        meas.append(f"meas tran {n} INTEG i({src}) FROM={t0 - 2e-11:.4g} TO={t0 + edge + 1.5e-10:.4g}")
        names.append(n)
    ctl = [".control", f"tran 10p {t + 1e-9:.4g}"] + meas + [f"echo FIG {n} = $&{n}" for n in names]
    deck = (_head("8x8 array pin capacitance and leakage", c) + "\n".join(lines) + "\n.ic " + ics
            + "\n" + "\n".join(ctl + [".endc", ".end"]) + "\n")
    return deck, names


@dataclass
class Figures:
    corner: str
    vdd: float
    temp: float
    read_delay: dict       # read port -> s
    read_slew: dict        # read port -> s (bitline 80->20 %)
    write_time: dict       # write port -> s (worst of 0->1 and 1->0)
    wl_cap: dict           # port -> F
    d_cap: dict            # write port -> F
    leakage: float         # W
    seconds: float = 0.0


def characterise(cell: Cell, corner: str) -> Figures:
    import time
    t0 = time.time()
    c = corner_cond(corner)
    deck, cyc, names = timing_deck(cell, c)
    tag = f"{cell.name}_lib_{corner}"
    out, rd = ng.run(deck, tag + "_t", timeout=1800)
    f = ng.figures(out, names, tag)
    ng.cleanup(rd)
    rdel, rslew, wt = {}, {}, {}
    for k, cy in enumerate(cyc):
        if cy.op == "w":
            wt[cy.port] = max(wt.get(cy.port, 0.0), f[f"tw{k}"])
        else:
            rdel[cy.port] = max(rdel.get(cy.port, 0.0), f[f"tr{k}"])
            rslew[cy.port] = max(rslew.get(cy.port, 0.0), f[f"s{k}"])
    deck2, names2 = cap_leak_deck(cell, c)
    out, rd = ng.run(deck2, tag + "_c", timeout=1800)
    g = ng.figures(out, names2, tag)
    ng.cleanup(rd)
    wl_cap = {i: abs(g[f"cwl{i}"]) / c.vdd for i in range(len(cell.access))}
    d_cap = {i: abs(g[f"cbl{i}"]) / c.vdd for i in _ports(cell)[0]}
    return Figures(corner, c.vdd, c.temp, rdel, rslew, wt, wl_cap, d_cap,
                   abs(g["ileak"]) * c.vdd, time.time() - t0)


# ---------------------------------------------------------------- writer
def _ns(s):
    return f"{s * 1e9:.4f}"


def _pf(f):
    return f"{f * 1e12:.6f}"


def liberty(cell: Cell, fig: Figures, area: float | None = None) -> str:
    from ..array import COLS as NC, ROWS as NR
    wports, rports = _ports(cell)
    name = f"{cell.name}_array{NR}x{NC}"
    kit = CORNERS[fig.corner][3]
    lib = f"{name}_{fig.corner}"
    L = [f"/* {name}: Flenbit {cell.variant} 8x8 array, corner {fig.corner} ({fig.vdd:g} V, "
         f"{fig.temp:g} C; kit corner {kit}).",
         "   Generated by `python -m flenbit liberty` from ngspice runs of the transistor-level",
         "   array (see flenbit/views/liberty.py for what each figure means). Do not edit. */",
         f"library ({lib}) {{",
         "  delay_model : table_lookup;", "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";",
         "  current_unit : \"1uA\";", "  capacitive_load_unit (1,pf);",
         "  leakage_power_unit : \"1nW\";", "  pulling_resistance_unit : \"1kohm\";",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
         "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;",
         f"  nom_process : 1;", f"  nom_voltage : {fig.vdd:g};", f"  nom_temperature : {fig.temp:g};",
         f"  operating_conditions ({fig.corner}) {{", "    process : 1;",
         f"    temperature : {fig.temp:g};", f"    voltage : {fig.vdd:g};", "  }",
         f"  default_operating_conditions : {fig.corner};",
         f"  type (rows{NR}) {{", "    base_type : array;", "    data_type : bit;",
         f"    bit_width : {NR};", f"    bit_from : {NR - 1};", "    bit_to : 0;",
         "    downto : true;", "  }",
         f"  type (cols{NC}) {{", "    base_type : array;", "    data_type : bit;",
         f"    bit_width : {NC};", f"    bit_from : {NC - 1};", "    bit_to : 0;",
         "    downto : true;", "  }",
         f"  cell ({name}) {{"]
    if area:
        L.append(f"    area : {area:.4f};")
    L += ["    dont_touch : true;", "    dont_use : true;",
          f"    cell_leakage_power : {fig.leakage * 1e9:.6f};"]

    def scalar(kind, v):
        return [f"        {kind} (scalar) {{ values (\"{_ns(v)}\"); }}"]

    for i, p in enumerate(cell.access):
        L += [f"    bus (WL{i}) {{", f"      bus_type : rows{NR};", "      direction : input;",
              f"      capacitance : {_pf(fig.wl_cap[i])};"]
        if i in wports:
            L += ["      clock : true;",
                  f"      min_pulse_width_high : {_ns(fig.write_time[i])};"]
        L.append("    }")
        if i in wports:
            for pin, cap in ((f"WE{i}", None), (f"D{i}", fig.d_cap[i])):
                if pin.startswith("WE"):
                    L += [f"    pin ({pin}) {{", "      direction : input;", "      capacitance : 0;"]
                else:
                    L += [f"    bus ({pin}) {{", f"      bus_type : cols{NC};", "      direction : input;",
                          f"      capacitance : {_pf(cap)};"]
                L += ["      timing () {", f"        related_bus_pins : \"WL{i}\";",
                      "        timing_type : setup_falling;"]
                L += scalar("rise_constraint", fig.write_time[i]) + scalar("fall_constraint", fig.write_time[i])
                L += ["      }", "    }"]
        if i in rports:
            L += [f"    bus (Q{i}) {{", f"      bus_type : cols{NC};", "      direction : output;",
                  "      timing () {", f"        related_bus_pins : \"WL{i}\";",
                  "        timing_sense : non_unate;", "        timing_type : combinational;"]
            for k in ("cell_rise", "cell_fall"):
                L += scalar(k, fig.read_delay[i])
            for k in ("rise_transition", "fall_transition"):
                L += scalar(k, fig.read_slew[i])
            L += ["      }", "    }"]
    L += ["  }", "}"]
    return "\n".join(L) + "\n"


def write_liberty(variants, corners=("tt", "ff", "ss"), workers=None, log=print) -> list:
    """Characterise every (variant, corner) in parallel and write
    cells/<variant>/<name>_array8x8_<corner>.lib; returns [(variant, Figures, path)]."""
    import os
    from concurrent.futures import ThreadPoolExecutor

    from ..cell import make_cell
    from ..generate import CELLS
    from .lef import array_size

    jobs = [(v, c) for v in variants for c in corners]

    def one(job):
        v, corner = job
        cell = make_cell(v)
        fig = characterise(cell, corner)
        w, h = array_size(cell)
        p = CELLS / v / f"{cell.name}_array8x8_{corner}.lib"
        p.write_text(liberty(cell, fig, w * h))
        return v, fig, p

    out = []
    with ThreadPoolExecutor(workers or min(len(jobs), os.cpu_count() or 2)) as ex:
        for v, fig, p in ex.map(one, jobs):
            log(f"wrote {p} ({fig.seconds:.0f} s)")
            out.append((v, fig, p))
    return out
