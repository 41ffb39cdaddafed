"""Liberty (NLDM) of the 8x8 array per corner, from our own ngspice characterisation.

What the Liberty block is. The cell is the behavioural array of flenbit/verilog.py
(`<cell>_array8x8`): per access port i, WL<i>[7:0] (rows), for a write port WE<i> and D<i>[7:0],
for a read port Q<i>[7:0]. Its pins are NOT those of the LEF/GDS array (bare wordlines and
bitlines, `WWL_3`, `WBL_5`, ...): the Liberty block is the transistor-level 8x8 array plus the
bench elements below, which exist only in this characterisation bench (no periphery is part of
the layout):

- precharge: one PMOS 1u/0.13u per bitline of every port (gate `pchb<i>`, a bench clock that is
  not a Liberty pin), on before each access and off from before the wordline rises;
- write driver per write port and column (`DRIVER` below): D -> INV -> INV -> transmission gate
  -> BL and D -> INV -> transmission gate -> BLB; the gates are enabled by WE (NMOS) and by a
  local inverter of WE (PMOS). With WE low the bitlines float (precharged);
- Q<i>[c] is the read bitline of column c itself, taken at the sense threshold VDD/2: there is
  no sense amplifier. The output load of the delay tables is a capacitor on that bitline.

Every number written is measured by ngspice on that netlist at the corner (kit models
mos_tt/ff/ss; VDD and temperature in CORNERS):

- read arc WL<i> -> Q<i> (combinational, non_unate): NLDM 3x3 tables, index_1 = WL input
  transition (20-80 %, linear ramp of slew/0.6), index_2 = load capacitance on Q. Delay: WL
  rising through VDD/2 until the bitline of a discharging column falls through VDD/2 (row 0;
  the other rows hold the non-discharging value, the slower case). Transition: that bitline's
  80 -> 20 % fall. The array only ever discharges a bitline on a read, so the same tables are
  used for cell_rise/cell_fall and rise/fall_transition.
- write constraints (all edges at NOM_SLEW), each found by a parallel bisection to RES on the
  array, per polarity (write 1 over 0, write 0 over 1), "fails" meaning the written cell does
  not hold the new value at the end:
  D setup_falling to WL: D switches from old to new data x before WL falls; smallest x that
  writes. D hold_falling: D switches back y after WL falls; smallest y that keeps the data
  (negative: the data may leave before WL falls). WE setup_falling: WE rises x before WL falls
  (bitlines precharged until then); smallest x that writes. WE hold_falling: the next write
  (other data, WE off WE_GAP before WL falls, D changed meanwhile) turns WE on y after WL falls;
  smallest y that keeps the data (negative: WE may reopen before WL has closed). WE
  hold_rising: WE rises with WL (bitlines precharged until then) and falls y after WL rises;
  smallest y that writes (WE rising earlier pre-drives the bitlines, which then keep the data
  while floating, and only makes the write easier). The WE figures take the worse polarity. WL
  min_pulse_width_high: shortest WL pulse (at VDD/2) that writes with D and WE set up.
  Why D is constrained to the falling edge of WL and not the rising one: the write is
  level-sensitive (the row stores D while WL and WE are high), so the data on the bitlines
  when WL closes wins; a rising-edge setup/hold on D would only restate the pulse width the
  bench happened to use. WE has one arc to each edge: it must be up before WL closes and stay
  up long enough after WL opens.
- pin capacitance: charge drawn from the source of one pin (one WL row, one D bit, the WE of a
  port with its 8 column drivers) during a NOM_SLEW ramp, divided by VDD; rising and falling
  edges separately.
- leakage: the whole block in hold (WL and WE low, bitlines precharged): cells, precharge and
  write drivers, from every supply.
"""
from __future__ import annotations

import json
import time
from dataclasses import asdict, dataclass, field

from .. import ngspice as ng
from ..array import COLS, ROWS, _cell_netmap, _ports
from ..benches import Cond, _head, discharging_q
from ..cell import Cell
from ..netlist import flat_instance

# corner -> (models, VDD, temperature C, note). ff/ss are the kit's sg13g2_stdcell liberty
# corners (fast_1p32V_m40C, slow_1p08V_125C); tt is 1.20 V at 27 C as the issue asks (the kit's
# stdcell typ library, typ_1p20V_25C, is at 25 C).
CORNERS = {
    "tt": ("tt", 1.20, 27.0, "typical, 27 C (kit stdcell typ_1p20V_25C is at 25 C)"),
    "ff": ("ff", 1.32, -40.0, "kit stdcell fast_1p32V_m40C"),
    "ss": ("ss", 1.08, 125.0, "kit stdcell slow_1p08V_125C"),
}
SLEWS = (0.02e-9, 0.08e-9, 0.32e-9)    # index_1: WL input transition (20-80 %), s
LOADS = (1e-15, 4e-15, 16e-15)         # index_2: capacitance on Q (the read bitline), F
NOM_SLEW = SLEWS[1]                    # edges of the constraint, pulse-width and C benches
RES = 1e-12                            # bisection resolution, s
TSTEP = "10p"                          # transient step (= largest internal step): read, C
TSTEP_W = "20p"                        # write benches (pass/fail; same thresholds as 10p)
PCH_W = 1.0                            # precharge PMOS width, um (as flenbit/array.py)
# write driver per column (W in um, L = 0.13 um): (nmos W, pmos W)
DRIVER = {"inv_d": (0.5, 1.0), "buf_bl": (1.0, 2.0), "inv_blb": (1.0, 2.0),
          "inv_we": (0.5, 1.0), "tg": (1.0, 2.0)}


def corner_cond(corner: str) -> Cond:
    mos, vdd, temp, _ = CORNERS[corner]
    return Cond(mos, vdd, temp)


def _ramp(slew: float) -> float:
    """Full-swing duration of a linear ramp whose 20-80 % time is `slew`."""
    return slew / 0.6


