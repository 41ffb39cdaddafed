"""Layout of the whole register-file macro from its structured description
(flenbit.macro.assembly.build): placement by construction, inter-block nets by the maze router.

Floor plan (x right, y up; the bitcell array's lower left at the origin):

    [W row drivers] gap [ bitcell array R x C ] gap [R row drivers] gap [replica driver | replica column]
                        [ column periphery levels (per port, per column leaf; 1 or 2 bitcell
                          widths per leaf, 2-wide leaves staggered on two levels)          ]
    [ predecoders ]     [ kit standard-cell rows: input latches, clock and read/write control ]
    macro pins (Metal3) along the bottom edge; VDD strap at the left, VSS strap at the right

Made by construction: the array (mirrored tiling, rails and wordlines by abutment), the row
drivers beside it (their rails bridged to the array's, the wordline output jogged on Metal2 to
the wordline in the gap), the column periphery levels (rails along the column edges, joined per
level by Metal2 straps in the gaps between levels), the standard-cell rows, the power straps and
the macro pin stubs. Everything else (bitlines to the column leaves, predecoded lines, control,
data, power between the blocks) is routed by `route.Router` on Metal2-Metal5.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ...layout import rules as R
from ...layout.array import _trans as cell_trans
from ...layout.bitcell import RAIL_H as CELL_RAIL_H, VDD_RAIL_H, draw_cell
from .. import assembly as A
from . import leaf as LL
from .route import Net, Router, RouteError, Terminal, grid_lines, WIRE_END, HW, PITCH

STDCELL_GDS = R.PDK_ROOT / R.PDK / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STD_ROW_H = 3.78            # kit standard-cell row height (from the cells' boundary, checked)
STD_RAIL_H = 0.44           # kit standard-cell rail height (Metal1, centred on the row edge)

NW_b = R.NW_b
# gaps (um) derived from rules: two NWells, each NW_e beyond its cell edge, NW_b apart
ROW_GAP = R.snap_up(2 * R.NW_e + NW_b)
BLOCK_GAP = R.snap_up(4 * (R.Mn_a + R.Mn_b))          # routing room between blocks
LEVEL_GAP = R.snap_up(2 * R.NW_e + NW_b + 2 * (R.Mn_a + R.Mn_b))
STRAP_W = R.Mn_a
TIE_STAGGER = 2 * PITCH      # replica wordline tie stubs: end offset per wordline
STD_SITE = 0.48              # kit standard-cell site width (um)
STD_GAPS = (0.0, 2 * STD_SITE)   # gaps between standard cells tried in turn (placement retry)
PINS_PER_CHANNEL_TRACK = 8  # one more routing track under the standard cells per 8 pins
# extra gap on a side with two ports' row drivers: the inner port's wordline jogs and the outer
# port's wordline stubs with their Via2 side by side
OUTER_WL_ROOM = R.snap_up(2 * (R.Mn_a + R.Mn_b) + 2 * WIRE_END)
PIN_LEN = R.snap_up(R.Mn_d / R.Mn_a) + 0.28
EPS = 1e-6


@dataclass
class Placed:
    inst: str
    cell: str
    trans: kdb.DTrans
    box: kdb.DBox
    pins: dict = field(default_factory=dict)     # pin -> (layer, DBox, orientation 'h'/'v')


def _place_trans(x, y, w, h, mx=False, my=False):
    """Placement of a w x h cell (origin at its lower left) at (x, y), mirrored in place."""
    if mx and my:
        return kdb.DTrans(kdb.DVector(x + w, y + h)) * kdb.DTrans.R180
    if mx:
        return kdb.DTrans(kdb.DVector(x + w, y)) * kdb.DTrans.M90
    if my:
        return kdb.DTrans(kdb.DVector(x, y + h)) * kdb.DTrans.M0
    return kdb.DTrans(kdb.DVector(x, y))


class MacroLayout:
    def __init__(self, m: A.Macro):
        self.m = m
        self.ly = kdb.Layout()
        self.ly.dbu = R.DBU
        self.top = self.ly.create_cell(m.top)
        self.li = {k: self.ly.layer(*v) for k, v in R.L.items()}
        for k, v in (("Metal4", (50, 0)), ("Via3", (49, 0)), ("Metal5", (67, 0)), ("Via4", (66, 0)),
                     ("Metal5.pin", (67, 2)), ("Metal5.text", (67, 25))):
            self.li[k] = self.ly.layer(*v)
        self.placed = {}
        self.leafgeo = {}          # (leaf name) -> LeafLayout
        self.leafcell = {}
        self.known = []            # (layer, DBox, net) shapes that belong to a net
        self.terms = {}            # net -> list of terminal groups
        self.done_by_construction = set()   # (inst, pin) connected by construction
        self.lines_x, self.lines_y = set(), set()
        self.t0 = time.time()
        self.trunk_y = {}
        self.rep_drv = {}
        self.wl_jogs = {}          # (port, row) -> (jog x, wordline y, array-side x)
        self.corridors = []        # (net, Metal3 box) kept free of other nets
        self.soft = set()          # known shapes that never block their own net (pin stubs)
        self.pwr_stripes = []      # (net, DBox) of the Metal5 power stripes (PDN pins)
        self.pwr_stacks = {}       # name -> (x, y) of the via stacks onto the stripes

    # ------------------------------------------------------------ drawing helpers
    def box(self, layer, x1, y1, x2, y2, net=None):
        b = kdb.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.li[layer]).insert(b)
        if net is not None:
            self.known.append((layer, b, net))
        return b

    def text(self, layer, s, x, y):
        self.top.shapes(self.li[layer]).insert(kdb.DText(s, kdb.DTrans(kdb.DVector(x, y))))

    def term(self, net, group):
        self.terms.setdefault(net, []).append(group)
        for t in group:
            self.lines_x.add(round(t.x, 4))
            self.lines_y.add(round(t.y, 4))

    # ------------------------------------------------------------ cells
    def bitcell(self):
        c = self.m.cell
        if c.name not in self.leafcell:
            cc = self.ly.create_cell(c.name)
            self.cellgeo = draw_cell(c, self.ly, cc)
            self.leafcell[c.name] = cc
        return self.leafcell[c.name]

    def leaf(self, name, kind_pitch=None, pin_edge=None):
        if name not in self.leafcell:
            lf = self.m.leaves[name]
            cc = self.ly.create_cell(name)
            pitch = kind_pitch or self.pitch_of(lf)
            g = LL.draw_leaf(lf, self.ly, cc, pitch, "R90" if lf.kind == "column" else "R0",
                             pin_edge=pin_edge)
            self.leafcell[name] = cc
            self.leafgeo[name] = g
        return self.leafcell[name], self.leafgeo[name]

    def pitch_of(self, lf):
        return LL.column_pitch(lf, self.W) if lf.kind == "column" else self.H

    def stdcell(self, name):
        if name not in self.leafcell:
            if not hasattr(self, "_stdlib"):
                self._stdlib = kdb.Layout()
                self._stdlib.read(str(STDCELL_GDS))
            src = self._stdlib.cell(name)
            cc = self.ly.create_cell(name)
            cc.copy_tree(src)
            self.leafcell[name] = cc
        return self.leafcell[name]

    def insert(self, inst, cellname, cc, trans, w, h, pins):
        self.top.insert(kdb.DCellInstArray(cc.cell_index(), trans))
        box = trans * kdb.DBox(0, 0, w, h)
        p = Placed(inst, cellname, trans, box)
        for pn, (layer, b, o) in pins.items():
            tb = trans * b
            p.pins[pn] = (layer, tb, "h" if tb.width() >= tb.height() else "v")
        self.placed[inst] = p
        return p


def _leaf_pins(g: LL.LeafLayout):
    out = {}
    for n, p in g.pins.items():
        b = kdb.DBox(p.x1, p.y1, p.x2, p.y2)
        o = "h" if b.width() >= b.height() else "v"
        out[n] = (p.layer, b, o)
    return out


def _std_pins(ly, cc):
    """Pin name -> (Metal1, DBox of a via centre region) from the cell's Metal1 labels."""
    lp = ly.find_layer(8, 2)
    lt = ly.find_layer(8, 25)
    lm = ly.find_layer(8, 0)
    pinreg = kdb.Region(cc.shapes(lp))
    m1 = kdb.Region(cc.shapes(lm))
    out = {}
    for s in cc.shapes(lt).each():
        if not s.is_text():
            continue
        name = s.text.string
        pt = kdb.Point(s.text.x, s.text.y)
        hit = [p for p in pinreg.each() if p.inside(pt) or p.bbox().enlarged(1, 1).contains(pt)]
        if not hit:
            continue
        reg = kdb.Region(hit[0]) & m1
        out[name] = reg
    return out


