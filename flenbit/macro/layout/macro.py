"""Layout of the whole register-file macro from its structured description
(flenbit.macro.assembly.build) on the compact bitcell (flenbit.layout.compact): placement by
construction, inter-block nets by the maze router.

Floor plan (x right, y up; the array's lower tap row at y = 0, its left edge at x = 0):

    [VDD strap][row-leaf groups of the left ports] [tap row / bitcell array R x C / tap row]
        [right ports' row-leaf groups][VSS strap] [replica driver | replica column] ...
                        [ column periphery: one level per (port, leaf kind), one leaf per
                          column, one cell width each, levels abutting            ]
                        [ VDD bus (Metal2), VSS bus (Metal1)                      ]
    [ predecoders | first kit standard cells ]
    [ kit standard-cell rows: input latches, clock and read/write control ]
    macro pins (Metal3) along the bottom edge; Metal5 VDD/VSS stripes over the array rows

Row leaves. A compact row (~1.1 um) holds no transistor row pair, so a row leaf spans a slot of
SLOT_ROWS cell rows and drives one of its two middle rows: the slot edges sit between the two
closest wordlines of the port (mirrored rows), which keeps every driven wordline TRACK_LO from
the leaf rails. Two slot grids staggered by two rows (groups 0 and 1, GROUP_GAP apart) and two
drivers side by side per slot drive every row. Each driver's wordline is its own Metal2 track at
its row's wordline y; the other wordlines of the port (and of the ports further out on that
side) cross it on reserved feed-through tracks; beside the array a Via2 takes each wordline up
to the cell's Metal3 wordline (`g["wl_y"]`). Supply: a group's rails run to Metal1 spines on
both sides (VSS / VDD, the outermost to the macro's VDD strap on the left and VSS strap on the
right), the array's lower tap-row Metal3 rails to the array-side spines (left VSS, right VDD),
every spine down to the periphery buses.

Columns. Bitlines leave the array's lower tap row on Metal2 (`g["tracks"]`); the router joins
them to the column leaves' pins. Column leaves are one cell width (`compact.layout_geometry`
width), mirrored like the cell columns, so their rails meet on the column edges: VDD on even,
VSS on odd edges, continuous through the abutting levels down to the VDD (Metal2) and VSS
(Metal1) buses, which run to the Metal3 trunks under the straps.

Replica columns (one per read port) right of the VSS strap: its driver is a row leaf beside the
accessed (far) row, the cells' tied wordlines and bitlines get a Via2 onto the cell's own Metal2
supply line or the tap row's Metal3 rail of their net; its foot leaves sit under it.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ...layout import compact as CP
from ...layout import rules as R
from ...layout.array import _trans as cell_trans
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
STD_SITE = 0.48              # kit standard-cell site width (um)
STD_GAPS = (0.0, 2 * STD_SITE)   # gaps between standard cells tried in turn (placement retry)
PINS_PER_CHANNEL_TRACK = 8  # one more routing track under the standard cells per 8 pins
PIN_LEN = R.snap_up(R.Mn_d / R.Mn_a) + 0.28
EPS = 1e-6
SLOT_ROWS = LL.SLOT_ROWS    # cell rows per row-leaf slot; its drivers sit in its middle two rows
if SLOT_ROWS != 4:          # two staggered grids x two middle rows cover every row only so
    raise ValueError(f"leaf.SLOT_ROWS={SLOT_ROWS}: the row-driver floor plan needs 4")
SPINE_W = R.snap_up(LL.RAIL_H)              # Metal1 supply spine beside a row-leaf group
# gap between two row-leaf groups: the leaves' NWells (NW_e beyond their edges) NW_b apart, and
# two spines (the outer group's VSS, the inner group's VDD) between the rail ends
GROUP_GAP = R.snap_up(max(2 * R.NW_e + R.NW_b, 3 * R.M1_b + 2 * SPINE_W))
TOP_GAP = R.snap_up(R.NW_b + R.NW_e + R.Vn_a + 2 * R.Vn_c1)   # array foot -> first level
BL_STUB = R.snap_up(TOP_GAP / 2 + R.Vn_a / 2 + R.Vn_c1)      # bitline Metal2 below the array
BUS_W = R.snap_up(2 * LL.RAIL_H)            # periphery VSS bus height (Metal1)
# periphery VDD bus height (Metal2): below the wide-metal width Mn.e.w, so the router's Mn.b
# space to it holds (a wide Metal2 would need Mn.e)
BUS_W2 = round(math.ceil(R._r("Mn_e_w") / (2 * R.GRID) - 1) * 2 * R.GRID, 6)
BUS_GAP = R.snap_up(max(R.M1_b, R.Mn_b) + R.V1_a / 2 + R.V1_c1)
STRAP_W = R.snap_up(2 * LL.RAIL_H)          # VDD / VSS Metal1 straps (macro power pins)
BUS_TERM_SPAN = 3.0         # um at the VDD bus end where its router access points (5 at most) lie
M1_E = R._r("M1_e")         # Metal1 space to a wide (> M1.e.w) Metal1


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
        self.variants = {}         # leafv key -> (cell, LeafLayout)
        self.blocks = []           # (label, (x1, y1, x2, y2)) of the floor plan (pictures)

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
            self.cellgeo = CP.draw_cell(c, self.ly, cc)
            sc = self.ly.create_cell(c.name + "_strap")
            self.strapgeo = CP.draw_strap(self.cellgeo, self.ly, sc)
            self.leafcell[c.name] = cc
            self.leafcell[c.name + "_strap"] = sc
        return self.leafcell[c.name], self.leafcell[c.name + "_strap"]

    def pitch_of(self, lf):
        if lf.kind == "column":
            p = LL.column_pitch(lf, self.W)
            if p > self.W + EPS:
                raise ValueError(f"column leaf {lf.name} needs {p / self.W:.0f} cell widths; "
                                 f"the compact periphery takes one (cell width {self.W})")
            return p
        return self.P

    def leafv(self, name, orient="R0", pin_y=None, pin_edge=None, reserve=()):
        """A leaf drawn with its own tracks (pin_y, reserve): one GDS cell per distinct set,
        named <leaf>_t<n> (a leaf with tracks of its own never keeps the plain name, so the LVS
        alignment flattens all its copies and the schematic's leaf alike and compares their
        devices at the top; a plain leaf keeps its name and is compared as a cell)."""
        lf = self.m.leaves[name]
        pitch = self.pitch_of(lf)
        key = (name, orient, tuple(sorted((pin_y or {}).items())),
               tuple(sorted((pin_edge or {}).items())), tuple(sorted(round(y, 6) for y in reserve)))
        if key not in self.variants:
            n = sum(1 for k in self.variants if k[0] == name)
            cname = f"{name}_t{n}" if (pin_y or reserve) else name
            cc = self.ly.create_cell(cname)
            g = LL.draw_leaf(lf, self.ly, cc, pitch, orient, pin_y=pin_y, pin_edge=pin_edge,
                             reserve=reserve)
            self.variants[key] = (cc, g)
        return self.variants[key]

    def leaf(self, name, kind_pitch=None, pin_edge=None):
        return self.leafv(name, "R90" if self.m.leaves[name].kind == "column" else "R0",
                          pin_edge=pin_edge)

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


def _v1(ML, x, y):
    ML.box("Via1", x - R.V1_a / 2, y - R.V1_a / 2, x + R.V1_a / 2, y + R.V1_a / 2)


def _v2(ML, x, y):
    ML.box("Via2", x - R.Vn_a / 2, y - R.Vn_a / 2, x + R.Vn_a / 2, y + R.Vn_a / 2)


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


def _slot_base(wly, rows):
    """Row index b0 (0 or 1) of the slot boundaries of a port: the row edge between the two
    closest wordlines of the port (mirrored rows put them 2 x (edge distance) apart), so each
    driver's own wordline track keeps TRACK_LO from the leaf rails."""
    d_even = abs(wly(0) - wly(-1))
    d_odd = abs(wly(1) - wly(0))
    return 0 if d_even <= d_odd else 1