def _t(s: float) -> str:
    return f"{s * 1e12:.3f}p"


def _pwl(v0: float, edges, vdd: float, ramp: float) -> str:
    """PWL from level v0 (0/1) through `edges`: [(t50, level)], linear ramps of `ramp` centred
    on t50. Two edges closer than a ramp make a triangle whose 50 % crossings stay at t50."""
    pts = [(0.0, v0 * vdd)]
    lv = v0
    edges = sorted(edges, key=lambda e: e[0])     # stable: a zero-width pulse keeps its order
    k = 0
    while k < len(edges):
        t, new = edges[k]
        if new == lv:
            k += 1
            continue
        nxt = edges[k + 1] if k + 1 < len(edges) else None
        if nxt is not None and nxt[1] != new and nxt[0] - t < ramp:   # short pulse: triangle
            w = nxt[0] - t
            peak = vdd / 2 + (w / 2) * vdd / ramp
            vp = peak if new else vdd - peak
            pts += [(t - ramp / 2, lv * vdd), ((t + nxt[0]) / 2, vp), (nxt[0] + ramp / 2, lv * vdd)]
            k += 2
            continue
        pts += [(t - ramp / 2, lv * vdd), (t + ramp / 2, new * vdd)]
        lv = new
        k += 1
    out, last = [], -1.0
    for t, v in pts:
        t = max(t, last + 1e-13) if out else t
        out.append(f"{_t(t)} {v:.4g}")
        last = t
    return "PWL(" + " ".join(out) + ")"


# ---------------------------------------------------------------- the characterised block
def _mos(name, d, g, s, kind, w):
    model, bulk = ("sg13_lv_nmos", "0") if kind == "n" else ("sg13_lv_pmos", "vddw")
    return f"X{name} {d} {g} {s} {bulk} {model} w={w:g}u l=0.13u ng=1"


def _inv(name, a, y, size):
    wn, wp = DRIVER[size]
    return [_mos(name + "n", y, a, "0", "n", wn), _mos(name + "p", y, a, "vddw", "p", wp)]


def _tg(name, a, b, en, enb):
    wn, wp = DRIVER["tg"]
    return [_mos(name + "n", b, en, a, "n", wn), _mos(name + "p", b, enb, a, "p", wp)]


def driver_lines(i: int, col: int, d: str, we: str, blb: bool = True) -> list[str]:
    """Write driver of port i, column col (supply vddw): D -> inv_d -> buf_bl -> TG -> BL and
    buf_bl -> inv_blb -> TG -> BLB, the gates enabled by WE and a local inverter of WE."""
    k = f"{i}_{col}"
    L = _inv(f"WD{k}_a", d, f"wdn{k}", "inv_d") + _inv(f"WD{k}_b", f"wdn{k}", f"wdd{k}", "buf_bl")
    L += _inv(f"WD{k}_w", we, f"web{k}", "inv_we")
    L += _tg(f"WD{k}_t", f"wdd{k}", f"bl{i}_{col}", we, f"web{k}")
    if blb:
        L += _inv(f"WD{k}_c", f"wdd{k}", f"wdx{k}", "inv_blb")
        L += _tg(f"WD{k}_u", f"wdx{k}", f"blb{i}_{col}", we, f"web{k}")
    return L


def block_deck(cell: Cell, c: Cond, title: str, init, src: dict, control: list[str],
               we_per_col: bool = False, extra: list[str] = ()) -> str:
    """The characterised block with its bench sources. init[r][col]: stored Q. `src`: net ->
    source value (DC number or PWL string); undriven inputs idle: WL, WE 0, D 1, precharge
    on (pchb 0). Supplies: vdd (cells), vddp (precharge), vddw (write drivers)."""
    vdd = c.vdd
    wports, _ = _ports(cell)
    L = [f"VDDP vddp 0 {vdd:g}", f"VDDW vddw 0 {vdd:g}"]
    for r in range(ROWS):
        for col in range(COLS):
            L += flat_instance(cell, f"C{r}_{col}", _cell_netmap(cell, r, col))
    nets = {}
    for i, p in enumerate(cell.access):
        nets[f"pchb{i}"] = 0.0
        for r in range(ROWS):
            nets[f"wl{i}_{r}"] = 0.0
        for col in range(COLS):
            for b, tag in ((p.bl, "bl"), (p.blb, "blb")):
                if b:
                    L.append(f"XPC{i}{tag}_{col} {tag}{i}_{col} pchb{i} vddp vddp sg13_lv_pmos "
                             f"w={PCH_W:g}u l=0.13u ng=1")
        if i in wports:
            if not we_per_col:
                nets[f"we{i}"] = 0.0
            for col in range(COLS):
                we = f"we{i}_{col}" if we_per_col else f"we{i}"
                if we_per_col:
                    nets[we] = 0.0
                nets[f"d{i}_{col}"] = vdd
                L += driver_lines(i, col, f"d{i}_{col}", we, bool(p.blb))
    unknown = set(src) - set(nets)
    if unknown:
        raise ValueError(f"sources for unknown nets {sorted(unknown)}")
    nets.update(src)
    L += [f"V_{n} {n} 0 {v if isinstance(v, str) else f'{v:g}'}" for n, v in nets.items()]
    ics = " ".join(f"v(C{r}_{col}_q)={vdd * init[r][col]:g} v(C{r}_{col}_qb)={vdd * (1 - init[r][col]):g}"
                   for r in range(ROWS) for col in range(COLS))
    return (_head(title, c) + "\n".join(L + list(extra)) + "\n.ic " + ics + "\n"
            + "\n".join([".control"] + control + [".endc", ".end"]) + "\n")


def _run(deck: str, names: list[str], tag: str) -> dict:
    out, rd = ng.run(deck, tag, timeout=1800)
    f = ng.figures(out, names, tag)
    ng.cleanup(rd)
    return f


def _echo(names):
    return [f"echo FIG {n} = $&{n}" for n in names]