LAYOUT_FAULTS = ("short_decoder_outputs",)


def build_layout(m: A.Macro, out_dir: Path, log=print, layout_faults=(), std_gap=0.0):
    ML = MacroLayout(m)
    cell = m.cell
    bc = ML.bitcell()
    cg = ML.cellgeo
    W, H = cg["width"], cg["height"]
    ML.W, ML.H = W, H
    rows, cols = m.rows, m.cols
    w_db, h_db = int(round(W / R.DBU)), int(round(H / R.DBU))

    def wl_y(wl, r):
        yc = cg["bands"]["WL:" + wl].y
        return (r + 1) * H - yc if r % 2 else r * H + yc

    def bl_x(bl, c, x0=0.0):
        xt = cg["tracks"][bl]
        return x0 + ((c + 1) * W - xt if c % 2 else c * W + xt)

    # ---------------------------------------------------------------- array
    for i in m.by_group("array"):
        t = cell_trans(i.row, i.col, w_db, h_db)
        ML.top.insert(kdb.CellInstArray(bc.cell_index(), t))
    AW, AH = cols * W, rows * H
    nets_of = {i.name: i.nets for i in m.insts}
    # bitline terminals at the foot of each column (row 0)
    a_insts = {(i.row, i.col): i for i in m.by_group("array")}
    bl_names = [b for p in cell.access for b in (p.bl, p.blb) if b]
    for c in range(cols):
        nets = a_insts[(0, c)].nets
        for bl in bl_names:
            x = bl_x(bl, c)
            ML.known.append(("Metal3", kdb.DBox(x - HW, 0, x + HW, AH), nets[bl]))
            ML.term(nets[bl], [Terminal(x, 0.5 * H - 0.2, 3), Terminal(x, 0.25 * H, 3)])

    # ---------------------------------------------------------------- row drivers
    # ports alternate sides (W left, R0 right, R1 left, ...); the first port of a side sits next
    # to the array (its wordlines joined by construction), a second one further out (its
    # wordlines routed over the inner drivers by the router to a Metal2 stub at the array edge)
    port_side = {}
    for k, p in enumerate(m.ports):
        port_side[p.tag] = "L" if k % 2 == 0 else "R"
    n_side = {s_: sum(1 for p in m.ports if port_side[p.tag] == s_
                      and any(i.port == p.tag for i in m.by_group("row"))) for s_ in "LR"}
    gap = {s_: ROW_GAP + (OUTER_WL_ROOM if n_side[s_] > 1 else 0.0) for s_ in "LR"}
    side_count = {"L": 0, "R": 0}
    side_edge = {"L": -gap["L"], "R": AW + gap["R"]}
    row_x = {}
    for p in m.ports:
        s = port_side[p.tag]
        insts = [i for i in m.by_group("row") if i.port == p.tag]
        if not insts:
            continue
        # all row leaves of a port share the widest leaf's width slot
        geos = [ML.leaf(i.cell, pin_edge={"WL": "right"})[1] for i in insts]
        wl_w = max(g.width for g in geos)
        k = side_count[s]
        side_count[s] += 1
        if k > 1:
            raise NotImplementedError("more than two ports' row drivers on one side")
        x0 = side_edge[s] - wl_w if s == "L" else side_edge[s]
        side_edge[s] = x0 - ROW_GAP if s == "L" else x0 + wl_w + ROW_GAP
        row_x[p.tag] = (x0, x0 + wl_w)
        a_wl = cell.access[p.index].wl
        xa = 0.0 if s == "L" else AW
        for i in insts:
            cc, g = ML.leaf(i.cell)
            r = i.row
            mx = s == "R"
            x = x0
            tr = _place_trans(x, r * H, g.width, H, mx=mx, my=r % 2 == 1)
            pl = ML.insert(i.name, i.cell, cc, tr, g.width, H, _leaf_pins(g))
            _, pb, _ = pl.pins["WL"]
            ywl = wl_y(a_wl, r)
            yt = pb.center().y
            xe = pb.right if s == "L" else pb.left
            net = i.nets["WL"]
            if k == 0:
                # wordline: the leaf's WL track runs to its array-side edge; jog in the gap
                xm = R.snap_up(xe + (1 if s == "L" else -1) * R.Mn_b + HW) if n_side[s] > 1 \
                    else R.snap_up((xe + xa) / 2 - EPS)
                ML.box("Metal2", xe, yt - HW, xm + HW if s == "L" else xm - HW, yt + HW, net)
                ML.box("Metal2", xm - HW, min(yt, ywl) - HW, xm + HW, max(yt, ywl) + HW, net)
                ML.box("Metal2", xm - HW if s == "L" else xm + HW, ywl - HW, xa, ywl + HW, net)
                ML.wl_jogs[(p.tag, r)] = (xm, ywl, xa)
            else:
                # outer port: a Metal2 stub from the array edge; the router joins the leaf's WL
                # pin to the stub's end (over the inner drivers, Metal3/Metal4)
                xt = R.snap_up(xa - (1 if s == "L" else -1) * (WIRE_END + R.Mn_b + HW))
                xs_ = xt - WIRE_END if s == "L" else xt + WIRE_END
                ML.box("Metal2", xs_, ywl - HW, xa, ywl + HW, net)
                ML.term(net, [Terminal(xt, ywl, 3, 2)])
                ML.term(net, [Terminal(x_, yt, 3, 2) for x_ in _along(pb.left, pb.right)])
                ML.known.append(("Metal2", pb, net))
            ML.done_by_construction.add((i.name, "WL"))
            # rails across the gap (cell rails: VSS RAIL_H at the row's VSS edge, VDD VDD_RAIL_H)
            gx1, gx2 = (x + g.width, 0.0) if s == "L" else (AW, x)
            vss_y = r * H if r % 2 == 0 else (r + 1) * H
            vdd_y = (r + 1) * H if r % 2 == 0 else r * H
            sg = 1 if r % 2 == 0 else -1
            ML.box("Metal1", gx1, vss_y, gx2, vss_y + sg * CELL_RAIL_H)
            ML.box("Metal1", gx1, vdd_y, gx2, vdd_y - sg * VDD_RAIL_H)
            for pn, (layer, b, o) in pl.pins.items():
                if pn in ("WL", "VDD", "VSS"):
                    continue
                ML.known.append((layer, b, i.nets[pn]))
                yc = b.center().y
                if k == 0:
                    ML.term(i.nets[pn], [Terminal(b.center().x, yc, 3, 2), Terminal(b.center().x, yc, 2)])
                else:
                    # outer port: its pins share the leaf with the routed wordline's vias, so
                    # they get several access points along the track
                    xs_ = _along(b.left, b.right)
                    ML.term(i.nets[pn], [Terminal(x_, yc, 3, 2) for x_ in xs_]
                            + [Terminal(x_, yc, 2) for x_ in xs_])
    # power straps of the array + row drivers: VDD on the left, VSS on the right
    xl = min([v[0] for v in row_x.values()] + [0.0]) - BLOCK_GAP / 2
    xr = max([v[1] for v in row_x.values()] + [AW]) + BLOCK_GAP / 2
    left_edge = min([v[0] for v in row_x.values()] + [0.0])
    right_edge = max([v[1] for v in row_x.values()] + [AW])
    strap = R.snap_up(2 * CELL_RAIL_H)
    vdd_rows = [(2 * k + 1) * H for k in range(rows // 2)]
    vss_rows = [2 * k * H for k in range(rows // 2 + 1)]
    for y in vdd_rows:
        ML.box("Metal1", xl, y - VDD_RAIL_H, left_edge, y + VDD_RAIL_H)
    ML.box("Metal1", xl - strap, vdd_rows[0] - VDD_RAIL_H, xl, vdd_rows[-1] + VDD_RAIL_H)
    for y in vss_rows:
        lo = y - CELL_RAIL_H if y > 0 else y
        hi = y + CELL_RAIL_H if y < AH - EPS else y
        ML.box("Metal1", right_edge, lo, xr, hi)
    ML.box("Metal1", xr, 0.0, xr + strap, AH)
    ML.vdd_strap = (xl - strap / 2, vdd_rows[0], vdd_rows[-1])
    ML.vss_strap = (xr + strap / 2, 0.0, AH)
    log(f"array + row drivers placed ({time.time() - ML.t0:.1f} s)")

    # ---------------------------------------------------------------- replica column(s)
    x_rep = xr + strap + BLOCK_GAP
    rep_info = {}
    for p in m.ports:
        reps = sorted([i for i in m.by_group("replica") if i.port == p.tag], key=lambda i: i.row)
        if not reps:
            continue
        rcol = [i for i in m.by_group("replica_col") if i.port == p.tag]
        drv = next(i for i in rcol if i.cell in m.leaves and {"A", "B", "WL"} <= set(m.leaves[i.cell].pins))
        cc, g = ML.leaf(drv.cell)
        xd = x_rep
        # the replica wordline driver sits beside the accessed (far) row, mirrored like it
        rr = A.replica_row(rows)
        y0, flip = rr * H, rr % 2 == 1
        tr = _place_trans(xd, y0, g.width, H, my=flip)
        pl = ML.insert(drv.name, drv.cell, cc, tr, g.width, H, _leaf_pins(g))
        xc0 = xd + g.width + ROW_GAP
        for i in reps:
            t = cell_trans(i.row, 0, w_db, h_db)
            ML.top.insert(kdb.CellInstArray(bc.cell_index(), kdb.Trans(int(round(xc0 / R.DBU)), 0) * t))
        a_wl = cell.access[p.index].wl
        # the replica wordline of the far row from the driver (jog in the gap)
        _, pb, _ = pl.pins["WL"]
        yt, ywl = pb.center().y, wl_y(a_wl, rr)
        xe = pb.right
        xm = R.snap_up((xe + xc0) / 2 - EPS)
        net = drv.nets["WL"]
        ML.box("Metal2", xe, yt - HW, xm + HW, yt + HW, net)
        ML.box("Metal2", xm - HW, min(yt, ywl) - HW, xm + HW, max(yt, ywl) + HW, net)
        ML.box("Metal2", xm - HW, ywl - HW, xc0, ywl + HW, net)
        ML.done_by_construction.add((drv.name, "WL"))
        ML.rep_drv[p.tag] = drv.name
        xt_ = R.snap_up((xe + xm) / 2 - EPS)
        ML.term(net, [Terminal(xt_, yt, 3, 2), Terminal(xt_, yt, 2)])
        # the driver's rails joined to the row's (VSS at the unmirrored bottom edge)
        if flip:
            ML.box("Metal1", xd + g.width, y0, xc0, y0 + VDD_RAIL_H)
            ML.box("Metal1", xd + g.width, y0 + H - CELL_RAIL_H, xc0, y0 + H)
        else:
            ML.box("Metal1", xd + g.width, y0, xc0, y0 + CELL_RAIL_H)
            ML.box("Metal1", xd + g.width, y0 + H, xc0, y0 + H - VDD_RAIL_H)
        for pn, (layer, b, o) in pl.pins.items():
            if pn in ("WL", "VDD", "VSS"):
                continue
            ML.known.append((layer, b, drv.nets[pn]))
            ML.term(drv.nets[pn], [Terminal(b.center().x, b.center().y, 3, 2),
                                   Terminal(b.center().x, b.center().y, 2)])
        # replica cells: wordlines out to the right edge (ties), bitlines at the foot
        xe2 = xc0 + W
        ext = BLOCK_GAP
        wls = sorted({a.wl for a in cell.access})
        for i in reps:
            for kw, wl in enumerate(wls):
                net = i.nets[wl]
                if (i.row == rr and wl == a_wl):
                    continue
                y = wl_y(wl, i.row)
                # stub ends staggered per wordline: their vias do not line up in one column
                xend = xe2 + ext + kw * TIE_STAGGER
                ML.box("Metal2", xe2, y - HW, xend, y + HW, net)
                ML.known.append(("Metal2", kdb.DBox(xc0, y - HW, xe2, y + HW), net))
                ML.term(net, [Terminal(xend - WIRE_END, y, 2), Terminal(xend - WIRE_END, y, 3, 2)])
        # rails of the replica column: out to the right, each a terminal
        xr_end = xe2 + 2 * ext + (len(wls) - 1) * TIE_STAGGER
        for y in vdd_rows:
            ML.box("Metal1", xe2, y - VDD_RAIL_H, xr_end, y + VDD_RAIL_H)
            ML.term("VDD", [Terminal(xr_end - 0.3, y, 2, 1)])
        for y in vss_rows:
            lo = y - CELL_RAIL_H if y > 0 else y
            hi = y + CELL_RAIL_H if y < AH - EPS else y
            ML.box("Metal1", xe2, lo, xr_end, hi)
            yy = y if 0 < y < AH - EPS else (y + CELL_RAIL_H / 2 if y == 0 else y - CELL_RAIL_H / 2)
            ML.term("VSS", [Terminal(xr_end - 0.3, round(yy, 3), 2, 1)])
        for bl in bl_names:
            net = reps[0].nets[bl]
            x = bl_x(bl, 0, xc0)
            ML.known.append(("Metal3", kdb.DBox(x - HW, 0, x + HW, AH), net))
            ML.term(net, [Terminal(x, 0.5 * H - 0.2, 3), Terminal(x, 0.25 * H, 3)])
        rep_info[p.tag] = (xc0, xr_end)
        # the next replica column clears this one's foot leaves (placed under it from xc0)
        foot_w = max([ML.leaf(i.cell)[1].width for i in rcol
                      if i.cell in m.leaves and i.name != drv.name] + [0.0])
        # the next replica column sits right after this one (its foot leaves go under this
        # column's, see below)
        x_rep = (xr_end if REP_FEET_STACKED else max(xr_end, xc0 + foot_w)) + BLOCK_GAP
    log(f"replica placed ({time.time() - ML.t0:.1f} s)")

    # ---------------------------------------------------------------- column periphery
    y = -LEVEL_GAP
    levels = []       # (y_top, y_bot, insts with x placement)
    col_groups = []
    for p in m.ports:
        insts = [i for i in m.by_group("column") if i.port == p.tag]
        kinds = list(dict.fromkeys(i.cell for i in insts))
        for kc in kinds:
            col_groups.append((p.tag, kc, [i for i in insts if i.cell == kc]))
    # replica-column foot leaves join their own 1-column "levels" under the replica column
    straps = []
    for tag, kc, insts in col_groups:
        cc, g = ML.leaf(kc)
        k = int(round(g.width / W))
        for phase in range(k):
            sel = [i for i in insts if i.col % k == phase]
            if not sel:
                continue
            ytop = y
            ybot = y - g.height
            rails = {}
            for i in sel:
                pos = i.col // k
                x = pos * k * W
                mx = pos % 2 == 1
                tr = _place_trans(x, ybot, g.width, g.height, mx=mx)
                pl = ML.insert(i.name, kc, cc, tr, g.width, g.height, _leaf_pins(g))
                _col_pins(ML, pl, i)
                # rails: leaf frame VSS at y=0 -> R90: right edge; VDD left
                for net, xe in (("VDD", x + (g.width if mx else 0.0)), ("VSS", x + (0.0 if mx else g.width))):
                    rails.setdefault(round(xe, 4), net)
            levels.append((ytop, ybot, rails))
            y = ybot - LEVEL_GAP
    # replica foot leaves (column kind, 1 wide) under each replica column
    rep_levels = []
    y_feet = -LEVEL_GAP          # top of the next port's foot leaves (stacked)
    for p in m.ports:
        if p.tag not in rep_info:
            continue
        xc0 = rep_info[p.tag][0]
        yy = y_feet if REP_FEET_STACKED else -LEVEL_GAP
        for i in [i for i in m.by_group("replica_col") if i.port == p.tag]:
            lf = m.leaves.get(i.cell)
            if lf is None or i.name == ML.rep_drv.get(p.tag):
                continue
            cc, g = ML.leaf(i.cell)
            if lf.kind == "column":
                tr = _place_trans(xc0, yy - g.height, g.width, g.height)
                pl = ML.insert(i.name, i.cell, cc, tr, g.width, g.height, _leaf_pins(g))
                _col_pins(ML, pl, i)
                rails = {round(xc0, 4): "VDD", round(xc0 + g.width, 4): "VSS"}
                rep_levels.append((yy, yy - g.height, rails))
                yy -= g.height + LEVEL_GAP
            else:
                tr = _place_trans(xc0, yy - g.height, g.width, g.height)
                pl = ML.insert(i.name, i.cell, cc, tr, g.width, g.height, _leaf_pins(g))
                _row_pins(ML, pl, i)
                _gate_power(ML, pl, g)
                yy -= g.height + LEVEL_GAP
        ML.rep_bottom = min(yy, getattr(ML, "rep_bottom", yy))
        y_feet = yy
    # power trunks (Metal3): VDD under the left strap, VSS under the right strap, down to the
    # bottom; every level's rails reach a Metal2 strap in the gap that runs to its trunk
    x_vdd, x_vss = ML.vdd_strap[0], ML.vss_strap[0]
    _stack12(ML, x_vdd, vdd_rows[0], "VDD", v2=True)
    _stack12(ML, x_vss, R.snap_up(H / 2), "VSS", v2=True)
    for ytop, ybot, rails in rep_levels:
        for xe, net in rails.items():
            if net == "VDD":
                y1, y2 = ytop, ytop + LEVEL_GAP / 2 - R.M1_b / 2
            else:
                y1, y2 = ybot - LEVEL_GAP / 2 + R.M1_b / 2, ybot
            ML.box("Metal1", xe - LL.RAIL_H, y1, xe + LL.RAIL_H, y2)
            ML.term(net, [Terminal(xe, R.snap_up((y1 + y2) / 2 - EPS), 2, 1)])
    for ytop, ybot, rails in levels:
        for net in ("VDD", "VSS"):
            xe_list = sorted(x for x, n in rails.items() if n == net)
            if not xe_list:
                continue
            if net == "VDD":
                y1, y2 = ytop, ytop + LEVEL_GAP / 2 - R.M1_b / 2
            else:
                y1, y2 = ybot - LEVEL_GAP / 2 + R.M1_b / 2, ybot
            ys = R.snap_up((y1 + y2) / 2 - EPS)
            xt = x_vdd if net == "VDD" else x_vss
            for xe in xe_list:
                ML.box("Metal1", xe - LL.RAIL_H, y1, xe + LL.RAIL_H, y2)
                ML.box("Via1", xe - R.V1_a / 2, ys - R.V1_a / 2, xe + R.V1_a / 2, ys + R.V1_a / 2)
            if min(xe_list) < xt < max(xe_list) and not (x_vdd < min(xe_list) and x_vss > max(xe_list)):
                pass
            xa = min(xe_list + [xt]) - WIRE_END
            xb = max(xe_list + [xt]) + WIRE_END
            ML.box("Metal2", xa, ys - HW, xb, ys + HW, net)
            ML.box("Via2", xt - R.Vn_a / 2, ys - R.Vn_a / 2, xt + R.Vn_a / 2, ys + R.Vn_a / 2)
            ML.trunk_y[net] = min(ML.trunk_y.get(net, ys), ys)
    y_periph = min([l[1] for l in levels] + [0.0]) - LEVEL_GAP
    log(f"column periphery placed ({time.time() - ML.t0:.1f} s)")

    # ---------------------------------------------------------------- predecoders ('gate' leaves)
    y_pre = min(y_periph, getattr(ML, "rep_bottom", y_periph))
    x_pre = left_edge
    for i in m.by_group("predec"):
        cc, g = ML.leaf(i.cell)
        tr = _place_trans(x_pre, y_pre - g.height, g.width, g.height)
        pl = ML.insert(i.name, i.cell, cc, tr, g.width, g.height, _leaf_pins(g))
        _row_pins(ML, pl, i)
        x_pre += g.width
    if m.by_group("predec"):
        _rail_to_trunks(ML, left_edge, x_pre, y_pre - H, y_pre - H + LL.RAIL_H / 2 * 2 - LL.RAIL_H / 2,
                        y_pre - LL.RAIL_H / 2, LL.RAIL_H)
    y_std_top = y_pre - H - BLOCK_GAP

    # ---------------------------------------------------------------- standard cells
    std = [i for i in m.insts if i.cell in A.STDCELLS]
    # rows as wide as the macro above them (array, its row drivers and the replica columns)
    std_right = max(right_edge, x_rep - BLOCK_GAP, ML.top.dbbox().right)
    x0 = left_edge
    rows_std = []
    cur, curw = [], 0.0
    for i in std:
        cc = ML.stdcell(i.cell)
        w = kdb.Region(cc.shapes(ML.ly.find_layer(189, 4))).bbox().width() * R.DBU
        if curw + w + (std_gap if cur else 0.0) > (std_right - left_edge) and cur:
            rows_std.append(cur)
            cur, curw = [], 0.0
        if cur:
            curw += std_gap
        cur.append((i, cc, w))
        curw += w
    if cur:
        rows_std.append(cur)
    yrow = y_std_top
    for k, rowc in enumerate(rows_std):
        my = k % 2 == 1
        ybase = yrow - STD_ROW_H
        x = x0
        for n_in_row, (i, cc, w) in enumerate(rowc):
            if n_in_row and std_gap:
                # a gap between two cells (routing room): rails and NWell bridged across it
                xg = x + std_gap
                for yc in (ybase, ybase + STD_ROW_H):
                    ML.box("Metal1", x, yc - STD_RAIL_H / 2, xg, yc + STD_RAIL_H / 2)
                nw = kdb.Region(cc.shapes(ML.ly.find_layer(*R.L["NWell"]))).bbox().to_dtype(R.DBU)
                if not nw.empty():
                    nwt = _place_trans(x, ybase, w, STD_ROW_H, my=my) * nw
                    ML.box("NWell", x - EPS, nwt.bottom, xg + EPS, nwt.top)
                x = xg
            tr = _place_trans(x, ybase, w, STD_ROW_H, my=my)
            ML.top.insert(kdb.DCellInstArray(cc.cell_index(), tr))
            pins = _std_pins(ML.ly, cc)
            for pn, reg in pins.items():
                if pn in ("VDD", "VSS"):
                    continue
                net = i.nets[pn]
                regt = reg.transformed(tr.to_itype(R.DBU))
                _std_term(ML, net, regt)
            x += w
        # rails of this row: VSS at ybase (k even) / top (k odd)
        yv, yd = (ybase, ybase + STD_ROW_H) if not my else (ybase + STD_ROW_H, ybase)
        _rail_to_trunks(ML, x0, x, None, yv, yd, STD_RAIL_H)
        yrow = ybase
    # the channel under the standard cells carries the pins' jogs: wider with more pins
    n_sig = sum(1 for p in m.pins if p not in ("VDD", "VSS"))
    # under the channel: the bottom power stripes (Metal5, over the pins' Metal3 corridors)
    y_bottom = yrow - BLOCK_GAP - PITCH * math.ceil(n_sig / PINS_PER_CHANNEL_TRACK) - PWR_ZONE
    log(f"standard cells placed: {len(std)} in {len(rows_std)} rows ({time.time() - ML.t0:.1f} s)")

    # ---------------------------------------------------------------- macro pins (Metal3, bottom edge)
    # pins ordered by the mean x of what they connect to (straight routes, few crossings)
    def _sink_x(pn):
        xs_ = [t.x for g in ML.terms.get(pn, []) for t in g[:1]]
        return (sum(xs_) / len(xs_) if xs_ else 0.0, m.pins.index(pn))
    sig_pins = sorted([p for p in m.pins if p not in ("VDD", "VSS")], key=_sink_x)
    x_all1 = left_edge          # right of the VDD trunk (a pin under it has no way up)
    x_all2 = max(x_rep, xr + strap) + BLOCK_GAP
    span = x_all2 - x_all1
    pitch = max(0.82, R.snap_up(span / (len(sig_pins) + 1)))
    ypin = y_bottom - PIN_LEN
    for k, pn in enumerate(sig_pins):
        x = R.snap_up(x_all1 + (k + 1) * pitch)
        stub = ML.box("Metal3", x - HW, ypin, x + HW, ypin + PIN_LEN, pn)
        ML.soft.add(("Metal3", stub.left, stub.bottom, stub.right, stub.top))
        ML.box("Metal3.pin", x - HW, ypin, x + HW, ypin + PIN_LEN)
        ML.text("Metal3.text", pn, x, ypin + PIN_LEN / 2)
        ML.term(pn, [Terminal(x, round(ypin + PIN_LEN - WIRE_END, 3), 3)])
        # a Metal3 corridor from the stub up to the standard cells is kept for the pin's net
        ML.corridors.append((pn, (x - HW, ypin + PIN_LEN, x + HW, y_bottom + PWR_ZONE + BLOCK_GAP)))
    # VDD / VSS pins on the straps
    ML.box("Metal1.pin", ML.vdd_strap[0] - strap / 2, ML.vdd_strap[1] - VDD_RAIL_H,
           ML.vdd_strap[0] + strap / 2, ML.vdd_strap[2] + VDD_RAIL_H)
    ML.text("Metal1.text", "VDD", ML.vdd_strap[0], (ML.vdd_strap[1] + ML.vdd_strap[2]) / 2)
    ML.box("Metal1.pin", ML.vss_strap[0] - strap / 2, 0.0, ML.vss_strap[0] + strap / 2, AH)
    ML.text("Metal1.text", "VSS", ML.vss_strap[0], AH / 2)

    placed_groups = {"array", "replica"}
    missing = [i.name for i in m.insts if i.group not in placed_groups and i.cell not in A.STDCELLS
               and i.name not in ML.placed]
    if missing:
        raise NotImplementedError(f"instances without a place in the floor plan: {missing}")
    # trunks
    ML.box("Metal3", ML.vdd_strap[0] - HW, ML.trunk_y["VDD"] - WIRE_END, ML.vdd_strap[0] + HW,
           vdd_rows[0] + WIRE_END, "VDD")
    ML.box("Metal3", ML.vss_strap[0] - HW, ML.trunk_y["VSS"] - WIRE_END, ML.vss_strap[0] + HW,
           R.snap_up(H / 2) + WIRE_END, "VSS")
    ML.term("VDD", [Terminal(ML.vdd_strap[0], y, 3) for y in _along(ML.trunk_y["VDD"], vdd_rows[0])][:40])
    ML.term("VSS", [Terminal(ML.vss_strap[0], y, 3) for y in _along(ML.trunk_y["VSS"], R.snap_up(H / 2))][:40])

    # ---------------------------------------------------------------- power stripes (PDN pins)
    bb = ML.top.dbbox()
    x_lo, x_hi = round(bb.left - 1.0, 3), round(bb.right + 1.0, 3)
    stripes = _power_stripes(ML, x_lo, x_hi, y_bottom, bb.top, vdd_rows[-1] + VDD_RAIL_H, AH,
                             strap)

    # ---------------------------------------------------------------- route
    y_lo, y_hi = round(ypin - 0.5, 3), round(ML.top.dbbox().top, 3)
    xs = grid_lines(ML.lines_x, x_lo, x_hi)
    ys = grid_lines(ML.lines_y, y_lo, y_hi)
    router = Router(xs, ys)
    _obstacles(ML, router)
    for b in stripes:
        # wide Metal5 (> Mn_e_w): Mn_e space to it, not Mn_b
        g = R.snap_up(MN_E - R.Mn_b)
        router.add_metal(5, (b.left - g, b.bottom - g, b.right + g, b.top + g), None)
    log(f"router grid {len(xs)} x {len(ys)}, obstacles loaded ({time.time() - ML.t0:.1f} s)")
    nets = []
    for net, groups in ML.terms.items():
        if len(groups) >= 2:
            nets.append(Net(net, groups))
    def span_of(n):
        xs_ = [t.x for g in n.terms for t in g]
        ys_ = [t.y for g in n.terms for t in g]
        return (max(xs_) - min(xs_)) + (max(ys_) - min(ys_))
    power = [n for n in nets if n.name in ("VDD", "VSS")]
    sig = sorted([n for n in nets if n.name not in ("VDD", "VSS")], key=span_of)
    _reserve_terminals(router, nets)
    order = sig + power
    for n in order:
        # terminal groups ordered by distance from the first (a rough tree order)
        g0 = n.terms[0][0]
        n.terms = [n.terms[0]] + sorted(n.terms[1:], key=lambda g: abs(g[0].x - g0.x) + abs(g[0].y - g0.y))
    for pn, box in ML.corridors:
        router.add_metal(3, box, pn, virtual=True)
    failed = _route_all(router, order, log)
    for k in range(GLOBAL_PASSES):
        if not failed:
            break
        # everything up again, the nets that failed first
        bad = [n for n in order if n.name in failed]
        log(f"global pass {k + 1}: {len(bad)} nets failed, routing them first")
        for n in order:
            router.rip(n.name)
        order = bad + [n for n in order if n.name not in failed]
        failed = _route_all(router, order, log)
    failed = list(failed.values())
    log(f"routed {len(nets)} nets, {len(failed)} failed ({time.time() - ML.t0:.1f} s)")
    log(f"close vias merged: {router.merge_close_vias()}, notch fills: {router.fill_notches()}, "
        f"necks patched: {router.fix_necks()}")
    for layer, (x1, y1, x2, y2), net in router.shapes:
        ML.top.shapes(ML.li[layer]).insert(kdb.DBox(x1, y1, x2, y2))

    # ---------------------------------------------------------------- planted layout faults
    for f in layout_faults:
        if f == "short_decoder_outputs":
            # rows 0 and 1 of the first port: Metal2 bridge between their wordline jogs
            x0, y0, xa = ML.wl_jogs[(m.ports[0].tag, 0)]
            x1, y1, _ = ML.wl_jogs[(m.ports[0].tag, 1)]
            ML.box("Metal2", x0 - HW, min(y0, y1) - HW, x0 + HW, max(y0, y1) + HW)
        else:
            raise ValueError(f"unknown layout fault {f!r}; choose from {LAYOUT_FAULTS}")

    # ---------------------------------------------------------------- boundary, write
    bb = ML.top.dbbox()
    ML.box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{m.top}.gds"
    write_gds(ML.ly, gds)
    return gds, ML, failed


RESERVE_LOOK = 1.5      # um: groups of other nets this close are checked when a pad is reserved


def _reserve_terminals(router, nets):
    """Reserve one pad per terminal group, in net order: the first alternative a wire can
    leave (`Router.escapes`). A pad that would leave a not yet reserved group of another net
    nearby without such an alternative (two pins of a standard cell side by side) is taken back
    and the group's next alternative tried; with none that fits, the first free one is kept."""
    todo = [(n, k) for n in nets for k in range(len(n.terms))]
    B = RESERVE_LOOK
    buckets = {}
    for idx, (n, k) in enumerate(todo):
        t = n.terms[k][0]
        buckets.setdefault((int(math.floor(t.x / B)), int(math.floor(t.y / B))), []).append(idx)
    done = set()
    for idx, (n, k) in enumerate(todo):
        g = n.terms[k]
        free = [t for t in g if router.escapes(t, n.name)] or \
            [t for t in g if router.usable(t, n.name)]
        pick = None
        for t in free:
            undo = []
            router.reserve(t, n.name, undo)
            bx, by = int(math.floor(t.x / B)), int(math.floor(t.y / B))
            ok = True
            for dx in (-1, 0, 1):
                for dy in (-1, 0, 1):
                    for o in buckets.get((bx + dx, by + dy), ()):
                        on, ok_ = todo[o]
                        if o in done or o == idx or on.name == n.name:
                            continue
                        og = on.terms[ok_]
                        if abs(og[0].x - t.x) > RESERVE_LOOK or abs(og[0].y - t.y) > RESERVE_LOOK:
                            continue
                        if not any(router.escapes(u, on.name) for u in og):
                            ok = False
                            break
                    if not ok:
                        break
                if not ok:
                    break
            if ok:
                pick = t
                break
            router.unreserve(undo)
        if pick is None:
            pick = free[0] if free else g[0]
            router.reserve(pick, n.name)
        done.add(idx)
        n.terms[k] = [pick] + [t for t in g if t is not pick]


def _via_stack(ML, x, y, lo, hi, net):
    """VIA_N x VIA_N cuts of Via(lo)..Via(hi-1) at (x, y), a PWR_PAD square on every metal from
    Metal(lo) to Metal(hi) (the ends included, so every enclosure is met whatever lands there)."""
    metals = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
    h = PWR_PAD / 2
    for k in range(lo, hi + 1):
        ML.box(metals[k], x - h, y - h, x + h, y + h, net if 2 <= k <= 4 else None)
    for v in range(lo, hi):
        a = R.V1_a if v == 1 else R.Vn_a
        sp = R.V1_b if v == 1 else R.Vn_b
        span = VIA_N * a + (VIA_N - 1) * sp
        for i in range(VIA_N):
            for j in range(VIA_N):
                cx = x - span / 2 + a / 2 + i * (a + sp)
                cy = y - span / 2 + a / 2 + j * (a + sp)
                ML.box(f"Via{v}", cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2)


def _power_stripes(ML, x_lo, x_hi, y_bottom, y_top, vdd_strap_top, vss_strap_top, strap):
    """Metal5 power stripes across the whole macro width for a power grid to land on (TopVia1
    from TopMetal1, or Via4 from Metal4): at the top, VSS then VDD above the array; at the
    bottom, VSS then VDD under the standard cells, above the signal pins' stubs. Each stripe
    is a Metal5.pin with its label and reaches the boundary at both sides. Joined by
    construction: the top VDD stripe by the VDD strap (Metal1, left) carried up to it and a
    Via1-Via4 stack; the top VSS stripe likewise from the VSS strap (right); the bottom VDD
    stripe from the VDD trunk (Metal3) carried down to it, Via3-Via4 stack; the bottom VSS
    stripe by a Metal5 drop from a Via3-Via4 stack on the VSS trunk's lowest point.
    Returns the stripe boxes (router obstacles)."""
    x_vdd, x_vss = ML.vdd_strap[0], ML.vss_strap[0]
    out = []

    def stripe(net, y1):
        b = ML.box("Metal5", x_lo, y1, x_hi, y1 + PWR_W)
        ML.box("Metal5.pin", x_lo, y1, x_hi, y1 + PWR_W)
        for x in (x_lo + PWR_W, x_hi - PWR_W):
            ML.text("Metal5.text", net, x, y1 + PWR_W / 2)
        out.append(b)
        ML.pwr_stripes.append((net, b))
        return y1 + PWR_W / 2

    # top: VSS stripe first (the VDD strap passes under it on Metal1 only)
    y = R.snap_up(y_top + BLOCK_GAP)
    yc_vss = stripe("VSS", y)
    yc_vdd = stripe("VDD", y + PWR_W + MN_E)
    ML.box("Metal1", x_vdd - strap / 2, vdd_strap_top - EPS, x_vdd + strap / 2, yc_vdd)
    _via_stack(ML, x_vdd, yc_vdd, 1, 5, "VDD")
    ML.pwr_stacks["VDD_top"] = (x_vdd, yc_vdd)
    ML.box("Metal1", x_vss - strap / 2, vss_strap_top - EPS, x_vss + strap / 2, yc_vss)
    _via_stack(ML, x_vss, yc_vss, 1, 5, "VSS")
    # bottom: VDD lowest (the VSS drop on Metal5 ends on the VSS stripe above it)
    yb_vdd = stripe("VDD", R.snap_up(y_bottom + MN_E))
    yb_vss = stripe("VSS", R.snap_up(y_bottom + MN_E) + PWR_W + MN_E)
    yt = ML.trunk_y["VDD"]
    ML.box("Metal3", x_vdd - HW, yb_vdd, x_vdd + HW, yt, "VDD")
    _via_stack(ML, x_vdd, yb_vdd, 3, 5, "VDD")
    yt = ML.trunk_y["VSS"] - WIRE_END - PWR_PAD / 2
    ML.box("Metal3", x_vss - HW, yt, x_vss + HW, ML.trunk_y["VSS"], "VSS")
    _via_stack(ML, x_vss, yt, 3, 5, "VSS")
    b = ML.box("Metal5", x_vss - PWR_PAD / 2, yb_vss, x_vss + PWR_PAD / 2, yt)
    out.append(b)
    return out


PWR_W = 2.0                 # Metal5 power stripe width (um): room for a TopVia1 array on it
MN_E = R._r("Mn_e")         # Metal(n) space to a wide (> Mn_e_w) metal (kit M5.e)
assert PWR_W > R._r("Mn_e_w")
VIA_N = 2                   # cuts per side of a power via stack
PWR_PAD = R.snap_up(VIA_N * R.V1_a + (VIA_N - 1) * max(R.V1_b, R.Vn_b)
                    + 2 * max(R.V1_c1, R.Vn_c1, R.Mn_c1))
PWR_ZONE = R.snap_up(2 * PWR_W + 3 * MN_E)     # height of the bottom stripes' band


def _route_all(router, order, log):
    """Route the nets in `order`; a net that fails rips up its own wiring and every routed net
    near the terminal it could not reach (radius growing with its failures), is routed again
    first and the ripped nets after it. Deterministic: the same order gives the same result.
    Returns {net: message} of the nets still unrouted after RIP_MAX_FAILS tries."""
    from collections import deque
    by_name = {n.name: n for n in order}
    pending = deque(order)
    fails, failed = {}, {}
    steps = 0
    while pending:
        n = pending.popleft()
        steps += 1
        try:
            router.route(n)
            failed.pop(n.name, None)
            continue
        except RouteError as e:
            err = e
        router.rip(n.name)
        k = fails[n.name] = fails.get(n.name, 0) + 1
        if k > RIP_MAX_FAILS or steps > RIP_MAX_STEPS:
            failed[n.name] = str(err)
            continue
        blockers = []
        radius = RIP_RADIUS * k
        while not blockers and radius < RIP_RADIUS * 16:
            for x, y in err.where:
                blockers += [b for b in router.routed_near(x, y, radius)
                             if b != n.name and b not in blockers]
            radius *= 2
        log(f"  rip-up #{k} for {n.name}: {len(blockers)} nets ({err})")
        for b in blockers:
            router.rip(b)
        for b in reversed(blockers):
            if by_name[b] in pending:
                pending.remove(by_name[b])
            pending.appendleft(by_name[b])
        pending.appendleft(n)
    return failed


REP_FEET_STACKED = True    # replica columns side by side, their foot leaves one port under another
GLOBAL_PASSES = 2          # whole re-routes with the failed nets first, when rip-up is not enough
RIP_RADIUS = 1.5           # um around an unreachable terminal, times the net's failure count
RIP_MAX_FAILS = 8
RIP_MAX_STEPS = 4000


def _col_pins(ML, pl, i):
    for pn, (layer, b, o) in pl.pins.items():
        if pn in ("VDD", "VSS"):
            continue
        net = i.nets[pn]
        ML.known.append((layer, b, net))
        xc = b.center().x
        if o == "v":
            ML.term(net, [Terminal(xc, y_, 3, 2) for y_ in _along(b.bottom, b.top)])
        else:
            ML.term(net, [Terminal(xc, b.center().y, 3, 2), Terminal(xc, b.center().y, 2)])


def _row_pins(ML, pl, i):
    for pn, (layer, b, o) in pl.pins.items():
        if pn in ("VDD", "VSS"):
            continue
        net = i.nets[pn]
        ML.known.append((layer, b, net))
        yc = b.center().y
        xs_ = _along(b.left, b.right)
        ML.term(net, [Terminal(x, yc, 3, 2) for x in xs_] + [Terminal(x, yc, 2) for x in xs_])


def _along(a, b, step=0.41):
    """Via positions along a pin track [a, b]: centre first, then every `step` outwards."""
    lo, hi = a + WIRE_END, b - WIRE_END
    c = (a + b) / 2
    out = [c]
    k = 1
    while c - k * step >= lo - EPS or c + k * step <= hi + EPS:
        for v in (c - k * step, c + k * step):
            if lo - EPS <= v <= hi + EPS:
                out.append(v)
        k += 1
    return [round(round(v / R.GRID) * R.GRID, 4) for v in out][:5]


def _stack12(ML, x, y, net, v2=True):
    """Via1 (+ Via2) at (x, y) with a Metal2 pad long enough for Mn.d."""
    ML.box("Via1", x - R.V1_a / 2, y - R.V1_a / 2, x + R.V1_a / 2, y + R.V1_a / 2)
    L = R.snap_up(R.Mn_d / R.Mn_a) / 2
    ML.box("Metal2", x - L, y - HW, x + L, y + HW, net)
    if v2:
        ML.box("Via2", x - R.Vn_a / 2, y - R.Vn_a / 2, x + R.Vn_a / 2, y + R.Vn_a / 2)


def _rail_to_trunks(ML, xa, xb, _unused, y_vss, y_vdd, rail_h):
    """Extend a horizontal row's VDD rail (centre y_vdd) left to the VDD trunk and its VSS rail
    (centre y_vss) right to the VSS trunk; Via1/Via2 onto the trunks."""
    x_vdd, x_vss = ML.vdd_strap[0], ML.vss_strap[0]
    h = rail_h / 2
    L = R.snap_up(R.Mn_d / R.Mn_a) / 2
    ML.box("Metal1", x_vdd - L, y_vdd - h, xa + EPS, y_vdd + h)
    _stack12(ML, x_vdd, y_vdd, "VDD")
    ML.box("Metal1", min(xb, x_vss) - EPS, y_vss - h, max(xb, x_vss + L), y_vss + h)
    _stack12(ML, x_vss, y_vss, "VSS")
    ML.trunk_y["VDD"] = min(ML.trunk_y.get("VDD", y_vdd), y_vdd)
    ML.trunk_y["VSS"] = min(ML.trunk_y.get("VSS", y_vss), y_vss)


def _gate_power(ML, pl, g):
    """Rails of a lone leaf: a terminal at each rail's end (Via1 to Metal2)."""
    for pn in ("VDD", "VSS"):
        if pn in pl.pins:
            _, b, o = pl.pins[pn]
        else:
            continue
        ML.term(pn, [Terminal(round(R.snap_up(b.left + 0.4), 3), round(b.center().y, 3), 2, 1),
                     Terminal(round(R.snap_up(b.right - 0.4), 3), round(b.center().y, 3), 2, 1)])


def _std_term(ML, net, reg):
    """Terminal on a standard-cell Metal1 pin: Via1 centres whose enclosure fits the pin
    (alternatives spread over the pin; the router keeps the first one free of other pads)."""
    ax = int(round((R.V1_a / 2 + R.V1_c1) / R.DBU))
    ay = int(round((R.V1_a / 2 + R.V1_c) / R.DBU))
    cands = []
    for sx, sy in ((ax, ay), (ay, ax)):
        core = reg.sized(-sx, -sy, 2)
        for p in core.each():
            bb = p.bbox()
            for fy in (0.5, 0.0, 1.0, 0.25, 0.75):
                for fx in (0.5, 0.0, 1.0):
                    pt = kdb.Point(int(bb.left + fx * bb.width()), int(bb.bottom + fy * bb.height()))
                    pt = kdb.Point(int(round(pt.x / 5)) * 5, int(round(pt.y / 5)) * 5)
                    if core.interacting(kdb.Region(kdb.Box(pt, pt).enlarged(1, 1))).count():
                        cands.append((pt.x * R.DBU, pt.y * R.DBU))
    if not cands:
        raise ValueError(f"standard-cell pin of {net}: no room for a Via1")
    seen = []
    for c in cands:
        if c not in seen:
            seen.append(c)
    ML.term(net, [Terminal(x, y, 2, 1) for x, y in seen] + [Terminal(x, y, 3, 1) for x, y in seen])


def _obstacles(ML, router):
    ly, top = ML.ly, ML.top
    known = {}
    for layer, b, net in ML.known:
        known.setdefault(layer, []).append((b, net))
    lay_ids = {"Metal2": 2, "Metal3": 3, "Metal4": 4, "Metal5": 5}
    via_ids = {"Via1": 1, "Via2": 2, "Via3": 3, "Via4": 4}
    for name, li in ML.li.items():
        if name not in lay_ids and name not in via_ids:
            continue
        reg = kdb.Region(top.begin_shapes_rec(li))
        reg.merge()
        kn = known.get(name, [])
        if kn:
            kreg = kdb.Region()
            for b, _ in kn:
                kreg.insert(b.to_itype(R.DBU))
            reg = reg - kreg
        for poly in reg.each():
            for part in poly.decompose_trapezoids():
                bb = part.bbox().to_dtype(R.DBU)
                box = (bb.left, bb.bottom, bb.right, bb.top)
                if name in lay_ids:
                    router.add_metal(lay_ids[name], box, None)
                else:
                    router.add_via(via_ids[name], box, None)
        for b, net in kn:
            box = (b.left, b.bottom, b.right, b.top)
            if name in lay_ids:
                router.add_metal(lay_ids[name], box, net, virtual=(name,) + box in ML.soft)


def write_gds(ly, path, cell=None):
    """GDS without time stamps (the same layout gives the same bytes)."""
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    if cell is not None:
        opt.select_cell(cell.cell_index())
    ly.write(str(path), opt)


def short_decoder_outputs(gds, info, out) -> Path:
    """Planted fault on a written macro GDS: the wordlines (decoder outputs) of rows 0 and 1 of
    the first port joined by a Metal2 bar at their jog in the row-driver gap (LVS must fail)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(info["top"])
    p = info["first_port"]
    x0, y0, _ = info["wl_jogs"][f"{p}0"]
    x1, y1, _ = info["wl_jogs"][f"{p}1"]
    top.shapes(ly.layer(*R.L["Metal2"])).insert(
        kdb.DBox(x0 - HW, min(y0, y1) - HW, x0 + HW, max(y0, y1) + HW))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_gds(ly, out)
    return out


def open_power_stripe(gds, info, out) -> Path:
    """Planted fault on a written macro GDS: the Via4 cuts joining the top VDD stripe to its
    stack removed (the stripe, a VDD pin, floats). The kit LVS does not see it (a net without
    devices is purged); `signoff.power_pins_connected` must."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(info["top"])
    x, y = info["pwr_stacks"]["VDD_top"]
    h = PWR_PAD / 2
    li = ly.layer(66, 0)
    area = kdb.DBox(x - h, y - h, x + h, y + h).to_itype(ly.dbu)
    gone = [sh for sh in top.shapes(li).each_overlapping(area)]
    if not gone:
        raise ValueError("open_power_stripe: no Via4 at the top VDD stack")
    for sh in gone:
        top.shapes(li).erase(sh)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_gds(ly, out)
    return out


def layout_macro(variant="8t_1w1r", rows=4, cols=4, out_dir=Path("build/macro"), faults=(),
                 layout_faults=(), log=print):
    """Build, place, route and write the macro GDS and its CDL; returns (gds, cdl, info).
    faults: circuit faults of assembly.build; layout_faults: LAYOUT_FAULTS drawn into the GDS
    (the CDL stays the good circuit)."""
    t0 = time.time()
    m = A.build(variant, rows, cols, faults=faults)
    for std_gap in STD_GAPS:
        # a congested standard-cell area: place the cells again with gaps between them
        gds, ML, failed = build_layout(m, out_dir, log=log, layout_faults=layout_faults,
                                       std_gap=std_gap)
        if not failed:
            break
        log(f"{len(failed)} nets unrouted with standard-cell gap {std_gap} um")
    _, cdl_text = A.netlists(m)
    cdl = Path(out_dir) / f"{m.top}.cdl"
    cdl.write_text(cdl_text)
    if failed:
        raise RouteError(f"{m.top}: {len(failed)} nets unrouted: " + "; ".join(failed[:5]))
    return gds, cdl, {"top": m.top, "macro": m, "seconds": time.time() - t0,
                      "wl_jogs": {f"{k[0]}{k[1]}": v for k, v in ML.wl_jogs.items()},
                      "first_port": m.ports[0].tag,
                      "pwr_stacks": dict(ML.pwr_stacks),
                      "straps": {"VDD": ML.vdd_strap, "VSS": ML.vss_strap},
                      "pwr_stripes": [(n, (b.left, b.bottom, b.right, b.top))
                                      for n, b in ML.pwr_stripes],
                      "width": ML.top.dbbox().width(), "height": ML.top.dbbox().height()}