def _row_block(ML, m, p, wls_through, x_inner, side, Y0, wl_y, log):
    """Place the row drivers of port p in two staggered groups of SLOT_ROWS-row slots (each
    slot: the drivers of its two middle rows side by side), from x_inner outwards on `side`.
    Returns dict(x_out (outer edge), groups [(x1, x2, rails)], wl (row -> (net, y, x_pin_edge)))."""
    H, P = ML.H, ML.P
    insts = sorted([i for i in m.by_group("row") if i.port == p.tag], key=lambda i: i.row)
    a_wl = m.cell.access[p.index].wl
    b0 = _slot_base(lambda r: wl_y(a_wl, r), m.rows)
    sgn = -1 if side == "L" else 1
    out = {"groups": [], "wl": {}}
    x = x_inner
    place = {}
    for i in insts:
        r = i.row
        s = 0 if (r - b0) % SLOT_ROWS in (1, 2) else 1
        sb = r - ((r - b0 - 2 * s) % SLOT_ROWS)
        j = r - sb            # 1 or 2
        place[r] = (s, sb, j)
    # a slot with one driver (at the ends of the array) puts it in the inner column, so no two
    # leaves of a group touch only at a corner
    n_in = {}
    for r, (s, sb, j) in place.items():
        n_in[(s, sb)] = n_in.get((s, sb), 0) + 1
    place = {r: (s, sb, j if n_in[(s, sb)] == 2 else 1, j) for r, (s, sb, j) in place.items()}
    w = None
    for s in (0, 1):
        mine = {r: v for r, v in place.items() if v[0] == s}
        if not mine:
            continue
        sbs = sorted({v[1] for v in mine.values()})
        q0 = sbs[0]
        # leaf cells
        cells = {}
        for r, (_, sb, j, _j) in mine.items():
            yb = Y0 + sb * H
            mir = ((sb - q0) // SLOT_ROWS) % 2 == 1
            def lf_y(y):
                yl = y - yb
                return round(P - yl if mir else yl, 6)
            own = lf_y(wl_y(a_wl, r))
            res = []
            for wl in wls_through:
                for rr in range(sb - 1, sb + SLOT_ROWS + 1):
                    yy = lf_y(wl_y(wl, rr))
                    if 0 < yy < P and abs(yy - own) > EPS:
                        res.append(yy)
            inst = next(ii for ii in insts if ii.row == r)
            cc, g = ML.leafv(inst.cell, "R0", pin_y={"WL": own}, pin_edge={"WL": "right"},
                             reserve=sorted(set(res)))
            cells[r] = (inst, cc, g, yb, mir, j)
        gw = max(v[2].width for v in cells.values())
        w = gw if w is None else max(w, gw)
        # two columns: j=1 inner, j=2 outer
        xcol = {1: x if side == "R" else x - gw, 2: x + gw if side == "R" else x - 2 * gw}
        for r, (inst, cc, g, yb, mir, j) in sorted(cells.items()):
            x0 = xcol[j]
            tr = _place_trans(x0, yb, g.width, P, mx=(side == "R"), my=mir)
            pl = ML.insert(inst.name, inst.cell, cc, tr, g.width, P, _leaf_pins(g))
            _, pb, _ = pl.pins["WL"]
            out["wl"][r] = (inst.nets["WL"], pb.center().y, pb.right if side == "L" else pb.left)
            ML.done_by_construction.add((inst.name, "WL"))
            _row_pins(ML, pl, inst, skip=("WL", "VDD", "VSS"))
        # rails of the group: slot edges, VSS at even ones (slot q0 unmirrored)
        n_sl = (sbs[-1] - q0) // SLOT_ROWS + 1
        rails = []
        for e in range(n_sl + 1):
            y = Y0 + (q0 + e * SLOT_ROWS) * H
            rails.append(("VSS" if e % 2 == 0 else "VDD", y, e == 0, e == n_sl))
        x1, x2 = (x, x + 2 * gw) if side == "R" else (x - 2 * gw, x)
        out["groups"].append((x1, x2, rails))
        x = x2 + GROUP_GAP if side == "R" else x1 - GROUP_GAP
    out["x_out"] = x - GROUP_GAP if side == "R" else x + GROUP_GAP
    return out


def _rail_box(ML, x1, x2, y, first, last):
    """A group rail (slot edge y) from x1 to x2 (the whole group width and on to a spine)."""
    h = LL.RAIL_H
    lo = y if first else y - h
    hi = y if last else y + h
    if first:
        hi = y + h
    if last:
        lo = y - h
    ML.box("Metal1", min(x1, x2), lo, max(x1, x2), hi)
    return lo, hi


def build_layout(m: A.Macro, out_dir: Path, log=print, layout_faults=(), std_gap=0.0):
    ML = MacroLayout(m)
    cell = m.cell
    bc, sc = ML.bitcell()
    cg, sg = ML.cellgeo, ML.strapgeo
    W, H, HT = cg["width"], cg["height"], sg["height"]
    P = round(SLOT_ROWS * H, 6)
    ML.W, ML.H, ML.P = W, H, P
    rows, cols = m.rows, m.cols
    rps = CP.rows_per_strap(cg, HT)
    if rows > rps:
        raise ValueError(f"rows={rows}: more than one tap-row span ({rps} rows) is not laid out")
    w_db, h_db, ht_db = (int(round(v / R.DBU)) for v in (W, H, HT))
    Y0 = HT                              # row 0's lower edge (tap row below it from y = 0)
    AT = Y0 + rows * H                   # top of the last row (top tap row above it)
    AH = AT + HT
    AW = cols * W

    def wl_y(wl, r):
        yc = cg["wl_y"][wl]
        return Y0 + r * H + (H - yc if r % 2 else yc)

    def bl_x(bl, c, x0=0.0):
        xt = cg["tracks"][bl]
        return x0 + ((c + 1) * W - xt if c % 2 else c * W + xt)

    # Metal2 of the cell beyond its x edges (wordline head bars): the wordline's Via2 keeps clear
    m2_out = max([0.0] + [max(-r.x1, r.x2 - W) for r in cg["rects"] if r.layer == "Metal2"])
    VIA_OFF = R.snap_up(m2_out + R.Mn_b + R.Vn_a / 2 + R.Vn_c1)

    # ---------------------------------------------------------------- array
    for c in range(cols):
        for y in (0, int(round(AT / R.DBU))):
            t = kdb.Trans(kdb.Trans.M90, (c + 1) * w_db, y) if c % 2 else kdb.Trans(0, False, c * w_db, y)
            ML.top.insert(kdb.CellInstArray(sc.cell_index(), t))
    for i in m.by_group("array"):
        t = kdb.Trans(kdb.Vector(0, ht_db)) * cell_trans(i.row, i.col, w_db, h_db)
        ML.top.insert(kdb.CellInstArray(bc.cell_index(), t))
    a_insts = {(i.row, i.col): i for i in m.by_group("array")}
    bl_names = list(cg["tracks"])
    for c in range(cols):
        nets = a_insts[(0, c)].nets
        for bl in bl_names:
            x = bl_x(bl, c)
            b = ML.box("Metal2", x - HW, -BL_STUB, x + HW, 0.0, nets[bl])
            ML.term(nets[bl], [Terminal(x, R.snap_up(-BL_STUB + R.Vn_a / 2 + R.Vn_c1), 3, 2)])
    ML.blocks.append((f"array {rows}x{cols}", (0.0, 0.0, AW, AH)))
    log(f"array placed ({time.time() - ML.t0:.1f} s)")

    # ---------------------------------------------------------------- row drivers
    # the array-side gap: leaf NWell to the cells' Activ (ROW_GAP) and the spine between the
    # leaves' rail ends and the cells' Metal1
    m1_out = max([0.0] + [max(-r.x1, r.x2 - W) for r in cg["rects"] if r.layer == "Metal1"])
    ARRAY_GAP = R.snap_up(max(ROW_GAP, m1_out + 2 * R.M1_b + SPINE_W, VIA_OFF + R.Vn_a / 2
                              + R.Vn_c1))
    port_side = {}
    for k, p in enumerate(m.ports):
        port_side[p.tag] = "L" if k % 2 == 0 else "R"
    row_ports = [p for p in m.ports if any(i.port == p.tag for i in m.by_group("row"))]
    blocks = {}
    wl_ends = {}          # (port, row) -> (net, y, x of the leaf pin's array-side end)
    groups_all = {"L": [], "R": []}
    for s_ in "LR":
        sgn = -1 if s_ == "L" else 1
        x_in = -ARRAY_GAP if s_ == "L" else AW + ARRAY_GAP
        ps = [p for p in row_ports if port_side[p.tag] == s_]
        for k, p in enumerate(ps):
            # wordlines crossing this block: its own and those of the ports further out
            through = [m.cell.access[q.index].wl for q in ps[k:]]
            blk = _row_block(ML, m, p, through, x_in, s_, Y0, wl_y, log)
            blocks[p.tag] = blk
            ys_ = [y for _, _, rl in blk["groups"] for _, y, _, _ in rl]
            ML.blocks.append((f"{p.tag} row\ndrivers", (min(g_[0] for g_ in blk["groups"]), min(ys_),
                                                      max(g_[1] for g_ in blk["groups"]), max(ys_))))
            groups_all[s_] += blk["groups"]
            wl_ends.update({(p.tag, r): v for r, v in blk["wl"].items()})
            x_in = blk["x_out"] + sgn * GROUP_GAP
    # wordlines: Metal2 from the leaf pin's array-side end to a Via2 beside the array, Metal3
    # onto the cell's wordline
    for (tag, r), (net, y, xe) in sorted(wl_ends.items()):
        s_ = port_side[tag]
        pad = R.Vn_a / 2 + R.Vn_c1
        if s_ == "L":
            xv = -VIA_OFF
            ML.box("Metal2", xe - EPS, y - HW, xv + pad, y + HW, net)
            ML.box("Metal3", xv - pad, y - HW, 0.0, y + HW, net)
        else:
            xv = AW + VIA_OFF
            ML.box("Metal2", xv - pad, y - HW, xe + EPS, y + HW, net)
            ML.box("Metal3", AW, y - HW, xv + pad, y + HW, net)
        _v2(ML, xv, y)
        # the planted decoder short's bar: in the gap, one space off the via's pad
        xf = xv + (1 if s_ == "R" else -1) * (pad + R.Mn_b + HW)
        ML.wl_jogs[(tag, r)] = (R.snap_up(xf) if s_ == "R" else -R.snap_up(-xf), y, xv)
    # supply of the row-leaf groups. Per side, groups from the array outwards: a group's
    # inner rails (left: VSS, right: VDD) run to the spine on its inner side (the array-side
    # spine for the first group), its outer rails to the spine on its outer side or, for the
    # outermost group, to the macro's VDD (left) / VSS (right) strap.
    spine_list = []      # (net, x, [(y_lo, y_hi) of the rails it joins])
    strap_x = {}
    for s_ in "LR":
        grs = sorted(groups_all[s_], key=lambda gr: abs((gr[0] + gr[1]) / 2 - AW / 2))
        if not grs:
            continue
        sgn = -1 if s_ == "L" else 1
        inner_net, outer_net = ("VSS", "VDD") if s_ == "L" else ("VDD", "VSS")
        off = R.M1_b + SPINE_W / 2
        for gi, (x1, x2, rails) in enumerate(grs):
            xin_e, xout_e = (x2, x1) if s_ == "L" else (x1, x2)
            xs_in = xin_e - sgn * off
            ys = [_rail_box(ML, xout_e, xs_in, y, f, l) for net, y, f, l in rails if net == inner_net]
            spine_list.append((inner_net, xs_in, ys))
            last = gi + 1 == len(grs)
            xs_out = xout_e + sgn * (BLOCK_GAP / 2 if last else off)
            ys = [_rail_box(ML, xin_e, xs_out, y, f, l) for net, y, f, l in rails if net == outer_net]
            if last:
                strap_x[outer_net] = (xs_out, ys)
            else:
                spine_list.append((outer_net, xs_out, ys))
    for net, x, ys in spine_list:
        ML.box("Metal1", x - SPINE_W / 2, min(a for a, _ in ys), x + SPINE_W / 2, max(b for _, b in ys))
    log(f"array + row drivers placed ({time.time() - ML.t0:.1f} s)")
    ML._spines = spine_list

    # ---------------------------------------------------------------- power straps (macro pins)
    # VDD strap (Metal1) left of the outermost left group, VSS strap right of the outermost
    # right group; the array's tap-row Metal3 rails join the array-side spines
    x_vdd, ys_vdd = strap_x["VDD"]
    x_vss, ys_vss = strap_x["VSS"]
    sr = sg["rail_y"]
    arr_sp = {}
    for net, x, ys in spine_list:
        if net == "VSS" and x < 0 and (net not in arr_sp or x > arr_sp[net][0]):
            arr_sp[net] = (x, ys)
        if net == "VDD" and x > AW and (net not in arr_sp or x < arr_sp[net][0]):
            arr_sp[net] = (x, ys)
    for net in ("VSS", "VDD"):
        xs_, ys = arr_sp[net]
        y = sr[net]
        x1, x2 = (xs_, 0.0) if net == "VSS" else (AW, xs_)
        ML.box("Metal3", x1 - (WIRE_END if net == "VSS" else 0.0), y - HW,
               x2 + (WIRE_END if net == "VDD" else 0.0), y + HW, net)
        _stack12(ML, xs_, y, net)
        lo = min(a for a, _ in ys)
        if y - SPINE_W / 2 < lo:
            ML.box("Metal1", xs_ - SPINE_W / 2, y - SPINE_W / 2, xs_ + SPINE_W / 2, lo)
        ys.append((y - SPINE_W / 2, y + SPINE_W / 2))
    # the straps run the height of the array and its row drivers (a pin for a hook-up)
    blk_lo = min([y for _, _, rl in groups_all["L"] + groups_all["R"] for _, y, _, _ in rl] + [0.0])
    blk_hi = max([y for _, _, rl in groups_all["L"] + groups_all["R"] for _, y, _, _ in rl] + [AH])
    ys_vdd.append((blk_lo, blk_hi))
    ys_vss.append((blk_lo, blk_hi))
    ML.vdd_strap = (x_vdd, min(a for a, _ in ys_vdd), max(b for _, b in ys_vdd))
    ML.vss_strap = (x_vss, min(a for a, _ in ys_vss), max(b for _, b in ys_vss))
    left_edge = x_vdd - STRAP_W / 2 - BLOCK_GAP / 2
    right_edge = x_vss + STRAP_W / 2

    # ---------------------------------------------------------------- replica column(s)
    x_rep = x_vss + STRAP_W / 2 + BLOCK_GAP
    rep_info = []
    rep_stack_y = {}
    vss_strap_lo = ML.vss_strap[1]
    for p in m.ports:
        reps = sorted([i for i in m.by_group("replica") if i.port == p.tag], key=lambda i: i.row)
        if not reps:
            continue
        a_wl = cell.access[p.index].wl
        acc = next(i.row for i in reps if i.nets[a_wl] not in ("VDD", "VSS"))
        rcol = [i for i in m.by_group("replica_col") if i.port == p.tag]
        drv = next(i for i in rcol if i.cell in m.leaves and {"A", "B", "WL"} <= set(m.leaves[i.cell].pins))
        b0 = _slot_base(lambda r: wl_y(a_wl, r), rows)
        s = 0 if (acc - b0) % SLOT_ROWS in (1, 2) else 1
        sb = acc - ((acc - b0 - 2 * s) % SLOT_ROWS)
        yb = Y0 + sb * H
        cc, g = ML.leafv(drv.cell, "R0", pin_y={"WL": round(wl_y(a_wl, acc) - yb, 6)},
                         pin_edge={"WL": "right"})
        pl = ML.insert(drv.name, drv.cell, cc, _place_trans(x_rep, yb, g.width, P), g.width, P,
                       _leaf_pins(g))
        ML.rep_drv[p.tag] = drv.name
        ML.done_by_construction.add((drv.name, "WL"))
        _row_pins(ML, kdb_pins_except(pl, ("WL",)), drv)
        _gate_power(ML, pl, g)
        xc0 = R.snap_up(x_rep + g.width + ARRAY_GAP)
        for y in (0, int(round(AT / R.DBU))):
            ML.top.insert(kdb.CellInstArray(sc.cell_index(), kdb.Trans(int(round(xc0 / R.DBU)), y)))
        for i in reps:
            t = kdb.Trans(int(round(xc0 / R.DBU)), ht_db) * cell_trans(i.row, 0, w_db, h_db)
            ML.top.insert(kdb.CellInstArray(bc.cell_index(), t))
        # the replica wordline from the driver
        _, pb, _ = pl.pins["WL"]
        net, y = drv.nets["WL"], pb.center().y
        xv = xc0 - VIA_OFF
        pad = R.Vn_a / 2 + R.Vn_c1
        ML.box("Metal2", pb.right - EPS, y - HW, xv + pad, y + HW, net)
        ML.box("Metal3", xv - pad, y - HW, xc0, y + HW, net)
        _v2(ML, xv, y)
        ML.known.append(("Metal2", pb, net))
        ML.term(net, [Terminal(x_, y, 3, 2) for x_ in _along(pb.left, pb.right)])
        # wordlines tied to VDD / VSS: a Via2 onto the cell's own Metal2 supply line; others
        # (the forcing wordline of 2RW) a Metal3 stub to the right for the router
        x_end = xc0 + W + BLOCK_GAP
        for i in reps:
            for wl in cg["wl_y"]:
                n_ = i.nets[wl]
                if i.row == acc and wl == a_wl:
                    continue
                y = wl_y(wl, i.row)
                if n_ in ("VDD", "VSS"):
                    _v2(ML, xc0 + _tie_x(cg, wl, n_, i.row % 2 == 1), y)
                else:
                    xe = xc0 + W + BLOCK_GAP / 2
                    ML.box("Metal3", xc0 + W, y - HW, xe, y + HW, n_)
                    ML.term(n_, [Terminal(xe - WIRE_END, y, 3)])
        # bitlines: tied ones by a Via2 onto the bottom tap row's Metal3 rail of their net;
        # the replica bitline down to the foot leaves (router)
        rbl = None
        for bl in bl_names:
            n_ = reps[0].nets[bl]
            x = bl_x(bl, 0, xc0)
            if n_ in ("VDD", "VSS"):
                _v2(ML, x, sr[n_])
            else:
                rbl = n_
                ML.box("Metal2", x - HW, -BL_STUB, x + HW, 0.0, n_)
                ML.term(n_, [Terminal(x, R.snap_up(-BL_STUB + R.Vn_a / 2 + R.Vn_c1), 3, 2)])
        # supply: the bottom tap row's VSS rail left onto the VSS strap, VDD right to the router
        y = sr["VSS"]
        ML.box("Metal3", x_vss - WIRE_END, y - HW, xc0, y + HW, "VSS")
        if "VSS" not in rep_stack_y:
            _stack12(ML, x_vss, y, "VSS")
            rep_stack_y["VSS"] = y
        vss_strap_lo = min(vss_strap_lo, y - SPINE_W / 2)
        rep_info.append((p.tag, xc0, x_rep, rcol, drv))
        ML.blocks.append((f"{p.tag}\nrepl.", (xc0, 0.0, xc0 + W, AH)))
        x_rep = x_end + BLOCK_GAP
    if rep_info:
        # the replica columns' bottom tap-row VDD rails joined into one line (their rails merge)
        # that ends right of the last column in a router terminal
        y = sr["VDD"]
        x_e = rep_info[-1][1] + W + BLOCK_GAP
        ML.box("Metal3", rep_info[0][1], y - HW, x_e, y + HW, "VDD")
        ML.term("VDD", [Terminal(x_e - WIRE_END, y, 3)])
    if vss_strap_lo < ML.vss_strap[1]:
        ML.box("Metal1", x_vss - STRAP_W / 2, vss_strap_lo, x_vss + STRAP_W / 2, ML.vss_strap[1])
        ML.vss_strap = (x_vss, vss_strap_lo, ML.vss_strap[2])
    log(f"replica placed ({time.time() - ML.t0:.1f} s)")

    # ---------------------------------------------------------------- column periphery
    # one level per (port, leaf kind), leaves of one cell width abutting (rails continuous
    # along the column edges: VDD at even, VSS at odd column edges)
    y = -TOP_GAP
    for p in m.ports:
        insts = [i for i in m.by_group("column") if i.port == p.tag]
        for kc in dict.fromkeys(i.cell for i in insts):
            cc, g = ML.leaf(kc)
            ML.blocks.append((f"{p.tag}: {kc}", (0.0, y - g.height, AW, y)))
            for i in [i for i in insts if i.cell == kc]:
                x = i.col * W
                tr = _place_trans(x, y - g.height, g.width, g.height, mx=i.col % 2 == 1)
                pl = ML.insert(i.name, kc, cc, tr, g.width, g.height, _leaf_pins(g))
                _col_pins(ML, pl, i)
            y -= g.height
    y_lv = y
    # replica foot: column leaves under each replica column (abutting), rails to the router;
    # then the gate/row leaves stacked under the first replica driver
    y_feet = -TOP_GAP
    for tag, xc0, xr0, rcol, drv in rep_info:
        yy = -TOP_GAP
        for i in rcol:
            lf = m.leaves.get(i.cell)
            if lf is None or lf.kind != "column":
                continue
            cc, g = ML.leaf(i.cell)
            tr = _place_trans(xc0, yy - g.height, g.width, g.height)
            pl = ML.insert(i.name, i.cell, cc, tr, g.width, g.height, _leaf_pins(g))
            _col_pins(ML, pl, i)
            yy -= g.height
        if yy < -TOP_GAP:
            for net, xe in (("VDD", xc0 + LL.RAIL_H / 2), ("VSS", xc0 + W - LL.RAIL_H / 2)):
                y2 = yy - R.snap_up(BUS_GAP + PITCH)
                ML.box("Metal1", xe - LL.RAIL_H / 2, y2, xe + LL.RAIL_H / 2, yy + EPS)
                ML.term(net, [Terminal(xe, R.snap_up(y2 + R.V1_a / 2 + R.V1_c1), 2, 1)])
            yy = yy - R.snap_up(BUS_GAP + PITCH)
        y_feet = min(y_feet, yy)
    yy = y_feet - ROW_GAP
    x_feet = rep_info[0][2] if rep_info else 0.0
    for tag, xc0, xr0, rcol, drv in rep_info:
        for i in rcol:
            lf = m.leaves.get(i.cell)
            if lf is None or lf.kind == "column" or i.name == drv.name:
                continue
            cc, g = ML.leaf(i.cell)
            tr = _place_trans(x_feet, yy - g.height, g.width, g.height)
            pl = ML.insert(i.name, i.cell, cc, tr, g.width, g.height, _leaf_pins(g))
            _row_pins(ML, pl, i)
            _gate_power(ML, pl, g)
            yy -= g.height + ROW_GAP
    ML.rep_bottom = yy
    if rep_info:
        ML.blocks.append(("replica\nfeet", (x_feet, yy + ROW_GAP, max(b.box.right for b in ML.placed.values()
                                                                      if b.inst.startswith(("XRPRE", "XRWLL", "XDET", "XRPC"))),
                                              -TOP_GAP)))
    # periphery buses under the levels: VDD (Metal2) joins the even column edges' rails and
    # the VDD spines; VSS (Metal1) below it the odd edges' rails and the VSS spines
    y_vb = y_lv - BUS_GAP - BUS_W2 / 2
    y_sb = y_vb - BUS_W2 / 2 - BUS_GAP - BUS_W / 2
    xv_r = max([x for n, x, _ in spine_list if n == "VDD"] + [AW])
    xs_l = min([x for n, x, _ in spine_list if n == "VSS"] + [0.0])
    ML.box("Metal2", x_vdd - WIRE_END, y_vb - BUS_W2 / 2, xv_r + WIRE_END, y_vb + BUS_W2 / 2, "VDD")
    # router access to the VDD bus at its right end (replica feet and drivers)
    ML.term("VDD", [Terminal(x_, y_vb, 3, 2) for x_ in _along(xv_r - BUS_TERM_SPAN, xv_r)])
    ML.box("Metal1", xs_l - SPINE_W / 2, y_sb - BUS_W / 2, x_vss + WIRE_END, y_sb + BUS_W / 2)
    for b in range(cols + 1):
        xb = b * W
        x1 = xb - (LL.RAIL_H if b > 0 else 0.0)
        x2 = xb + (LL.RAIL_H if b < cols else 0.0)
        if b % 2 == 0:
            ML.box("Metal1", x1, y_vb - BUS_W2 / 2, x2, y_lv + EPS)
            _v1(ML, (x1 + x2) / 2, y_vb)
        else:
            ML.box("Metal1", x1, y_sb - BUS_W / 2, x2, y_lv + EPS)
    for net, x, ys in spine_list:
        top = min(a for a, _ in ys)
        if net == "VDD":
            ML.box("Metal1", x - SPINE_W / 2, y_vb - BUS_W2 / 2, x + SPINE_W / 2, top + EPS)
            _v1(ML, x, y_vb)
        else:
            ML.box("Metal1", x - SPINE_W / 2, y_sb - BUS_W / 2, x + SPINE_W / 2, top + EPS)
    _v2(ML, x_vdd, y_vb)
    _stack12(ML, x_vss, y_sb, "VSS")
    ML.trunk_y["VDD"] = y_vb
    ML.trunk_y["VSS"] = y_sb
    y_periph = y_sb - BUS_W / 2 - BLOCK_GAP
    log(f"column periphery placed ({time.time() - ML.t0:.1f} s)")

    # ---------------------------------------------------------------- predecoders ('gate' leaves)
    y_pre = min(y_periph, ML.rep_bottom)
    x_pre = left_edge
    for i in m.by_group("predec"):
        cc, g = ML.leaf(i.cell)
        tr = _place_trans(x_pre, y_pre - g.height, g.width, g.height)
        pl = ML.insert(i.name, i.cell, cc, tr, g.width, g.height, _leaf_pins(g))
        _row_pins(ML, pl, i)
        x_pre += g.width
    if m.by_group("predec"):
        ML.blocks.append(("predecoders", (left_edge, y_pre - P, x_pre, y_pre)))
    y_std_top = y_pre - P - BLOCK_GAP

    # ---------------------------------------------------------------- standard cells
    # the first cells fill the predecoder row right of the predecoders (top-aligned: their VDD
    # rails meet, the cells' VSS rail runs right to the VSS trunk, which must lie right of
    # them), the rest fill rows as wide as the macro under the predecoder row
    std = [i for i in m.insts if i.cell in A.STDCELLS]
    std_right = max(right_edge, x_rep - BLOCK_GAP, ML.top.dbbox().right)
    x0 = left_edge
    x_first = x_pre + BLOCK_GAP
    widths = [(i, ML.stdcell(i.cell)) for i in std]
    widths = [(i, cc, kdb.Region(cc.shapes(ML.ly.find_layer(189, 4))).bbox().width() * R.DBU)
              for i, cc in widths]
    rows_std = []          # (x start, y base, mirrored, [(inst, cell, width)])
    first, curw = [], 0.0
    if m.by_group("predec") and x_vss >= x_first:
        while widths and curw + widths[0][2] + (std_gap if first else 0.0) <= std_right - x_first:
            curw += widths[0][2] + (std_gap if first else 0.0)
            first.append(widths.pop(0))
    if first:
        rows_std.append((x_first, y_pre - STD_ROW_H, False, first))
    yrow = y_std_top
    cur, curw = [], 0.0
    for i, cc, w in widths:
        if curw + w + (std_gap if cur else 0.0) > (std_right - left_edge) and cur:
            k = sum(1 for r_ in rows_std if r_[1] < y_pre - STD_ROW_H)
            rows_std.append((x0, yrow - STD_ROW_H, k % 2 == 1, cur))
            yrow -= STD_ROW_H
            cur, curw = [], 0.0
        if cur:
            curw += std_gap
        cur.append((i, cc, w))
        curw += w
    if cur:
        k = sum(1 for r_ in rows_std if r_[1] < y_pre - STD_ROW_H)
        rows_std.append((x0, yrow - STD_ROW_H, k % 2 == 1, cur))
        yrow -= STD_ROW_H
    if not first:
        yrow = min(yrow, y_std_top)
    if m.by_group("predec"):
        # predecoder rails: VDD left to the VDD trunk; VSS right to the VSS trunk, or (first
        # standard cells beside them) through those cells' rail
        if first:
            _rail_to_trunks(ML, left_edge, left_edge, None, y_pre - P + LL.RAIL_H / 2,
                            y_pre - LL.RAIL_H / 2, LL.RAIL_H, vss=False)
        else:
            _rail_to_trunks(ML, left_edge, x_pre, None, y_pre - P + LL.RAIL_H / 2,
                            y_pre - LL.RAIL_H / 2, LL.RAIL_H)
    for xs0, ybase, my, rowc in rows_std:
        x = xs0
        for n_in_row, (i, cc, w) in enumerate(rowc):
            if n_in_row and std_gap:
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
                _std_term(ML, i.nets[pn], reg.transformed(tr.to_itype(R.DBU)))
            x += w
        if xs0 == x_first and rowc is first:
            # VDD: bridged onto the predecoders' rail; VSS: the predecoders' rail and the
            # cells' joined by a Metal1 block in the gap (M1.e off both neighbours), on to
            # the VSS trunk along the cells' rail
            ML.box("Metal1", x_pre - EPS, y_pre - STD_RAIL_H / 2, x_first + EPS, y_pre)
            h = STD_RAIL_H / 2
            L = R.snap_up(R.Mn_d / R.Mn_a) / 2
            ML.box("Metal1", min(x, x_vss) - EPS, ybase - h, max(x, x_vss + L), ybase + h)
            _stack12(ML, x_vss, ybase, "VSS")
            g1, g2 = R.snap_up(x_pre + M1_E), -R.snap_up(-(x_first - M1_E))
            ML.box("Metal1", x_pre - EPS, y_pre - P, g2, y_pre - P + LL.RAIL_H)
            ML.box("Metal1", g1, ybase - h, x_first + EPS, ybase + h)
            ML.box("Metal1", g1, y_pre - P, g2, ybase + h)
            continue
        yv, yd = (ybase, ybase + STD_ROW_H) if not my else (ybase + STD_ROW_H, ybase)
        _rail_to_trunks(ML, x0, x, None, yv, yd, STD_RAIL_H)
    ML.blocks.append((f"kit standard cells ({len(rows_std) - (1 if first else 0)} rows"
                      + (" + beside the predecoders)" if first else ")"), (x0, yrow, std_right, y_std_top)))
    if first:
        ML.blocks.append(("std cells", (x_first, y_pre - STD_ROW_H, std_right, y_pre)))
    n_sig = sum(1 for p in m.pins if p not in ("VDD", "VSS"))
    y_bottom = yrow - BLOCK_GAP - PITCH * math.ceil(n_sig / PINS_PER_CHANNEL_TRACK)
    if not stripes_over_array(rows, H):
        y_bottom -= PWR_ZONE          # the bottom stripe pair under the routing channel
    log(f"standard cells placed: {len(std)} in {len(rows_std)} rows ({time.time() - ML.t0:.1f} s)")

    # ---------------------------------------------------------------- macro pins (Metal3, bottom edge)
    def _sink_x(pn):
        xs_ = [t.x for g in ML.terms.get(pn, []) for t in g[:1]]
        return (sum(xs_) / len(xs_) if xs_ else 0.0, m.pins.index(pn))
    sig_pins = sorted([p for p in m.pins if p not in ("VDD", "VSS")], key=_sink_x)
    x_all1 = x_vdd + STRAP_W / 2 + BLOCK_GAP / 2     # right of the VDD trunk (no way up under it)
    x_all2 = max(x_rep, right_edge) + BLOCK_GAP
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
        ML.corridors.append((pn, (x - HW, ypin + PIN_LEN, x + HW, y_bottom + BLOCK_GAP
                                   + (0.0 if stripes_over_array(rows, H) else PWR_ZONE))))
    for net, (xs_, y1, y2) in (("VDD", ML.vdd_strap), ("VSS", ML.vss_strap)):
        ML.box("Metal1.pin", xs_ - STRAP_W / 2, y1, xs_ + STRAP_W / 2, y2)
        ML.text("Metal1.text", net, xs_, (y1 + y2) / 2)
        ML.box("Metal1", xs_ - STRAP_W / 2, y1, xs_ + STRAP_W / 2, y2)

    placed_groups = {"array", "replica"}
    missing = [i.name for i in m.insts if i.group not in placed_groups and i.cell not in A.STDCELLS
               and i.name not in ML.placed]
    if missing:
        raise NotImplementedError(f"instances without a place in the floor plan: {missing}")
    # trunks (Metal3) from the lowest standard-cell row up to the straps' lower ends
    for net, (xs_, y1, y2) in (("VDD", ML.vdd_strap), ("VSS", ML.vss_strap)):
        yt = R.snap_up(y1 + R.V1_a / 2 + R.V1_c1)
        if net in rep_stack_y:
            yt = rep_stack_y[net]          # the replica's tap-row stack is the strap's lowest
        else:
            _stack12(ML, xs_, yt, net)
        ML.box("Metal3", xs_ - HW, ML.trunk_y[net] - WIRE_END, xs_ + HW, yt + WIRE_END, net)
        ML.term(net, [Terminal(xs_, y_, 3) for y_ in _along(ML.trunk_y[net], yt)][:40])

    # ---------------------------------------------------------------- power stripes (PDN pins)
    bb = ML.top.dbbox()
    x_lo, x_hi = round(bb.left - 1.0, 3), round(bb.right + 1.0, 3)
    stripes = _power_stripes(ML, x_lo, x_hi, (Y0, AT), y_bottom)

    # ---------------------------------------------------------------- route
    y_lo, y_hi = round(ypin - 0.5, 3), round(ML.top.dbbox().top, 3)
    xs = grid_lines(ML.lines_x, x_lo, x_hi)
    ys = grid_lines(ML.lines_y, y_lo, y_hi)
    router = Router(xs, ys)
    _obstacles(ML, router)
    for b in stripes:
        g_ = R.snap_up(MN_E - R.Mn_b)
        router.add_metal(5, (b.left - g_, b.bottom - g_, b.right + g_, b.top + g_), None)
    log(f"router grid {len(xs)} x {len(ys)}, obstacles loaded ({time.time() - ML.t0:.1f} s)")
    nets = [Net(net, groups) for net, groups in ML.terms.items() if len(groups) >= 2]

    def span_of(n):
        xs_ = [t.x for g in n.terms for t in g]
        ys_ = [t.y for g in n.terms for t in g]
        return (max(xs_) - min(xs_)) + (max(ys_) - min(ys_))
    power = [n for n in nets if n.name in ("VDD", "VSS")]
    sig = sorted([n for n in nets if n.name not in ("VDD", "VSS")], key=span_of)
    _reserve_terminals(router, nets)
    order = sig + power
    for n in order:
        g0 = n.terms[0][0]
        n.terms = [n.terms[0]] + sorted(n.terms[1:], key=lambda g: abs(g[0].x - g0.x) + abs(g[0].y - g0.y))
    for pn, box in ML.corridors:
        router.add_metal(3, box, pn, virtual=True)
    failed = _route_all(router, order, log)
    for k in range(GLOBAL_PASSES):
        if not failed:
            break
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
            x0_, y0_, _ = ML.wl_jogs[(m.ports[0].tag, 0)]
            x1_, y1_, _ = ML.wl_jogs[(m.ports[0].tag, 1)]
            ML.box("Metal2", x0_ - HW, min(y0_, y1_) - HW, x0_ + HW, max(y0_, y1_) + HW)
        else:
            raise ValueError(f"unknown layout fault {f!r}; choose from {LAYOUT_FAULTS}")

    bb = ML.top.dbbox()
    ML.box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{m.top}.gds"
    write_gds(ML.ly, gds)
    return gds, ML, failed


def kdb_pins_except(pl, skip):
    """A Placed with the pins in `skip` left out (for _row_pins)."""
    q = Placed(pl.inst, pl.cell, pl.trans, pl.box, {k: v for k, v in pl.pins.items() if k not in skip})
    return q


def _tie_x(cg, wl, net, flipped):
    """x (cell frame) of a Via2 tying wordline `wl` to the cell's Metal2 `net` line: the first
    supply line whose crossing keeps Vn.b to every Via2 of the cell."""
    H = cg["height"]
    yc = cg["wl_y"][wl]
    vias = [r for r in cg["rects"] if r.layer == "Via2"]
    for x in cg["rails"][net]:
        ok = True
        for v in vias:
            dx = max(v.x1 - (x + R.Vn_a / 2), (x - R.Vn_a / 2) - v.x2, 0.0)
            dy = max(v.y1 - (yc + R.Vn_a / 2), (yc - R.Vn_a / 2) - v.y2, 0.0)
            if max(dx, dy) < R.Vn_b - EPS:
                ok = False
                break
        if ok:
            return x
    raise ValueError(f"{cg.get('name', 'cell')}: no room to tie {wl} to {net} by a Via2")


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


def _power_stripes(ML, x_lo, x_hi, array_band, zone):
    """Metal5 power stripes across the whole macro width for a power grid to land on (TopVia1
    from TopMetal1, or Via4 from Metal4), each a Metal5.pin with its label, reaching the
    boundary at both sides: a "top" pair (VSS, VDD) and a "bottom" pair (VDD, VSS). Both pairs
    lie over the array's rows (`array_band` (y_lo, y_hi), one pair per half) when it holds
    them: the array uses Metal1-Metal3 only and no route crosses it vertically, so the stripes
    take nothing from the router. A smaller array holds the top pair; the bottom pair then
    lies in `zone` (y_lo of the PWR_ZONE band under the routing channel, over the pins' Metal3
    corridors only). Joined by construction: over the array by a Via1-Via4 stack on the VDD
    strap (left) / VSS strap (right), in the zone by the Metal3 trunks under the straps carried
    down to the stripe and a Via3-Via4 stack. Returns the stripe boxes (router obstacles)."""
    x_vdd, x_vss = ML.vdd_strap[0], ML.vss_strap[0]
    out = []
    pair = 2 * PWR_W + MN_E

    def stripe(net, y1):
        b = ML.box("Metal5", x_lo, y1, x_hi, y1 + PWR_W)
        ML.box("Metal5.pin", x_lo, y1, x_hi, y1 + PWR_W)
        for x in (x_lo + PWR_W, x_hi - PWR_W):
            ML.text("Metal5.text", net, x, y1 + PWR_W / 2)
        out.append(b)
        ML.pwr_stripes.append((net, b))
        return y1 + PWR_W / 2

    lo, hi = array_band
    if hi - lo < pair - EPS:
        raise ValueError(f"power stripes: array rows {array_band} lower than a stripe pair")
    two = _two_pairs(hi - lo)
    mid = (lo + hi) / 2
    bands = [("top", (mid, hi) if two else (lo, hi), ("VSS", "VDD"))]
    if two:
        bands.append(("bottom", (lo, mid), ("VDD", "VSS")))
    for tag, (b0, b1), nets in bands:
        y1 = R.snap_up((b0 + b1) / 2 - pair / 2)
        for net, y in ((nets[0], y1), (nets[1], y1 + PWR_W + MN_E)):
            yc = stripe(net, y)
            x = x_vdd if net == "VDD" else x_vss
            _via_stack(ML, x, yc, 1, 5, net)
            ML.pwr_stacks[f"{net}_{tag}"] = (x, yc)
    if not two:
        # VDD lowest: its trunk (left of every pin) carried down onto it; VSS above: a
        # Via3-Via4 stack at the VSS trunk's foot and a Metal5 drop onto the stripe (the
        # trunk's x may be over a pin corridor)
        y1 = R.snap_up(zone + MN_E)
        yc = stripe("VDD", y1)
        ML.box("Metal3", x_vdd - HW, yc, x_vdd + HW, ML.trunk_y["VDD"], "VDD")
        _via_stack(ML, x_vdd, yc, 3, 5, "VDD")
        ML.pwr_stacks["VDD_bottom"] = (x_vdd, yc)
        y2 = y1 + PWR_W + MN_E
        stripe("VSS", y2)
        yt = ML.trunk_y["VSS"] - WIRE_END - PWR_PAD / 2
        ML.box("Metal3", x_vss - HW, yt, x_vss + HW, ML.trunk_y["VSS"], "VSS")
        _via_stack(ML, x_vss, yt, 3, 5, "VSS")
        ML.pwr_stacks["VSS_bottom"] = (x_vss, yt)
        out.append(ML.box("Metal5", x_vss - PWR_PAD / 2, y2, x_vss + PWR_PAD / 2, yt))
    return out


def _two_pairs(span):
    """Both stripe pairs fit in `span` um, one pair centred in each half: each half is a pair
    high (2 PWR_W + Mn_e) plus Mn_e between the pairs (and the grid rounding of both)."""
    return span / 2 >= 2 * PWR_W + 2 * MN_E + 2 * R.GRID


def stripes_over_array(rows, h):
    """True if both stripe pairs fit over `rows` cell rows of height h (no PWR_ZONE needed)."""
    return _two_pairs(rows * h)


PWR_W = 2.0                 # Metal5 power stripe width (um): room for a TopVia1 array on it
MN_E = R._r("Mn_e")         # Metal(n) space to a wide (> Mn_e_w) metal (kit M5.e)
if not PWR_W > R._r("Mn_e_w"):   # the stripes are wide metal: the router keeps Mn_e from them
    raise ValueError(f"PWR_W={PWR_W} um is not wider than the kit's Mn.e.w {R._r('Mn_e_w')}")
PWR_ZONE = R.snap_up(2 * PWR_W + 3 * MN_E)     # height of the bottom stripes' band (small arrays)
VIA_N = 2                   # cuts per side of a power via stack
PWR_PAD = R.snap_up(VIA_N * R.V1_a + (VIA_N - 1) * max(R.V1_b, R.Vn_b)
                    + 2 * max(R.V1_c1, R.Vn_c1, R.Mn_c1))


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


def _row_pins(ML, pl, i, skip=("VDD", "VSS")):
    """Terminals of a row leaf's pins (all but `skip`) along the pin, on Metal2 and Metal3."""
    for pn, (layer, b, o) in pl.pins.items():
        if pn in skip:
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


def _rail_to_trunks(ML, xa, xb, _unused, y_vss, y_vdd, rail_h, vss=True):
    """Extend a horizontal row's VDD rail (centre y_vdd) left to the VDD trunk and its VSS rail
    (centre y_vss) right to the VSS trunk (vss=False: VDD only); Via1/Via2 onto the trunks."""
    x_vdd, x_vss = ML.vdd_strap[0], ML.vss_strap[0]
    h = rail_h / 2
    L = R.snap_up(R.Mn_d / R.Mn_a) / 2
    ML.box("Metal1", x_vdd - L, y_vdd - h, xa + EPS, y_vdd + h)
    _stack12(ML, x_vdd, y_vdd, "VDD")
    ML.trunk_y["VDD"] = min(ML.trunk_y.get("VDD", y_vdd), y_vdd)
    if vss:
        ML.box("Metal1", min(xb, x_vss) - EPS, y_vss - h, max(xb, x_vss + L), y_vss + h)
        _stack12(ML, x_vss, y_vss, "VSS")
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
                      "blocks": list(ML.blocks),
                      "width": ML.top.dbbox().width(), "height": ML.top.dbbox().height()}