# ---------------------------------------------------------------- read: NLDM tables
READ_T = 5e-9          # one read per slew: precharge, WL pulse, bitline discharge


def read_tables(cell: Cell, c: Cond, port: int, tag: str):
    """-> (delay[slew][load], transition[slew][load]) in s, for read port `port`."""
    vdd = c.vdd
    dis = discharging_q(cell, cell.access[port])
    nl = len(LOADS)
    init = [[dis if (r == 0 and col < nl) else 1 - dis for col in range(COLS)] for r in range(ROWS)]
    wl, pch = [], []
    for k, s in enumerate(SLEWS):
        t0 = k * READ_T
        pch += [(t0 + 0.5e-9, 1), (t0 + READ_T - 0.3e-9, 0)]
        wl += [(t0 + 1.0e-9, 1), (t0 + READ_T - 0.6e-9, 0)]
    ramps = [_ramp(s) for s in SLEWS]
    # WL edges: each cycle with its own ramp -> build piecewise
    pts = ["0 0"]
    for k, s in enumerate(SLEWS):
        r = ramps[k]
        (ta, _), (tb, _) = wl[2 * k], wl[2 * k + 1]
        pts += [f"{_t(ta - r / 2)} 0", f"{_t(ta + r / 2)} {vdd:g}", f"{_t(tb - r / 2)} {vdd:g}",
                f"{_t(tb + r / 2)} 0"]
    src = {f"wl{port}_0": "PWL(" + " ".join(pts) + ")",
           f"pchb{port}": _pwl(0, pch, vdd, _ramp(NOM_SLEW))}
    extra = [f"CL{j} bl{port}_{j} 0 {LOADS[j]:.4g}" for j in range(nl)]
    meas, names = [], []
    for k in range(len(SLEWS)):
        td = _t(k * READ_T)
        for j in range(nl):
            bl = f"v(bl{port}_{j})"
            meas.append(f"meas tran d{k}_{j} TRIG v(wl{port}_0) VAL={vdd / 2:g} TD={td} RISE=1 "
                        f"TARG {bl} VAL={vdd / 2:g} TD={td} FALL=1")
            meas.append(f"meas tran s{k}_{j} TRIG {bl} VAL={0.8 * vdd:g} TD={td} FALL=1 "
                        f"TARG {bl} VAL={0.2 * vdd:g} TD={td} FALL=1")
            names += [f"d{k}_{j}", f"s{k}_{j}"]
    ctl = [f"tran {TSTEP} {_t(len(SLEWS) * READ_T)}"] + meas + _echo(names)
    f = _run(block_deck(cell, c, f"8x8 read tables port {port}", init, src, ctl, extra=extra),
             names, f"{tag}_read{port}")
    d = [[f[f"d{k}_{j}"] for j in range(nl)] for k in range(len(SLEWS))]
    s = [[f[f"s{k}_{j}"] for j in range(nl)] for k in range(len(SLEWS))]
    return d, s


# ---------------------------------------------------------------- write: bisections
T_PCH = 0.5e-9         # precharge of the written port off (50 %)
T_WE = 0.7e-9          # WE on for the D benches
T1 = 1.0e-9            # WL rises (50 %)
PW = 1.2e-9            # WL pulse of the constraint benches
T2 = T1 + PW           # WL falls (50 %)
T_END = T2 + 0.8e-9
WE_GAP = 0.5e-9        # WE hold bench: WE off this long before WL falls, then on for the next write
# search ranges (s): pass must hold at the upper end and fail at the lower one
RANGES = {"d_setup": (-0.2e-9, 1.0e-9), "d_hold": (-1.0e-9, 0.4e-9),
          "we_setup": (-0.2e-9, 1.0e-9), "we_hold": (-0.35e-9, 0.4e-9),
          "we_hold_rise": (0.0, 0.6e-9), "min_pw": (0.0, 0.5e-9)}
PW_SLOT = 0.9e-9       # one row per slot in the pulse-width bench


def search(evaluate, groups, lo: float, hi: float, n: int, res: float = RES, max_runs: int = 20):
    """Parallel bisection. `evaluate({g: [x, ...]}) -> {g: [passed, ...]}` runs n points per
    group in one simulation; a group passes above its threshold and fails below it. The first
    run includes lo and hi (lo must fail, hi must pass). Returns ({g: threshold}, runs), the
    threshold being the lowest passing point found (within res). Non-monotone results are taken
    conservatively: the new interval starts at the highest failing point."""
    iv = {g: [lo, hi] for g in groups}
    runs = 0
    first = True
    while True:
        todo = [g for g in groups if iv[g][1] - iv[g][0] > res]
        if not first and not todo:
            return {g: iv[g][1] for g in groups}, runs
        if runs >= max_runs:
            raise ng.SimError(f"bisection did not reach {res:g} s in {max_runs} runs: {iv}")
        pts = {}
        for g in groups:
            a, b = iv[g]
            if first:
                pts[g] = [a + (b - a) * k / (n - 1) for k in range(n)]
            else:
                pts[g] = [a + (b - a) * (k + 1) / (n + 1) for k in range(n)]
        res_ = evaluate(pts)
        runs += 1
        for g in groups:
            xs, ok = pts[g], res_[g]
            if first:
                if ok[0]:
                    raise ng.SimError(f"{g}: passes at the lower end of the search ({xs[0]:g} s)")
                if not ok[-1]:
                    raise ng.SimError(f"{g}: fails at the upper end of the search ({xs[-1]:g} s)")
            fails = [x for x, o in zip(xs, ok) if not o]
            a = max([iv[g][0]] + fails)
            b = min([x for x in xs if x > a] + [iv[g][1]])
            iv[g] = [a, b]
        first = False


def _final_q(names_cells, t_end):
    meas, names = [], []
    for nm, (r, col) in names_cells.items():
        meas.append(f"meas tran {nm}q FIND v(C{r}_{col}_q) AT={_t(t_end - 1e-12)}")
        meas.append(f"meas tran {nm}b FIND v(C{r}_{col}_qb) AT={_t(t_end - 1e-12)}")
        names += [f"{nm}q", f"{nm}b"]
    return meas, names


