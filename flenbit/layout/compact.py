"""Compact (thin-cell) layout style of the Flenbit bitcells under logic rules (IHP SG13G2).

No SRAM-marker exemption: every distance below comes from a named rule of `rules` (kit
tech json) or `compact_rules` (kit DRC deck text), the device W/L, and max() over the
constraints that meet at a place; a size that does not fit grows the cell.

Arrangement (x along the wordline, y along the bitline; cell origin lower left)::

    x:  edge | [outer] | core N | NWell: PU1  .  PU2 | core N | [outer] | edge
        <------------- left half ------------>|<-------- right half ---------->

The right half is the left half's arrangement rotated by 180 degrees about the centre
axis (classic thin cell): devices sit side by side along the wordline in vertical Activ
strips, every gate is a horizontal poly line (parallel to the wordlines):

* core N strip (left):  VSS contact on y=0 | PD1 (gate QB, "level A") | Q | AX1 | BL on y=H
* PU strip (left):      VDD contact on y=0 | PU1 (gate QB, level A)    | Q
* level-A poly QB runs from the outer strip over the core N strip and PU1 to a poly
  contact head on the centre axis; the right half's Q line does the same from the other
  side (rotated, so the two heads sit one above the other on the axis).
* Q is Metal1 inside the cell: core contact -> PU1 contact -> Q head on the axis.
* outer strip (optional): 8T / 10T read stack VSS | RD (level A) | RN | RA | RBL,
  or the 2RW port-B access device Q | AX1B | BLB.

Metal: bitlines, VDD and VSS are vertical Metal2 lines (one VDD and one VSS per half, on
the PU strip and in the N-P gap), wordlines horizontal Metal3 lines (one track each). Each
wordline gate gets a poly head; the outermost one sits on the cell's x edge and is shared
with the mirrored neighbour (same wordline), the core's sits in the outer-core gap; a
Metal2 bar carries Via1 -> Via2 to the Metal3 track. Edge contacts (VSS/VDD/BL) lie on the
y edges and are shared with the mirrored row.

No well or substrate taps inside the cell: a tap row (`draw_strap`, p+ taps under the N
columns, n+ taps in the NWell stripe, Metal3 VDD/VSS rails joining the Metal2 lines) is
placed once per `ROWS_PER_STRAP` rows (latch-up LU.a / LU.b: 20 um to a tie); the cell is
signed off as a unit with its strap (`layout_cell`).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import rules as R
from . import compact_rules as CR

EPS = 1e-9

# ---------------------------------------------------------------- derived sizes (um)
HC = R.Cnt_a / 2                            # half contact
CW = R.Cnt_a + 2 * R.Cnt_c                  # Activ width holding one contact
HEAD = R.Cnt_a + 2 * R.Cnt_d                # poly contact head (square)
ACT_END = HC + R.Cnt_c                      # Activ beyond a contact centre
V1_PAD_W = R.V1_a + 2 * R.V1_c              # Metal1 pad width across a Via1 (sides)
V1_PAD_L = R.V1_a + 2 * R.V1_c1             # ... and along it (endcaps)
CNT_PAD_L = R.Cnt_a + 2 * R.M1_c1           # Metal1 over a contact along its endcaps
M1_PAD_AREA_L = R.snap_up(R.M1_d / V1_PAD_W)   # a lone via pad long enough for M1.d
M2_W = R.Mn_a                               # Metal2 line / bar width
M2_PITCH = R.snap_up(R.Mn_a + R.Mn_b)
M2_BAR_MIN_L = R.snap_up(R.Mn_d / R.Mn_a)   # shortest Metal2 bar (M2.d)
M3_W = R.Mn_a
M3_PITCH = R.snap_up(R.Mn_a + R.Mn_b)
M3_END = R.Vn_a / 2 + R.Vn_c1              # Metal3 beyond a Via2 centre on the shared x edge
M3_EDGE = R.snap_up(R.Mn_b / 2 + R.Vn_a / 2 + R.Vn_c1)   # row edge -> wordline track: the
                                            # Metal2 bar's Via2 endcap clears the mirrored bar
WIRE = R.M1_a                               # Metal1 wire width


def _half(v):
    return R.snap_up(v / 2)


def _lo(v):
    """Round down to the grid."""
    import math
    return round(math.floor(round(v / R.GRID, 6)) * R.GRID, 6)


# ---------------------------------------------------------------- shapes
@dataclass(frozen=True)
class Rect:
    """One drawn rectangle (um) on a kit layer, with the net it belongs to (None: no net)."""
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str | None = None

    @staticmethod
    def of(layer, x1, y1, x2, y2, net=None):
        return Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net)

    def rot(self, cx2: float, h: float) -> "Rect":
        """Rotated by 180 degrees: x -> cx2 - x, y -> h - y."""
        return Rect.of(self.layer, cx2 - self.x2, h - self.y2, cx2 - self.x1, h - self.y1, self.net)


@dataclass(frozen=True)
class Point:
    x: float
    y: float


@dataclass
class Seg:
    """One item of a strip, bottom to top: a contact ('c', net), a gate ('g', device) or an
    uncontacted series node ('u')."""
    kind: str
    net: str | None = None
    dev: object = None
    y: float = 0.0          # contact centre, or gate bottom edge
    rw: float = 0.0         # Activ width of a contact region

    @property
    def top(self):
        return self.y + self.dev.l if self.kind == "g" else self.y


@dataclass
class Strip:
    """A vertical Activ strip: its role, kind ('n'/'p'), segments, left edge and widest width."""
    role: str
    kind: str
    segs: list
    xl: float = 0.0
    wmax: float = 0.0

    @property
    def xc(self):
        """Contact column centre (on the grid, also for an odd-width strip)."""
        return round(self.x_of(CW) + CW / 2, 6)

    @property
    def xr(self):
        return self.xl + self.wmax

    def gates(self):
        return [s for s in self.segs if s.kind == "g"]

    def contacts(self):
        return [s for s in self.segs if s.kind == "c"]

    def x_of(self, w):
        """Left edge of a width-w part centred (on the grid) in the strip."""
        return self.xl + _lo((self.wmax - w) / 2)


@dataclass
class HalfPlan:
    """One half of the cell in its own frame: x = 0 at the cell's outer edge, increasing
    towards the centre axis at x = c."""
    side: str
    own: str                # storage node drawn by this half's core (Q left, QB right)
    other: str
    core: Strip
    pu: Strip
    outer: Strip | None
    bl: str                 # core bitline
    outer_bl: str | None
    wls: dict = field(default_factory=dict)      # strip role -> wordline of its level-B gate
    c: float = 0.0          # centre axis
    y_head: float = 0.0     # own level-A head centre
    heads: dict = field(default_factory=dict)    # role -> Point of its wordline poly head
    slots: dict = field(default_factory=dict)    # role -> x of the wordline's Metal2 bar
    vss_x: float = 0.0
    level_a: tuple = (0.0, 0.0)


# ---------------------------------------------------------------- plan
def _roles(cell):
    """(left spec, right spec): dict(core PD, AX, PU, outer devices, bitlines, wordlines)."""
    v = cell.variant
    p0 = cell.access[0]
    L = dict(pd="PD1", ax="AX1", pu="PU1", own="Q", other="QB", bl=p0.bl, wl=p0.wl)
    Rt = dict(pd="PD2", ax="AX2", pu="PU2", own="QB", other="Q", bl=p0.blb, wl=p0.wl)
    if v == "8t_1w1r":
        L["outer"] = ("read", "RD", "RA")
        Rt["outer"] = None
    elif v == "10t_1w2r":
        L["outer"] = ("read", "RD0", "RA0")
        Rt["outer"] = ("read", "RD1", "RA1")
    elif v == "8t_2rw":
        L.update(ax="AX1A")
        Rt.update(ax="AX2A")
        L["outer"] = ("access", "AX1B")
        Rt["outer"] = ("access", "AX2B")
    else:
        raise ValueError(f"no compact layout plan for variant {v!r}")
    return L, Rt


def _cg(dev, rw):
    """Contact-centre-free distance from a contact region of Activ width rw to the gate of
    `dev`: Cnt.f, or Cnt.c + Gat.d where the Activ narrows to the gate width."""
    return R.Cnt_f if rw <= dev.w + EPS else max(R.Cnt_f, R.Cnt_c + R.Gat_d)


# a contact above a row-edge contact that carries a Via1 (its pad is M1_PAD_AREA_L long):
# Metal1 pads M1.b apart; above a plain contact pad: the same with the contact's pad
ABOVE_V1_EDGE = R.snap_up(max(V1_PAD_L, M1_PAD_AREA_L) / 2 + R.M1_b + CNT_PAD_L / 2)
ABOVE_CNT_EDGE = R.snap_up(CNT_PAD_L / 2 + R.M1_b + CNT_PAD_L / 2)


def _stack(segs, y0, min_y=None):
    """Place segments bottom-up from the first contact centred on y0; min_y: segment index
    -> lowest centre allowed for that contact."""
    for i, s in enumerate(segs):
        if s.kind == "c":
            ws = [segs[j].dev.w for j in (i - 1, i + 1) if 0 <= j < len(segs) and segs[j].kind == "g"]
            s.rw = max([CW] + ws)
    y = None
    for i, s in enumerate(segs):
        if i == 0:
            if s.kind != "c":
                raise ValueError("a strip starts with a contact")
            s.y = y0
            continue
        p = segs[i - 1]
        if s.kind == "g":
            if p.kind == "c":
                s.y = R.snap_up(p.y + HC + _cg(s.dev, p.rw))
            elif p.kind == "u":
                q = segs[i - 2]
                same = abs(q.dev.w - s.dev.w) < EPS
                gap = R.Gat_b if same else max(R.Gat_b, R.Act_c + R.Gat_d)
                s.y = R.snap_up(q.top + gap)
            else:
                raise ValueError("two gates without a node between them")
        elif s.kind == "c":
            s.y = R.snap_up(max(p.top + _cg(p.dev, s.rw) + HC, (min_y or {}).get(i, -1.0)))
        elif s.kind == "u":
            s.y = p.top
    return segs


def _strip(role, kind, items, y0, min_y=None):
    segs = [Seg(k, net=n, dev=d) for k, n, d in items]
    _stack(segs, y0, min_y)
    s = Strip(role, kind, segs)
    s.wmax = max([CW] + [g.dev.w for g in s.gates()])
    return s


def _half_plan(cell, spec, side):
    dv = cell.device
    pd, ax, pu = dv(spec["pd"]), dv(spec["ax"]), dv(spec["pu"])
    core = _strip("core", "n", [("c", "VSS", None), ("g", None, pd), ("c", spec["own"], None),
                                ("g", None, ax), ("c", spec["bl"], None)], 0.0,
                  {2: ABOVE_CNT_EDGE})
    pus = _strip("pu", "p", [("c", "VDD", None), ("g", None, pu), ("c", spec["own"], None)], 0.0,
                 {2: ABOVE_V1_EDGE})
    outer, outer_bl, wls = None, None, {"core": ax.g}
    o = spec["outer"]
    if o and o[0] == "read":
        rd, ra = dv(o[1]), dv(o[2])
        if rd.g != pd.g:
            raise ValueError(f"{cell.name}: read driver {rd.name} gate {rd.g} is not the "
                             f"level-A net {pd.g} of its half")
        outer = _strip("outer", "n", [("c", "VSS", None), ("g", None, rd), ("u", None, None),
                                      ("g", None, ra), ("c", ra.d, None)], 0.0)
        outer_bl = ra.d
        wls["outer"] = ra.g
    elif o and o[0] == "access":
        # bitline contact on the row edge y = 0, the gate low (beside the level-A line of
        # the core, Gat.b apart), the storage contact on top: the core's wordline head in
        # the outer-core gap then only has to clear this strip's Activ, not its poly
        axb = dv(o[1])
        outer = _strip("outer", "n", [("c", axb.d, None), ("g", None, axb),
                                      ("c", spec["own"], None)], 0.0, {2: ABOVE_V1_EDGE})
        outer_bl = axb.d
        wls["outer"] = axb.g
    for d in cell.devices:
        if d.ng != 1:
            raise ValueError(f"{cell.name}: {d.name} has ng={d.ng}; the compact layout draws "
                             f"single-finger devices only")
    return HalfPlan(side, spec["own"], spec["other"], core, pus, outer, spec["bl"], outer_bl, wls)


# ---------------------------------------------------------------- x placement
def _raised(h):
    """The core's wordline head must rise above the own-node wire crossing the outer-core
    gap (2RW: the outer strip's storage contact)."""
    return h.outer is not None and h.outer.segs[-1].net == h.own


def _place_x(h: HalfPlan):
    """Strip x positions, the wordline heads' x, Metal2 slots and the centre axis."""
    edge_strip = h.outer or h.core
    # outer edge -> first strip: level-A endcap vs the mirror's (another cell's) level-A
    # poly, the shared edge head's contact (Cnt.e) and poly (Gat.d), the strip's Metal2
    # bitline beside the edge bar, Activ half-space
    m = max(R.Act_b / 2, R.Gat_c + R.Gat_b / 2, HC + R.Cnt_e, HEAD / 2 + R.Gat_d,
            M2_W / 2 + R.Mn_b + M2_W / 2 - edge_strip.wmax / 2)
    edge_strip.xl = R.snap_up(m)
    h.heads[edge_strip.role] = Point(0.0, 0.0)
    h.slots[edge_strip.role] = 0.0
    if h.outer:
        # outer's level-B endcap, poly space, the core's head, Gat.d to the core Activ;
        # three Metal2 lines (outer bitline, the core's wordline bar, core bitline)
        # the core's head: Gat.d / Cnt.e to the core Activ, and its Metal1 pad M1.b from
        # the core's bitline pad (the pad is 'h' where the head is raised over the
        # own-node wire, see _wl_heads_y)
        pad_half = CNT_PAD_L / 2 if _raised(h) else HC
        off = max(R.Gat_d + HEAD / 2, HC + R.Cnt_e,
                  pad_half + R.M1_b + V1_PAD_W / 2 - h.core.wmax / 2)
        if h.outer.segs[0].net == "VSS":
            # read stack: its level-B (read wordline) endcap faces the core's head
            poly = R.Gat_c + R.Gat_b + HEAD / 2 + off
        else:
            # 2RW access strip: its low gate's endcap faces the core's level-A endcap; the
            # core's head sits above the strip's Activ, its contact Cnt.e from both Activs
            poly = max(2 * R.Gat_c + R.Gat_b, off + HC + R.Cnt_e)
        gap = max(poly, R.Act_b, 2 * M2_PITCH - h.outer.wmax / 2 - h.core.wmax / 2)
        h.core.xl = R.snap_up(h.outer.xr + gap)
        h.heads["core"] = Point(_lo(h.core.xl - off), 0.0)
        h.slots["core"] = R.snap_up((h.outer.xc + h.core.xc) / 2)
    # core N -> PU: NWell (NW.d + NW.c), pSD around the PFET gate and P+ vs the NFET gate
    # and N+, three Metal2 lines (core bitline, VSS, VDD)
    pu_gate_w = h.pu.gates()[0].dev.w
    n_gate_w = min(g.dev.w for g in h.core.gates())
    gap = max(R.NW_d + R.NW_c, R.pSD_d + R.pSD_c,
              R.pSD_j + R.pSD_i - (h.pu.wmax - pu_gate_w) / 2 - (h.core.wmax - n_gate_w) / 2,
              2 * M2_PITCH - h.core.wmax / 2 - h.pu.wmax / 2)
    h.pu.xl = R.snap_up(h.core.xr + gap)
    h.vss_x = R.snap_up((h.core.xc + h.pu.xc) / 2)
    # PU -> centre axis: the other half's head contact to this PU's Activ (Cnt.e), its
    # Metal1 pad beside this PU's VDD via pad, the two VDD Metal2 lines
    d = max(h.pu.wmax / 2 + R.Cnt_e + HC, HEAD / 2 + R.Gat_d + h.pu.wmax / 2,
            V1_PAD_W / 2 + R.M1_b + HC, M2_PITCH / 2)
    h.c = R.snap_up(h.pu.xc + d)


# ---------------------------------------------------------------- y / height
def _levels(h):
    ga = [h.core.segs[1], h.pu.segs[1]]
    if h.outer and h.outer.segs[1].kind == "g" and h.outer.segs[1].dev.g == h.core.segs[1].dev.g:
        ga.append(h.outer.segs[1])
    h.level_a = (min(s.y for s in ga), max(s.top for s in ga))
    g0 = h.pu.segs[1].y
    # own level-A head: overlaps the narrow connector (g0 .. g0+Gat.a) and clears the
    # mirrored row's head (Gat.b)
    h.y_head = R.snap_up(max(HEAD / 2 + R.Gat_b / 2, g0 + R.Gat_a - HEAD / 2))


def _height(hl, hr, n_wl):
    need = []
    for a, b in ((hl, hr), (hr, hl)):
        for s in [a.core, a.pu] + ([a.outer] if a.outer else []):
            top_c = s.segs[-1]
            # bitline contacts sit on the row edge (shared with the mirrored row); the PU
            # strip's top must clear the mirrored PU strip (Act.b)
            need.append(top_c.y if top_c.net != a.own else top_c.y + ACT_END + R.Act_b / 2)
        # the core's storage contact pad below its bitline contact's Via1 pad on y = H
        need.append(a.core.segs[2].y + ABOVE_V1_EDGE)
        # own head under the other half's PU gate (rotated): Gat.b; head under head
        need.append(a.y_head + HEAD / 2 + R.Gat_b + b.pu.segs[1].top)
        need.append(a.y_head + b.y_head + HEAD + R.Gat_b)
    need.append(2 * M3_EDGE + M3_PITCH * (n_wl - 1))
    return R.snap_up(max(need))


def _wl_heads_y(h, H):
    """Wordline poly head centres (y), once H is known. A head stays clear of the mirrored
    rows' heads (Gat.b), Metal1 pads (M1.b) and Metal2 bars (M2.b across a Via1 endcap)."""
    for role, p in list(h.heads.items()):
        s = h.core if role == "core" else h.outer
        g = s.segs[3] if role == "core" else s.gates()[-1]
        yc = g.y + g.dev.l / 2
        edge = role == h_edge_role(h)
        pad = max(V1_PAD_L, M1_PAD_AREA_L) / 2 if edge else \
            (V1_PAD_W / 2 if _raised(h) else CNT_PAD_L / 2)
        lim_lo = max(HEAD / 2 + R.Gat_b / 2, pad + R.M1_b / 2, R.V1_a / 2 + R.Mn_c1 + R.Mn_b / 2)
        if edge:
            # clear this strip's level-A gate and endcap (and the mirror's)
            a = s.segs[1]
            if a.kind == "g" and a.dev.g == h.core.segs[1].dev.g:
                yc = max(yc, a.top + R.Gat_b + HEAD / 2)
        if role == "core" and _raised(h):
            # the own-node Metal1 crosses the outer-core gap at the mid contact
            mid = h.core.segs[2].y
            yc = max(yc, mid + WIRE / 2 + R.M1_b + V1_PAD_W / 2)
            # the head's Metal1 bar (see _draw_half) vs the outer strip's storage pad:
            # M1.b measured corner to corner (Euclidean) from the bar's left end
            dx = (h.core.xc - V1_PAD_W / 2 - R.M1_b - M1_PAD_AREA_L) - (h.outer.xc + HC)
            dy = R.M1_b if dx <= 0 else math.sqrt(max(0.0, R.M1_b ** 2 - dx ** 2))
            yc = max(yc, h.outer.segs[-1].y + CNT_PAD_L / 2 + R.snap_up(dy) + R.GRID
                     + V1_PAD_W / 2)
        yc = R.snap_up(max(yc, lim_lo))
        if yc > H - lim_lo + EPS:
            raise ValueError(f"wordline head of {role} at y={yc} does not fit under H={H}")
        h.heads[role] = Point(p.x, yc)


def h_edge_role(h):
    return "outer" if h.outer else "core"


# ---------------------------------------------------------------- drawing one half
def _activ(s: Strip, out):
    """Activ of a strip (contact regions rw wide, gate regions W wide) and its gate poly."""
    segs = s.segs
    for i, g in enumerate(segs):
        if g.kind == "c":
            x = s.x_of(g.rw)
            out.append(Rect.of("Activ", x, g.y - ACT_END, x + g.rw, g.y + ACT_END))
        elif g.kind == "g":
            lo_n, hi_n = segs[i - 1], segs[i + 1]
            if lo_n.kind == "c":
                y1 = lo_n.y - ACT_END
            else:
                y1 = _node_step(segs[i - 2], g)
            if hi_n.kind == "c":
                y2 = hi_n.y + ACT_END
            else:
                y2 = _node_step(g, segs[i + 2])
            x = s.x_of(g.dev.w)
            out.append(Rect.of("Activ", x, y1, x + g.dev.w, y2))
            out.append(Rect.of("GatPoly", x - R.Gat_c, g.y, x + g.dev.w + R.Gat_c, g.top, g.dev.g))


def _band(s: Strip, g: Seg):
    """(floor, ceiling) for same-net poly beside strip s at its gate g: Gat.b from the
    strip's other gates (their endcaps reach Gat.c beyond the strip)."""
    i = s.segs.index(g)
    below = [x for x in s.segs[:i] if x.kind == "g"]
    above = [x for x in s.segs[i + 1:] if x.kind == "g"]
    return (below[-1].top + R.Gat_b if below else -1e9, above[0].y - R.Gat_b if above else 1e9)


def _bridge(a: Strip, ga: Seg, b: Strip, gb: Seg):
    """Poly joining gate ga of strip a to gate gb of strip b (same net) across the gap:
    the union of their y ranges, clipped near each strip to that strip's band."""
    x1, x2 = a.xr + R.Gat_d, b.xl - R.Gat_d
    za, zb = a.xr + R.Gat_c + R.Gat_b, b.xl - R.Gat_c - R.Gat_b
    lo, hi = min(ga.y, gb.y), max(ga.top, gb.top)
    fa, ca = _band(a, ga)
    fb, cb = _band(b, gb)
    xs = sorted({x1, x2} | {x for x in (za, zb) if x1 < x < x2})
    # a gate narrower than its strip: carry its own y range out to the bridge
    out = [Rect.of("GatPoly", a.x_of(ga.dev.w) + ga.dev.w, ga.y, x1, ga.top, ga.dev.g),
           Rect.of("GatPoly", x2, gb.y, b.x_of(gb.dev.w), gb.top, gb.dev.g)]
    for u, v in zip(xs, xs[1:]):
        f, c = lo, hi
        if u < za - EPS:
            f, c = max(f, fa), min(c, ca)
        if v > zb + EPS:
            f, c = max(f, fb), min(c, cb)
        if c - f < R.Gat_a - EPS:
            raise ValueError(f"level-A poly between {a.role} and {b.role} has no room "
                             f"({f:.3f}..{c:.3f})")
        out.append(Rect.of("GatPoly", u, f, v, c, ga.dev.g))
    return out


def _node_step(a, b):
    """y where the Activ of an uncontacted node between gates a (below) and b (above) steps
    from a's width to b's: Act.c beyond the wider gate (Gat.d before the narrower one, see
    _stack), half-way for equal widths."""
    if abs(a.dev.w - b.dev.w) < EPS:
        return a.top + _lo((b.y - a.top) / 2)
    if a.dev.w > b.dev.w:
        return R.snap_up(a.top + R.Act_c)
    return _lo(b.y - R.Act_c)


def _contact(out, x, y, net, pad="v"):
    """A contact with its Metal1 pad; pad 'v': endcaps above/below, 'h': left/right."""
    out.append(Rect.of("Cont", x - HC, y - HC, x + HC, y + HC, net))
    if pad == "v":
        out.append(Rect.of("Metal1", x - HC, y - CNT_PAD_L / 2, x + HC, y + CNT_PAD_L / 2, net))
    else:
        out.append(Rect.of("Metal1", x - CNT_PAD_L / 2, y - HC, x + CNT_PAD_L / 2, y + HC, net))


def _via1(out, x, y, net, long="v", alone=True):
    """Via1 with its Metal1 pad (long: direction of the endcaps; alone: the pad must meet
    M1.d by itself, else it merges with a wire that does)."""
    out.append(Rect.of("Via1", x - R.V1_a / 2, y - R.V1_a / 2, x + R.V1_a / 2, y + R.V1_a / 2, net))
    ln = max(V1_PAD_L, M1_PAD_AREA_L) if alone else V1_PAD_L
    if long == "v":
        out.append(Rect.of("Metal1", x - V1_PAD_W / 2, y - ln / 2, x + V1_PAD_W / 2, y + ln / 2, net))
    else:
        out.append(Rect.of("Metal1", x - ln / 2, y - V1_PAD_W / 2, x + ln / 2, y + V1_PAD_W / 2, net))


def _via2(out, x, y, net):
    out.append(Rect.of("Via2", x - R.Vn_a / 2, y - R.Vn_a / 2, x + R.Vn_a / 2, y + R.Vn_a / 2, net))


def _wire(out, layer, pts, net, w=WIRE):
    """Manhattan path of width w through points (square ends at the points)."""
    for a, b in zip(pts, pts[1:]):
        out.append(Rect.of(layer, min(a.x, b.x) - w / 2, min(a.y, b.y) - w / 2,
                           max(a.x, b.x) + w / 2, max(a.y, b.y) + w / 2, net))


def _head(out, p, net):
    out.append(Rect.of("GatPoly", p.x - HEAD / 2, p.y - HEAD / 2, p.x + HEAD / 2, p.y + HEAD / 2, net))
    _contact(out, p.x, p.y, net, "v")


def _draw_half(h: HalfPlan, H, other: HalfPlan, tracks):
    out = []
    strips = [h.core, h.pu] + ([h.outer] if h.outer else [])
    for s in strips:
        _activ(s, out)
    # ---- level-A poly: bridges between neighbouring strips, connector to the own head
    def gate_a(s):
        g = s.segs[1]
        return g if g.kind == "g" and g.dev.g == h.core.segs[1].dev.g else None

    chain = ([h.outer] if h.outer and gate_a(h.outer) else []) + [h.core, h.pu]
    for a, b in zip(chain, chain[1:]):
        out += _bridge(a, gate_a(a), b, gate_a(b))
    g0 = h.pu.segs[1]
    net_a = g0.dev.g
    head = Point(h.c, h.y_head)
    out.append(Rect.of("GatPoly", h.pu.x_of(g0.dev.w) + g0.dev.w, g0.y, h.c + HEAD / 2,
                       g0.y + R.Gat_a, net_a))
    _head(out, head, net_a)
    # ---- wordline heads, poly from the gate to the head, Metal1 to the bar's Via1
    for role, p in h.heads.items():
        s = h.core if role == "core" else h.outer
        g = s.segs[3] if role == "core" else s.gates()[-1]
        wl = g.dev.g
        gx = s.x_of(g.dev.w)
        out.append(Rect.of("GatPoly", p.x, g.y, gx, g.top, wl))
        out.append(Rect.of("GatPoly", p.x - HEAD / 2, min(g.y, p.y - HEAD / 2), p.x + HEAD / 2,
                           max(g.top, p.y + HEAD / 2), wl))
        xs = h.slots[role]
        _contact(out, p.x, p.y, wl, "h" if role == "core" and _raised(h) else "v")
        if role == "core" and _raised(h):
            # between the outer storage pad and the core bitline pad: one bar long enough
            # for M1.d, ending M1.b before the core's bitline pad
            _via1(out, xs, p.y, wl, "h", alone=False)
            x2 = h.core.xc - V1_PAD_W / 2 - R.M1_b
            out.append(Rect.of("Metal1", x2 - M1_PAD_AREA_L, p.y - V1_PAD_W / 2, x2,
                               p.y + V1_PAD_W / 2, wl))
        elif abs(xs - p.x) > EPS:               # pad along the wire to the head
            _via1(out, xs, p.y, wl, "h")
        else:
            _via1(out, xs, p.y, wl, "v")
        if abs(xs - p.x) > EPS:
            _wire(out, "Metal1", [Point(xs, p.y), Point(p.x, p.y)], wl)
        yt = tracks[wl]
        y1, y2 = min(p.y - R.V1_a / 2 - R.Mn_c1, yt - R.Vn_a / 2 - R.Vn_c1), \
            max(p.y + R.V1_a / 2 + R.Mn_c1, yt + R.Vn_a / 2 + R.Vn_c1)
        a_lim, b_lim = R.Mn_b / 2, H - R.Mn_b / 2      # clear the mirrored rows' bars
        ln = max(y2 - y1, M2_BAR_MIN_L)
        if ln > b_lim - a_lim + EPS:
            raise ValueError(f"Metal2 bar of {wl} ({ln:.3f} um) does not fit the row (H={H})")
        y1 = max(a_lim, min(y1, y2 - ln))
        y1 = min(y1, b_lim - ln)
        y1 = R.snap_up(y1)
        y2 = max(y2, y1 + ln)
        out.append(Rect.of("Metal2", xs - M2_W / 2, y1, xs + M2_W / 2, R.snap_up(y2), wl))
        _via2(out, xs, yt, wl)
    # ---- contacts of the strips
    c_vss, c_own, c_bl = h.core.segs[0], h.core.segs[2], h.core.segs[4]
    x = h.core.xc
    _contact(out, x, 0.0, "VSS", "v")
    _contact(out, x, c_own.y, h.own, "v")
    _contact(out, x, H, h.bl, "v")
    _via1(out, x, H, h.bl, "v")
    out.append(Rect.of("Metal2", x - M2_W / 2, 0.0, x + M2_W / 2, H, h.bl))
    xp = h.pu.xc
    _contact(out, xp, 0.0, "VDD", "v")
    _via1(out, xp, 0.0, "VDD", "v")
    out.append(Rect.of("Metal2", xp - M2_W / 2, 0.0, xp + M2_W / 2, H, "VDD"))
    y_pt = h.pu.segs[2].y
    _contact(out, xp, y_pt, h.own, "v")
    # VSS: along y = 0 from the edge-most VSS contact to the VSS via in the N-P gap
    vss_pts = [h.core.xc]
    if h.outer:
        o = h.outer
        ox = o.xc
        if o.segs[0].net == "VSS":
            _contact(out, ox, 0.0, "VSS", "v")
            vss_pts.append(ox)
            blc = o.segs[-1]
        else:                                   # 2RW: bitline on y = 0, own node on top
            blc = o.segs[0]
            _contact(out, ox, o.segs[-1].y, h.own, "v")
            _wire(out, "Metal1", [Point(ox, o.segs[-1].y), Point(ox, c_own.y)], h.own)
        _contact(out, ox, blc.y, h.outer_bl, "v")
        _via1(out, ox, blc.y, h.outer_bl, "v")
        out.append(Rect.of("Metal2", ox - M2_W / 2, 0.0, ox + M2_W / 2, H, h.outer_bl))
    _via1(out, h.vss_x, 0.0, "VSS", "v")
    out.append(Rect.of("Metal2", h.vss_x - M2_W / 2, 0.0, h.vss_x + M2_W / 2, H, "VSS"))
    _wire(out, "Metal1", [Point(min(vss_pts), 0.0), Point(h.vss_x, 0.0)], "VSS")
    # ---- own node: (outer mid) -> core mid -> PU top -> the other half's head on the axis
    y_other = H - other.y_head
    start = h.outer.xc if (h.outer and h.outer.segs[-1].net == h.own) else x
    _wire(out, "Metal1", [Point(start, c_own.y), Point(xp, c_own.y), Point(xp, y_other),
                          Point(h.c, y_other)], h.own)
    _wire(out, "Metal1", [Point(xp, y_pt), Point(xp, c_own.y)], h.own)
    return out


# ---------------------------------------------------------------- whole cell
def layout_geometry(cell):
    """The whole plan without drawing: dict with width, height, wls, tracks (bitline x),
    wl_y (wordline track y), rects (list of Rect), halves."""
    ls, rs = _roles(cell)
    hl, hr = _half_plan(cell, ls, "L"), _half_plan(cell, rs, "R")
    for h in (hl, hr):
        _place_x(h)
        _levels(h)
    wls = [p.wl for p in cell.access]
    H = _height(hl, hr, len(wls))
    for _ in range(200):
        try:
            for h in (hl, hr):
                _wl_heads_y(h, H)
            break
        except ValueError:
            H = R.snap_up(H + R.GRID)
    else:
        raise ValueError(f"{cell.name}: wordline heads do not fit")
    # wordline tracks (Metal3): evenly from the bottom, one pitch apart, centred
    n = len(wls)
    span = (n - 1) * M3_PITCH
    y0 = R.snap_up((H - span) / 2)
    tracks = {wl: round(y0 + i * M3_PITCH, 6) for i, wl in enumerate(wls)}
    W = R.snap_up(hl.c + hr.c)
    cx2 = hl.c + hr.c
    for h in (hl, hr):
        for s in [h.core] + ([h.outer] if h.outer else []):
            if s.segs[-1].net != h.own:
                s.segs[-1].y = H                # bitline contacts on the row edge
    rects = _draw_half(hl, H, hr, tracks)
    tracks_r = {wl: round(H - y, 6) for wl, y in tracks.items()}   # in the rotated frame
    rects += [r.rot(cx2, H) for r in _draw_half(hr, H, hl, tracks_r)]
    # wells and implants: NWell and pSD stripes over both PU strips, full height
    pu_l = min(r.x1 for r in rects if r.layer == "Activ" and hl.pu.xl - EPS <= r.x1 <= hl.pu.xr)
    pu_r = cx2 - hr.pu.xl
    pgate_l = hl.pu.x_of(hl.pu.segs[1].dev.w)
    pgate_r = cx2 - hr.pu.x_of(hr.pu.segs[1].dev.w)
    nw_x1, nw_x2 = hl.pu.xl - R.NW_c, pu_r + R.NW_c
    ext = ACT_END + R.NW_c
    rects.append(Rect.of("NWell", nw_x1, -ext, nw_x2, H + ext))
    ps_x1 = min(hl.pu.xl - R.pSD_c, pgate_l - R.pSD_i)
    ps_x2 = max(pu_r + R.pSD_c, pgate_r + R.pSD_i)
    pext = ACT_END + R.pSD_c
    rects.append(Rect.of("pSD", ps_x1, -pext, ps_x2, H + pext))
    for wl, y in tracks.items():
        rects.append(Rect.of("Metal3", -M3_END, y - M3_W / 2, W + M3_END, y + M3_W / 2, wl))
    bls = {hl.bl: hl.core.xc, hr.bl: cx2 - hr.core.xc}
    if hl.outer_bl:
        bls[hl.outer_bl] = hl.outer.xc
    if hr.outer_bl:
        bls[hr.outer_bl] = cx2 - hr.outer.xc
    rails = {"VDD": [hl.pu.xc, cx2 - hr.pu.xc], "VSS": [hl.vss_x, cx2 - hr.vss_x]}
    return dict(width=W, height=H, wls=wls, tracks=bls, wl_y=tracks, rails=rails,
                rects=rects, halves=(hl, hr), style="compact",
                nw=(nw_x1, nw_x2), psd=(ps_x1, ps_x2),
                n_cols=_n_columns(hl, hr, cx2))


def _n_columns(hl, hr, cx2):
    """x ranges of the N Activ columns (for the strap's p+ taps)."""
    cols = []
    for h, flip in ((hl, False), (hr, True)):
        ss = [h.core] + ([h.outer] if h.outer else [])
        x1, x2 = min(s.xl for s in ss), max(s.xr for s in ss)
        cols.append((cx2 - x2, cx2 - x1) if flip else (x1, x2))
    return cols


class _Draw:
    def __init__(self, ly, top):
        self.ly, self.top = ly, top
        self.li = {k: ly.layer(*v) for k, v in CR.L.items()}

    def rect(self, r: Rect):
        self.top.shapes(self.li[r.layer]).insert(kdb.DBox(r.x1, r.y1, r.x2, r.y2))

    def box(self, layer, x1, y1, x2, y2):
        self.rect(Rect.of(layer, x1, y1, x2, y2))

    def text(self, layer, s, x, y):
        self.top.shapes(self.li[layer]).insert(kdb.DText(s, kdb.DTrans(kdb.DVector(x, y))))

    def merge(self):
        for k, li in self.li.items():
            if k.endswith(".text"):
                continue
            reg = kdb.Region(self.top.shapes(li))
            reg.merge()
            self.top.shapes(li).clear()
            self.top.shapes(li).insert(reg)


def draw_cell(cell, ly, top):
    """Draw the compact bitcell into `top` (no taps: see draw_strap). Returns the geometry."""
    g = layout_geometry(cell)
    d = _Draw(ly, top)
    for r in g["rects"]:
        d.rect(r)
    W, H = g["width"], g["height"]
    d.box("prBoundary", 0, 0, W, H)
    for wl, y in g["wl_y"].items():
        d.box("Metal3.pin", 0, y - M3_W / 2, W, y + M3_W / 2)
        d.text("Metal3.text", wl, W / 2, y)
    for bl, x in g["tracks"].items():
        d.box("Metal2.pin", x - M2_W / 2, 0, x + M2_W / 2, H)
        d.text("Metal2.text", bl, x, H / 2)
    for net, xs in g["rails"].items():
        for x in xs:
            d.box("Metal2.pin", x - M2_W / 2, 0, x + M2_W / 2, H)
            d.text("Metal2.text", net, x, H / 2)
    d.merge()
    return g


# ---------------------------------------------------------------- tap row (strap)
def rows_per_strap(g, strap_h):
    """Most rows between two tap rows: every Activ within LU.a / LU.b (20 um) of a tie;
    the farthest row is half-way, n/2 rows plus half a strap from the tap Activ."""
    lu = min(CR.LU_a, CR.LU_b)
    half = int((lu - strap_h / 2) // g["height"])
    return max(2, 2 * half)


ROWS_PER_STRAP = 16          # default strap spacing of draw_array (cell_area uses the LU bound)


def strap_geometry(g):
    """Tap row of the cell's width: y from 0 (abutting a cell row edge) to its height.
    p+ substrate taps under the N columns, one n+ tap across the NWell stripe; Metal1 joins
    the taps to the VSS / VDD Metal2 lines; Metal3 VSS and VDD rails join the halves and
    the columns. The bitlines' Metal2 lines run through."""
    W = g["width"]
    # cell shapes reach ACT_END (Activ), ACT_END + pSD.c (pSD stripe) past the row edge
    yt = R.snap_up(max(ACT_END + R.Act_b, ACT_END + R.pSD_d + R.pSD_c1,
                       ACT_END + R.pSD_c + R.pSD_d1,
                       V1_PAD_L / 2 + R.M1_b + HC - HC))
    # two Metal3 rails above the cell rows' wordline tracks (M3 space to the rows' tracks)
    # the rows' edge pads reach M1_PAD_AREA_L / 2 into the strap; a Via1 pad across
    ht = R.snap_up(max(2 * yt + CW, 2 * M3_PITCH, 2 * (M1_PAD_AREA_L / 2 + R.M1_b) + V1_PAD_L))
    yc = ht / 2
    rects = []
    nw1, nw2 = g["nw"]
    ps1, ps2 = g["psd"]
    for net, x in g["tracks"].items():
        rects.append(Rect.of("Metal2", x - M2_W / 2, 0, x + M2_W / 2, ht, net))
    for net, xs in g["rails"].items():
        for x in xs:
            rects.append(Rect.of("Metal2", x - M2_W / 2, 0, x + M2_W / 2, ht, net))
    rects.append(Rect.of("NWell", nw1, 0, nw2, ht))
    # n+ tap across the NWell stripe, contacts under both VDD lines
    vx = g["rails"]["VDD"]
    nt1, nt2 = nw1 + R.NW_e, nw2 - R.NW_e
    rects.append(Rect.of("Activ", nt1, yc - CW / 2, nt2, yc + CW / 2))
    _wire(rects, "Metal1", [Point(min(vx), yc), Point(max(vx), yc)], "VDD")
    for x in vx:
        _contact(rects, x, yc, "VDD", "h")
        _via1(rects, x, yc, "VDD", "v", alone=False)
    # p+ taps: from each cell edge to NW.f before the NWell and pSD.b before the pSD stripe
    sx = g["rails"]["VSS"]
    for (a, b), xv in ((( -R.Act_b / 2 * 0, min(nw1 - R.NW_f, ps1 - R.pSD_b - R.pSD_c1)), sx[0]),
                       ((max(nw2 + R.NW_f, ps2 + R.pSD_b + R.pSD_c1), W), sx[1])):
        a, b = R.snap_up(a), _lo(b)
        rects.append(Rect.of("Activ", a, yc - CW / 2, b, yc + CW / 2))
        ph = CW + 2 * R.pSD_c1
        pl = max(b - a + 2 * R.pSD_c1, R.snap_up(R.pSD_k / ph))   # pSD.k (area)
        px1, px2 = (a - R.pSD_c1, a - R.pSD_c1 + pl) if a > 0 else (b + R.pSD_c1 - pl, b + R.pSD_c1)
        rects.append(Rect.of("pSD", px1, yc - ph / 2, px2, yc + ph / 2))
        xcn = R.snap_up((a + b) / 2)
        for xc in sorted({R.snap_up(a + R.Cnt_c + HC) if a > 0 else None,
                          _lo(b - R.Cnt_c - HC) if b < W else None} - {None}):
            _contact(rects, xc, yc, "VSS", "h")
        # the wire runs onto the shared x edge (it merges with the mirrored strap's)
        xs = [0.0 if a <= EPS else a + R.Cnt_c + HC, W if b >= W - EPS else b - R.Cnt_c - HC]
        pts = sorted(xs + [xv])
        _wire(rects, "Metal1", [Point(pts[0], yc), Point(pts[-1], yc)], "VSS")
        _via1(rects, xv, yc, "VSS", "h", alone=False)
    # Metal3 rails
    y_vss, y_vdd = R.snap_up(yc - M3_PITCH / 2), R.snap_up(yc + M3_PITCH / 2)
    for net, y in (("VSS", y_vss), ("VDD", y_vdd)):
        rects.append(Rect.of("Metal3", 0, y - M3_W / 2, W, y + M3_W / 2, net))
        for x in g["rails"][net]:
            _via2(rects, x, y, net)
    return dict(width=W, height=ht, rects=rects, rail_y={"VSS": y_vss, "VDD": y_vdd})


def draw_strap(g, ly, top):
    s = strap_geometry(g)
    d = _Draw(ly, top)
    for r in s["rects"]:
        d.rect(r)
    d.box("prBoundary", 0, 0, s["width"], s["height"])
    d.merge()
    return s


# ---------------------------------------------------------------- units, tiles, files
def _cells(cell, ly):
    cc = ly.create_cell(cell.name + "_bit")
    g = draw_cell(cell, ly, cc)
    sc = ly.create_cell(cell.name + "_strap")
    s = draw_strap(g, ly, sc)
    return cc, g, sc, s


def _labels_top(top, ly, g, s, rows, cols, y0, suffix=True):
    """Pins of a tile/array: wordlines on Metal3 at the left, bitlines on Metal2 at the
    bottom row, VDD / VSS on the strap's Metal3 rails."""
    li = {k: ly.layer(*v) for k, v in CR.L.items()}
    W, H = g["width"], g["height"]

    def box(layer, x1, y1, x2, y2):
        top.shapes(li[layer]).insert(kdb.DBox(x1, y1, x2, y2))

    def text(layer, t, x, y):
        top.shapes(li[layer]).insert(kdb.DText(t, kdb.DTrans(kdb.DVector(x, y))))

    for r in range(rows):
        for wl, yc in g["wl_y"].items():
            y = y0 + ((r + 1) * H - yc if r % 2 else r * H + yc)
            box("Metal3.pin", 0, y - M3_W / 2, W, y + M3_W / 2)
            text("Metal3.text", f"{wl}_{r}" if suffix else wl, W / 2, y)
    for c in range(cols):
        for bl, xt in g["tracks"].items():
            x = (c + 1) * W - xt if c % 2 else c * W + xt
            box("Metal2.pin", x - M2_W / 2, y0, x + M2_W / 2, y0 + H)
            text("Metal2.text", f"{bl}_{c}" if suffix else bl, x, y0 + H / 2)
    for net, y in s["rail_y"].items():
        box("Metal3.pin", 0, y - M3_W / 2, W, y + M3_W / 2)
        text("Metal3.text", net, W / 2, y)


def draw_array(cell, ly, rows=8, cols=8, straps=None, name=None, suffix=True):
    """rows x cols mirrored array (rows alternate M0, columns M90, as array._trans) with a
    tap row (strap) below row 0 and above every ROWS_PER_STRAP-th row and at the top.
    Returns (top cell, geometry)."""
    from .array import _trans
    cc, g, sc, s = _cells(cell, ly)
    W, H, Ht = g["width"], g["height"], s["height"]
    w, h, ht = (int(round(v / ly.dbu)) for v in (W, H, Ht))
    top = ly.create_cell(name or f"{cell.name}_array{rows}x{cols}")
    if straps is None:
        straps = sorted({0, rows} | set(range(0, rows, ROWS_PER_STRAP)))
    # y of each row's origin: straps inserted below the rows listed in `straps`
    yrow, y = [], 0
    for r in range(rows + 1):
        if r in straps:
            for c in range(cols):
                t = kdb.Trans(kdb.Trans.M90, (c + 1) * w, y) if c % 2 else kdb.Trans(0, False, c * w, y)
                top.insert(kdb.CellInstArray(sc.cell_index(), t))
            y += ht
        if r < rows:
            yrow.append(y)
            y += h
    for r in range(rows):
        for c in range(cols):
            t = _trans(r, c, w, h)
            t = kdb.Trans(kdb.Vector(0, yrow[r] - r * h)) * t
            top.insert(kdb.CellInstArray(cc.cell_index(), t))
    li = {k: ly.layer(*v) for k, v in CR.L.items()}
    AW, AH = cols * W, y * ly.dbu
    top.shapes(li["prBoundary"]).insert(kdb.DBox(0, 0, AW, AH))
    for r in range(rows):
        for wl, yc in g["wl_y"].items():
            yy = yrow[r] * ly.dbu + (H - yc if r % 2 else yc)
            top.shapes(li["Metal3.pin"]).insert(kdb.DBox(0, yy - M3_W / 2, W, yy + M3_W / 2))
            top.shapes(li["Metal3.text"]).insert(kdb.DText(f"{wl}_{r}" if suffix else wl,
                                                           kdb.DTrans(kdb.DVector(W / 2, yy))))
    y0 = yrow[0] * ly.dbu
    for c in range(cols):
        for bl, xt in g["tracks"].items():
            x = (c + 1) * W - xt if c % 2 else c * W + xt
            top.shapes(li["Metal2.pin"]).insert(kdb.DBox(x - M2_W / 2, y0, x + M2_W / 2, y0 + H))
            top.shapes(li["Metal2.text"]).insert(kdb.DText(f"{bl}_{c}" if suffix else bl,
                                                           kdb.DTrans(kdb.DVector(x, y0 + H / 2))))
    sy = straps[0] * 0  # first strap at y = 0
    for net, yv in s["rail_y"].items():
        top.shapes(li["Metal3.pin"]).insert(kdb.DBox(0, sy + yv - M3_W / 2, W, sy + yv + M3_W / 2))
        top.shapes(li["Metal3.text"]).insert(kdb.DText(net, kdb.DTrans(kdb.DVector(W / 2, sy + yv))))
    g = dict(g, strap=s, row_y=[v * ly.dbu for v in yrow], straps=straps)
    return top, g


def _strip_texts(ly, c):
    for li in ly.layer_indexes():
        sh = c.shapes(li)
        for t in list(sh.each(kdb.Shapes.STexts)):
            sh.erase(t)


def write_flat(cell, out, rows=1, cols=1, name=None, suffix=True):
    """A flat GDS of a rows x cols array with its straps, labels only at the top level."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = R.DBU
    top, g = draw_array(cell, ly, rows, cols, name=name, suffix=suffix)
    for c in [ly.cell(cell.name + "_bit"), ly.cell(cell.name + "_strap")]:
        _strip_texts(ly, c)
    top.flatten(-1, True)
    ly.write(str(out))
    return out, g


def layout_cell(cell, out_dir=Path("build/layout_compact")) -> Path:
    """out_dir/<name>.gds: the sign-off unit of one cell (the bitcell on its tap row), flat,
    top cell `cell.name`, pins named as the cell's ports (LVS against cdl_subckt(cell))."""
    out_dir = Path(out_dir)
    p, _ = write_flat(cell, out_dir / f"{cell.name}.gds", 1, 1, name=cell.name, suffix=False)
    return p


def tile_2x2(cell, out_dir) -> Path:
    """2x2 mirrored tile on its tap row (flat); ports <net>_<row> / <net>_<col>."""
    p, _ = write_flat(cell, Path(out_dir) / f"{cell.name}_2x2.gds", 2, 2, name=f"{cell.name}_2x2")
    return p


def cell_area(cell, n_rows=None):
    """Pitch area (prBoundary) W x H, and the area with one tap row amortised over n_rows
    rows (default: the latch-up bound rows_per_strap)."""
    g = layout_geometry(cell)
    s = strap_geometry(g)
    W, H = g["width"], g["height"]
    n = n_rows or rows_per_strap(g, s["height"])
    return dict(area=round(W * H, 6), width=W, height=H, strap_h=s["height"],
                rows_per_strap=n, amortised=round(W * (H + s["height"] / n), 6))