def _written(f, nm, value, vdd):
    dq = f[f"{nm}q"] - f[f"{nm}b"]
    return dq > vdd / 2 if value else dq < -vdd / 2


def write_eval(cell: Cell, c: Cond, port: int, kind: str, tag: str):
    """Evaluator for `search`: groups are polarities 1 (write 1 over 0) and 0; columns 0-3 run
    polarity 1, 4-7 polarity 0. Offsets x as in the module docstring for `kind`."""
    vdd, r = c.vdd, _ramp(NOM_SLEW)
    half = COLS // 2

    def evaluate(pts):
        init = [[0] * COLS for _ in range(ROWS)]
        src = {f"wl{port}_0": _pwl(0, [(T1, 1), (T2, 0)], vdd, r),
               f"pchb{port}": _pwl(0, [(T_PCH, 1)], vdd, r)}
        cells = {}
        for col in range(COLS):
            p = 1 if col < half else 0
            x = pts[p][col % half]
            old = 1 - p
            for row in range(ROWS):
                init[row][col] = old
            d, we = f"d{port}_{col}", f"we{port}_{col}"
            if kind == "d_setup":
                src[d] = _pwl(old, [(T2 - x, p)], vdd, r)
                src[we] = _pwl(0, [(T_WE, 1)], vdd, r)
            elif kind == "d_hold":
                src[d] = _pwl(p, [(T2 + x, old)], vdd, r)
                src[we] = _pwl(0, [(T_WE, 1)], vdd, r)
            elif kind == "we_setup":
                src[d] = float(p * vdd)
                src[we] = _pwl(0, [(T2 - x, 1)], vdd, r)
            elif kind == "we_hold":       # next write (other data) opening WE into the closing WL
                src[d] = _pwl(p, [(T2 - WE_GAP + 0.1e-9, old)], vdd, r)
                src[we] = _pwl(0, [(T_WE, 1), (T2 - WE_GAP, 0), (T2 + x, 1)], vdd, r)
            elif kind == "we_hold_rise":  # WE opens with WL and closes x later
                src[d] = float(p * vdd)
                src[we] = _pwl(0, [(T1, 1), (T1 + x, 0)], vdd, r)
            else:
                raise ValueError(kind)
            cells[f"c{col}"] = (0, col)
        meas, names = _final_q(cells, T_END)
        ctl = [f"tran {TSTEP_W} {_t(T_END)}"] + meas + _echo(names)
        f = _run(block_deck(cell, c, f"8x8 write {kind} port {port}", init, src, ctl, we_per_col=True),
                 names, f"{tag}_{kind}{port}")
        out = {1: [], 0: []}
        for col in range(COLS):
            p = 1 if col < half else 0
            out[p].append(_written(f, f"c{col}", p, vdd))
        return out
    return evaluate


def pulse_eval(cell: Cell, c: Cond, port: int, tag: str):
    """Evaluator for the WL pulse width: one group, one row per candidate width, written in
    turn with D and WE steady (even columns write 1 over 0, odd ones 0 over 1)."""
    vdd, r = c.vdd, _ramp(NOM_SLEW)

    def evaluate(pts):
        ws = pts["pw"]
        init = [[col % 2 for col in range(COLS)] for _ in range(ROWS)]
        src = {f"pchb{port}": _pwl(0, [(T_PCH, 1)], vdd, r)}
        for col in range(COLS):
            src[f"d{port}_{col}"] = float((col % 2 == 0) * vdd)    # new = 1 - old
        src[f"we{port}"] = _pwl(0, [(T_WE, 1)], vdd, r)
        for row, w in enumerate(ws):
            t = T1 + row * PW_SLOT
            src[f"wl{port}_{row}"] = _pwl(0, [(t, 1), (t + w, 0)], vdd, r)
        t_end = T1 + len(ws) * PW_SLOT
        cells = {f"r{row}c{col}": (row, col) for row in range(len(ws)) for col in range(COLS)}
        meas, names = _final_q(cells, t_end)
        ctl = [f"tran {TSTEP_W} {_t(t_end)}"] + meas + _echo(names)
        f = _run(block_deck(cell, c, f"8x8 WL pulse width port {port}", init, src, ctl),
                 names, f"{tag}_pw{port}")
        return {"pw": [all(_written(f, f"r{row}c{col}", col % 2 == 0, vdd) for col in range(COLS))
                       for row in range(len(ws))]}
    return evaluate


# ---------------------------------------------------------------- capacitance and leakage
def cap_leak(cell: Cell, c: Cond, tag: str):
    """-> (leak W total, leak W of the drivers, {pin: (C_rise, C_fall)} F)."""
    vdd, r = c.vdd, _ramp(NOM_SLEW)
    wports, _ = _ports(cell)
    init = [[(row + col) % 2 for col in range(COLS)] for row in range(ROWS)]
    src, win = {}, []
    t = 2.0e-9
    for i in range(len(cell.access)):
        pins = [(f"WL{i}", f"wl{i}_0", 0)]
        if i in wports:
            pins += [(f"D{i}", f"d{i}_0", 1), (f"WE{i}", f"we{i}", 0)]
        for pin, net, v0 in pins:
            src[net] = _pwl(v0, [(t, 1 - v0), (t + 0.8e-9, v0)], vdd, r)
            first, second = ("rise", "fall") if v0 == 0 else ("fall", "rise")
            win += [(pin, first, net, t), (pin, second, net, t + 0.8e-9)]
            t += 1.6e-9
    meas = ["let il = i(VDD) + i(VDDP) + i(VDDW)",
            "meas tran ileak AVG il FROM=1.0n TO=1.8n",
            "meas tran iwd AVG i(VDDW) FROM=1.0n TO=1.8n"]
    names = ["ileak", "iwd"]
    for k, (pin, edge, net, t0) in enumerate(win):
        meas.append(f"meas tran q{k} INTEG i(V_{net}) FROM={_t(t0 - r / 2 - 20e-12)} "
                    f"TO={_t(t0 + r / 2 + 300e-12)}")
        names.append(f"q{k}")
    ctl = [f"tran {TSTEP} {_t(t + 0.5e-9)}"] + meas + _echo(names)
    f = _run(block_deck(cell, c, "8x8 pin capacitance and leakage", init, src, ctl), names, f"{tag}_cap")
    caps = {}
    for k, (pin, edge, net, t0) in enumerate(win):
        caps.setdefault(pin, {})[edge] = abs(f[f"q{k}"]) / vdd
    return abs(f["ileak"]) * vdd, abs(f["iwd"]) * vdd, {p: (v["rise"], v["fall"]) for p, v in caps.items()}


# ---------------------------------------------------------------- characterisation
@dataclass
class Figures:
    corner: str
    vdd: float
    temp: float
    delay: dict = field(default_factory=dict)      # read port -> [slew][load] s
    transition: dict = field(default_factory=dict)  # read port -> [slew][load] s
    d_setup: dict = field(default_factory=dict)    # write port -> {1: s, 0: s} (D rise / fall)
    d_hold: dict = field(default_factory=dict)     # write port -> {1: s, 0: s} (written value)
    we_setup: dict = field(default_factory=dict)   # write port -> s (worst polarity)
    we_hold: dict = field(default_factory=dict)    # write port -> s (worst polarity), to WL fall
    we_hold_rise: dict = field(default_factory=dict)  # write port -> s (worst polarity), to WL rise
    min_pw: dict = field(default_factory=dict)     # write port -> s
    caps: dict = field(default_factory=dict)       # pin -> (rise F, fall F)
    leakage: float = 0.0                           # W, whole block
    leakage_drivers: float = 0.0                   # W, bench write drivers alone
    runs: int = 0
    seconds: float = 0.0                           # simulation time, summed over its jobs


KINDS = ("d_setup", "d_hold", "we_setup", "we_hold", "we_hold_rise")


def tasks(cell: Cell, corner: str) -> list:
    """Independent simulation jobs of one (cell, corner): [(key, fn)], longest first."""
    c = corner_cond(corner)
    tag = f"{cell.name}_lib_{corner}"
    wports, rports = _ports(cell)
    T = []
    for i in wports:
        T.append((("pw", i), lambda i=i: search(pulse_eval(cell, c, i, tag), ("pw",),
                                                 *RANGES["min_pw"], n=ROWS)))
        for kind in KINDS:
            T.append((("write", i, kind), lambda i=i, kind=kind: search(
                write_eval(cell, c, i, kind, tag), (1, 0), *RANGES[kind], n=COLS // 2)))
    for i in rports:
        T.append((("read", i), lambda i=i: (read_tables(cell, c, i, tag), 1)))
    T.append((("cap",), lambda: (cap_leak(cell, c, tag), 1)))
    return T


def assemble(corner: str, done: dict) -> Figures:
    """done: key -> ((result, runs), seconds) from `tasks`."""
    c = corner_cond(corner)
    fig = Figures(corner, c.vdd, c.temp)
    for key, ((res, runs), dt) in done.items():
        fig.runs += runs
        fig.seconds += dt
        if key[0] == "read":
            fig.delay[key[1]], fig.transition[key[1]] = res
        elif key[0] == "pw":
            fig.min_pw[key[1]] = res["pw"]
        elif key[0] == "write":
            _, i, kind = key
            getattr(fig, kind)[i] = res if kind.startswith("d_") else max(res.values())
        else:
            fig.leakage, fig.leakage_drivers, fig.caps = res
    return fig


def _timed(fn):
    t0 = time.time()
    r = fn()
    return r, time.time() - t0


def characterise(cell: Cell, corner: str, workers: int = 1) -> Figures:
    from concurrent.futures import ThreadPoolExecutor
    T = tasks(cell, corner)
    with ThreadPoolExecutor(workers) as ex:
        done = dict(zip([k for k, _ in T], ex.map(lambda t: _timed(t[1]), T)))
    return assemble(corner, done)


# ---------------------------------------------------------------- writer
def _ns(s):
    return f"{s * 1e9:.4f}"


def _pf(f):
    return f"{f * 1e12:.6f}"


def _table(kind, tmpl, rows, ind="        "):
    vals = ", \\\n".join(f'{ind}        "' + ", ".join(_ns(v) for v in row) + '"' for row in rows)
    return [f"{ind}{kind} ({tmpl}) {{", f"{ind}  values ( \\", vals + " );", f"{ind}}}"]


def header_comment(cell: Cell, fig: Figures) -> list[str]:
    note = CORNERS[fig.corner][3]
    return [
        f"/* {cell.name}_array8x8, corner {fig.corner}: {fig.vdd:g} V, {fig.temp:g} C, kit models "
        f"mos_{fig.corner}; {note}.",
        "   Generated by `python -m flenbit liberty` from ngspice runs; every number is measured.",
        "   Do not edit.",
        "   WHAT THIS BLOCK MODELS: the behavioural 8x8 array of the Verilog view (WL<i>[7:0],",
        "   WE<i>, D<i>[7:0], Q<i>[7:0]), characterised as the transistor-level array of 64 real",
        "   cells plus bench elements that are NOT in the layout: a precharge PMOS per bitline,",
        "   a write driver per column (inverters and transmission gates enabled by WE), and",
        "   Q = the read bitline itself at VDD/2 (no sense amplifier). The LEF/GDS array has",
        "   other pins (bare wordlines and bitlines: WWL_0.., WBL_0.., RBL_0..): a macro needs",
        "   periphery between the two views. Schematic level (no wire parasitics).",
        "   Read arcs: NLDM 3x3, WL input transition x load capacitance on Q (the bitline).",
        "   Write: D and WE setup/hold to WL falling (the write is level-sensitive: the data on",
        "   the bitlines when WL closes wins), WE hold to WL rising (WE must stay up that long",
        "   after WL opens), WL min pulse width: bisections on the array",
        "   (flenbit/views/liberty.py). */"]


def liberty(cell: Cell, fig: Figures, area: float | None = None) -> str:
    from ..array import COLS as NC, ROWS as NR
    wports, rports = _ports(cell)
    name = f"{cell.name}_array{NR}x{NC}"
    lib = f"{name}_{fig.corner}"
    idx1 = ", ".join(_ns(s) for s in SLEWS)
    idx2 = ", ".join(_pf(x) for x in LOADS)
    L = header_comment(cell, fig) + [
        f"library ({lib}) {{",
        "  delay_model : table_lookup;", "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";", "  capacitive_load_unit (1,pf);",
        "  leakage_power_unit : \"1nW\";", "  pulling_resistance_unit : \"1kohm\";",
        "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;", f"  nom_voltage : {fig.vdd:g};", f"  nom_temperature : {fig.temp:g};",
        f"  operating_conditions ({fig.corner}) {{", "    process : 1;",
        f"    temperature : {fig.temp:g};", f"    voltage : {fig.vdd:g};", "  }",
        f"  default_operating_conditions : {fig.corner};",
        "  lu_table_template (delay_3x3) {", "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;", f"    index_1 (\"{idx1}\");",
        f"    index_2 (\"{idx2}\");", "  }",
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

    def caps(pin, ind="      "):
        cr, cf = fig.caps[pin]
        return [f"{ind}capacitance : {_pf(max(cr, cf))};", f"{ind}rise_capacitance : {_pf(cr)};",
                f"{ind}fall_capacitance : {_pf(cf)};"]

    def constraint(ttype, rel, rise=None, fall=None):
        out = ["      timing () {", f"        related_bus_pins : \"{rel}\";", f"        timing_type : {ttype};"]
        if rise is not None:
            out.append(f"        rise_constraint (scalar) {{ values (\"{_ns(rise)}\"); }}")
        if fall is not None:
            out.append(f"        fall_constraint (scalar) {{ values (\"{_ns(fall)}\"); }}")
        return out + ["      }"]

    for i, p in enumerate(cell.access):
        L += [f"    bus (WL{i}) {{", f"      bus_type : rows{NR};", "      direction : input;"]
        L += caps(f"WL{i}") + [f"      max_transition : {_ns(SLEWS[-1])};"]
        if i in wports:
            L += ["      clock : true;", f"      min_pulse_width_high : {_ns(fig.min_pw[i])};"]
        L.append("    }")
        if i in wports:
            L += [f"    pin (WE{i}) {{", "      direction : input;"] + caps(f"WE{i}")
            L += constraint("setup_falling", f"WL{i}", rise=fig.we_setup[i])
            L += constraint("hold_falling", f"WL{i}", rise=fig.we_hold[i])
            L += constraint("hold_rising", f"WL{i}", fall=fig.we_hold_rise[i])
            L.append("    }")
            L += [f"    bus (D{i}) {{", f"      bus_type : cols{NC};", "      direction : input;"]
            L += caps(f"D{i}")
            # rise_constraint: D rising = writing 1; hold: D leaves a written 1 by falling
            L += constraint("setup_falling", f"WL{i}", rise=fig.d_setup[i][1], fall=fig.d_setup[i][0])
            L += constraint("hold_falling", f"WL{i}", rise=fig.d_hold[i][0], fall=fig.d_hold[i][1])
            L.append("    }")
        if i in rports:
            L += [f"    bus (Q{i}) {{", f"      bus_type : cols{NC};", "      direction : output;",
                  f"      max_capacitance : {_pf(LOADS[-1])};",
                  "      timing () {", f"        related_bus_pins : \"WL{i}\";",
                  "        timing_sense : non_unate;", "        timing_type : combinational;"]
            for k in ("cell_rise", "cell_fall"):
                L += _table(k, "delay_3x3", fig.delay[i])
            for k in ("rise_transition", "fall_transition"):
                L += _table(k, "delay_3x3", fig.transition[i])
            L += ["      }", "    }"]
    L += ["  }", "}"]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- report
def _ps(s):
    return f"{s * 1e12:.1f}"


def _ff(f):
    return f"{f * 1e15:.2f}"


def report_md(results, wall: float, workers: int) -> str:
    """Liberty section of reports/handover.md from [(variant, Figures)]."""
    from ..cell import make_cell
    L = ["## Liberty (cells/<variant>/<name>_array8x8_<corner>.lib)", "",
         "Generated by `python -m flenbit liberty` (`make liberty`), which also rewrites this "
         "section; every number below and in the files is measured by ngspice "
         "(`flenbit/views/liberty.py`).", "",
         "### What the Liberty block models", "",
         "The Liberty cell is the behavioural block of the Verilog view (`WL<i>[7:0]`, `WE<i>`, "
         "`D<i>[7:0]`, `Q<i>[7:0]`), characterised as the transistor-level 8x8 array of real "
         "cells together with bench elements that exist only in the characterisation netlist:",
         "",
         f"- a precharge PMOS {PCH_W:g}/0.13 um per bitline of every port, on before each access "
         "(its gate is a bench clock, not a Liberty pin);",
         "- a write driver per write port and column: D -> inverter "
         f"({DRIVER['inv_d'][0]:g}/{DRIVER['inv_d'][1]:g} um n/p) -> inverter "
         f"({DRIVER['buf_bl'][0]:g}/{DRIVER['buf_bl'][1]:g}) -> transmission gate "
         f"({DRIVER['tg'][0]:g}/{DRIVER['tg'][1]:g}) -> BL, and D -> inverter "
         f"({DRIVER['inv_blb'][0]:g}/{DRIVER['inv_blb'][1]:g}) -> transmission gate -> BLB; the "
         "gates are enabled by WE and a local inverter of WE "
         f"({DRIVER['inv_we'][0]:g}/{DRIVER['inv_we'][1]:g}) per column. All L = 0.13 um;",
         "- Q is the read bitline itself, taken at the sense threshold VDD/2: there is no sense "
         "amplifier. The load capacitance of the delay tables is a capacitor on that bitline.",
         "",
         "The LEF/GDS array has other pins: bare wordlines and bitlines (`WWL_3`, `WBL_5`, "
         "`RBL_0`, ...). The two views describe different boundaries. A macro that uses both "
         "needs periphery (decoders, write drivers, sense amplifiers) between them, and that "
         "periphery is not built here. The Liberty header comment says the same.", "",
         "### Corners", "",
         "| corner | models | VDD | T | note |", "|---|---|---|---|---|"]
    for k, (mos, v, t, note) in CORNERS.items():
        L.append(f"| {k} | mos_{mos} | {v:.2f} V | {t:g} C | {note} |")
    L += ["", "ff and ss use the voltages and temperatures of the kit's stdcell liberty corners. "
          "tt is at 27 C as the issue asks, while the kit's typ stdcell library is at 25 C.", "",
          "### What is measured", "",
          f"- read WL -> Q (combinational, non_unate, `related_bus_pins` WL<i>): NLDM 3x3 tables "
          f"(`lu_table_template delay_3x3`). index_1 = WL transition {', '.join(_ps(s) for s in SLEWS)} ps "
          f"(20-80 %, linear ramps), index_2 = load on Q {', '.join(_ff(x) for x in LOADS)} fF. "
          "Delay runs from WL 50 % to the bitline 50 % fall (row 0; the other rows hold the "
          "non-discharging value). Transition is the bitline's 80 -> 20 % fall. A read only "
          "ever discharges the bitline, so that one measurement fills both the rise and the fall "
          "tables. Q carries `max_capacitance` = the largest load; WL carries "
          "`max_transition` = the largest slew.",
          f"- write constraints use {_ps(NOM_SLEW)} ps edges. Each comes from a parallel bisection "
          f"to {RES * 1e12:g} ps on the array: 4 candidate offsets per polarity in one transient, one "
          "column each. A write fails when the cell does not hold the new value at the end. "
          "D `setup_falling` (D changes x before WL falls: the smallest x that writes; "
          "rise = writing 1). D `hold_falling` (D leaves y after WL falls: the smallest y that "
          "keeps the data; negative = it may leave before WL falls; rise_constraint = D rising "
          "away from a written 0). WE `setup_falling` (WE rises x before WL falls, with the "
          "bitlines precharged until then). WE `hold_falling` (rise_constraint): the next write "
          f"with other data turns WE off {WE_GAP * 1e12:.0f} ps before WL falls, changes D, and turns "
          "WE on again y after WL falls: the smallest y that keeps the data (negative = WE may "
          "reopen before WL has closed). WE `hold_rising` (fall_constraint): WE rises with WL, "
          "the bitlines precharged until then, and falls y after WL rises: the smallest y that "
          "writes. WE rising earlier would pre-drive the bitlines, which keep the data while "
          "floating, so this is the worst case. The WE figures take the worse polarity. "
          "`min_pulse_width_high` on a write WL is the shortest WL pulse that writes both "
          "polarities, with D and WE set up. It is found by bisection too, one row per candidate.",
          "- Why setup/hold are to the falling edge of WL and not the rising edge: the write is "
          "level-sensitive (a row stores D while WL and WE are high), so the data present when "
          "WL closes wins. A rising-edge setup or hold on D would restate the pulse width the bench "
          "used, not a property of the array. WE has one arc to each edge: it must be up "
          "before WL closes (`setup_falling`) and stay up long enough after WL opens "
          "(`hold_rising`); its `hold_falling` is for the next write.",
          f"- pin capacitance: charge from the pin's source during a {_ps(NOM_SLEW)} ps ramp "
          "divided by VDD, rising and falling edges apart (`rise_capacitance`, "
          "`fall_capacitance`; `capacitance` = the larger). WL = one row. D = one bit, i.e. the "
          "driver inputs. WE = the port's enable with its 8 column drivers.",
          "- leakage: the whole block in hold (WL and WE low, bitlines precharged) from every "
          "supply: cells, precharge and drivers. The drivers' share is listed on its own.",
          "", "### Figures", "",
          "Read delay and transition: the four corners of each 3x3 table, (slew, load) = "
          "(min, min) / (min, max) / (max, min) / (max, max), in ps. Port 0 is the write port of 8T/10T.", "",
          "| variant | corner | read port | delay ps | transition ps |",
          "|---|---|---|---|---|"]
    for v, f in results:
        for i in sorted(f.delay):
            d, s = f.delay[i], f.transition[i]
            q = lambda t: " / ".join(_ps(t[a][b]) for a, b in ((0, 0), (0, -1), (-1, 0), (-1, -1)))
            L.append(f"| {v} | {f.corner} | {i} | {q(d)} | {q(s)} |")
    L += ["", "Write constraints (ps; D setup/hold given as writing 1 / writing 0):", "",
          "| variant | corner | write port | D setup | D hold | WE setup | WE hold to WL fall | WE hold to WL rise | WL min pulse |",
          "|---|---|---|---|---|---|---|---|---|"]
    for v, f in results:
        for i in sorted(f.d_setup):
            L.append(f"| {v} | {f.corner} | {i} | {_ps(f.d_setup[i][1])} / {_ps(f.d_setup[i][0])} | "
                     f"{_ps(f.d_hold[i][1])} / {_ps(f.d_hold[i][0])} | {_ps(f.we_setup[i])} | "
                     f"{_ps(f.we_hold[i])} | {_ps(f.we_hold_rise[i])} | {_ps(f.min_pw[i])} |")
    L += ["", "D setup is longer than WE setup because D goes through two or three inverter stages "
          "and must swing bitlines that are driven to the old data, whereas WE only opens "
          "transmission gates onto precharged bitlines. Setup and hold of one race are mirror "
          "images (D hold of a written 1 = minus D setup of a 0, within the 1 ps resolution), "
          "as expected for a level-sensitive write: the data on the bitlines when WL closes wins.",
          "", "Pin capacitance (fF, rise / fall) and leakage (nW, whole block of 64 bits; the "
          "drivers' share in brackets):", "",
          "| variant | corner | pins | leakage nW |", "|---|---|---|---|"]
    for v, f in results:
        pins = ", ".join(f"{p} {_ff(cr)}/{_ff(cf)}" for p, (cr, cf) in f.caps.items())
        L.append(f"| {v} | {f.corner} | {pins} | {f.leakage * 1e9:.2f} ({f.leakage_drivers * 1e9:.2f}) |")
    L += ["", f"Run time: {len(results)} (variant, corner) characterisations split into independent "
          f"simulation jobs over {workers} parallel ngspice processes: {wall:.0f} s wall clock. "
          "Simulation time per (variant, corner), summed over its jobs: "
          + ", ".join(f"{v} {f.corner} {f.seconds:.0f} s ({f.runs} runs)" for v, f in results) + ".",
          "",
          "OpenSTA (`sta`) reads each of the 9 files, links a Verilog wrapper of the array and "
          "reports a setup check (D -> WL falling, with the clock on one WL bit) and a WL -> Q "
          "read path, and OpenROAD reads all 9 with no warning (tests/test_handover.py). The "
          "tests also check that every table is present, "
          "3x3 and on the template, that all values are positive, that delay and transition grow "
          "with load (and delay with WL slew), that every input pin (WE included) has a "
          "positive capacitance, that every setup/hold arc is there, and that the corners are "
          "ordered.", "",
          "## Limits (read before use)", "",
          "- Schematic level only: no wire parasitics and no extracted layout, so the delays are "
          "optimistic, mostly for long bitlines and wordlines.",
          "- The drivers, the precharge and Q = bitline are bench choices (see above). Another "
          "periphery gives other D/WE capacitances, setup/hold and read delays. The cell-side "
          "part (WL capacitance, bitline discharge, write flip) does not change.",
          "- The setup/hold constraints are scalars at one edge rate, not tables over data and "
          "clock slew.",
          "- OpenSTA reports nothing for `report_check_types -min_pulse_width`: the WL pulse-width "
          "attribute is written but was not seen to be checked."]
    return "\n".join(L) + "\n"


def update_handover(section: str, path=None):
    from pathlib import Path
    path = Path(path or ng.ROOT / "reports" / "handover.md")
    text = path.read_text() if path.is_file() else "# Hand-over views\n\n"
    k = text.find("## Liberty")
    text = (text[:k] if k >= 0 else text.rstrip() + "\n\n") + section
    path.write_text(text)
    return path


def load_figures(path=None):
    """(results [(variant, Figures)], wall, workers) from build/liberty/figures.json."""
    from pathlib import Path
    d = json.loads(Path(path or ng.BUILD / "liberty" / "figures.json").read_text())

    def ik(x):
        return {int(k) if k.lstrip("-").isdigit() else k: ik(v) for k, v in x.items()} \
            if isinstance(x, dict) else x
    res = []
    for f in d["figures"]:
        f = ik(dict(f))
        v = f.pop("variant")
        f["caps"] = {k: tuple(c) for k, c in f["caps"].items()}
        res.append((v, Figures(**f)))
    return res, d["wall"], d["workers"]


def write_liberty(variants, corners=("tt", "ff", "ss"), workers=None, log=print,
                  report: bool = True) -> list:
    """Characterise every (variant, corner) in parallel and write
    cells/<variant>/<name>_array8x8_<corner>.lib (and build/liberty/figures.json; with report
    and all three variants and corners, the Liberty section of reports/handover.md)."""
    from ..cell import make_cell
    from ..generate import CELLS
    from .lef import array_size

    cells = {v: make_cell(v) for v in variants}
    jobs = [((v, corner) + key, fn) for v in variants for corner in corners
            for key, fn in tasks(cells[v], corner)]
    order = {"pw": 0, "write": 1, "read": 2, "cap": 3}
    jobs.sort(key=lambda j: order[j[0][2]])                   # longest first
    from ..cpu import pool
    from ..cpu import workers as cpu_workers
    workers = cpu_workers(workers)
    t0 = time.time()
    res = pool(lambda j: _timed(j[1]), jobs, workers, log=log, what="liberty jobs",
               label=lambda j: " ".join(str(x) for x in j[0]))
    out = []
    for v in variants:
        w, h = array_size(cells[v])
        for corner in corners:
            done = {k[2:]: r for (k, _), r in zip(jobs, res) if k[:2] == (v, corner)}
            fig = assemble(corner, done)
            p = CELLS / v / f"{cells[v].name}_array8x8_{corner}.lib"
            p.write_text(liberty(cells[v], fig, w * h))
            log(f"wrote {p} ({fig.seconds:.0f} s of simulation, {fig.runs} ngspice runs)")
            out.append((v, fig, p))
    wall = time.time() - t0
    (ng.BUILD / "liberty").mkdir(parents=True, exist_ok=True)
    (ng.BUILD / "liberty" / "figures.json").write_text(json.dumps(
        {"wall": wall, "workers": workers,
         "figures": [{"variant": v, **asdict(f)} for v, f, _ in out]}, indent=1))
    log(f"liberty: {len(jobs)} jobs in {wall:.0f} s wall clock ({workers} workers)")
    if report and set(variants) >= {"8t_1w1r", "10t_1w2r", "8t_2rw"} and set(corners) >= set(CORNERS):
        log(f"wrote {update_handover(report_md([(v, f) for v, f, _ in out], wall, workers))}")
    return out
