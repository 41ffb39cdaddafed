"""Generic layout of a static-CMOS leaf (flenbit.macro.leaf.Leaf) with klayout.db.

Leaf frame (x along the cell, y across it; the cell height is the *pitch*):

    y = Hc  VDD rail (Metal1) over an n+ tap strip (NWell), shared with a mirrored neighbour
            P row   PMOS fingers, top-aligned, under pSD, in NWell
            gap     poly contacts of every gate column (one y for the whole cell)
            N row   NMOS fingers, bottom-aligned
    y = 0   VSS rail (Metal1) over a p+ tap strip, shared with a mirrored neighbour

The rails and tap strips are the leaf's own (contacted p+ / n+ strips under Metal1 rails, shared
with a mirrored neighbour leaf); the compact bitcell has no horizontal rails, the macro joins the
leaf rails to the array's supply. x is a column grid: diffusion columns and gate
columns alternate at SLOT (one vertical Metal1 width plus the Metal1 space), so any two
neighbouring columns may both carry a vertical Metal1 line. Routing: Metal1 runs only
vertically inside its column (from a contact to a Metal2 track or to a rail), Metal2 only
horizontally on tracks (one track per net, Via1 at each column the net touches); neighbouring
columns of one net are joined by a Metal1 bar at the track. Every leaf pin except VDD/VSS gets
a Metal2 track carrying its Metal2.pin and Metal2.text; VDD/VSS are Metal1 pins on the rails.

Placement: NMOS and PMOS fingers with the same gate net share a gate column; columns are
ordered (and each finger flipped) to share diffusion, by exact dynamic programming over column
subsets (at most DP_MAX columns, greedy beyond). A diffusion column whose net touches nothing
else (a series node) is left uncontacted. Track assignment is a backtracking search with the
Metal1 column spacing and the Metal2 track spacing as constraints; a leaf that cannot be routed
in its pitch raises ValueError instead of producing a bad layout.

The pitch comes from the compact bitcell (`flenbit.layout.compact.layout_geometry`). A 'row'
leaf (and a 'gate') spans SLOT_ROWS cell rows (one compact row, ~1.1 um, holds no transistor
row pair): k drivers of k consecutive rows stand side by side in one slot k rows high, each
with its wordline track at its own row's wordline y (`pin_y`) and the other k-1 wordline y's
kept free as feed-through tracks (`reserve`) that the macro draws across it. A 'column' leaf
is as high as the bitcell is wide (`column_pitch`, a multiple of the width) and is drawn
rotated (orient 'R90') so that its rails run along the column edges; its bitline pins are
tracks at fixed positions running through the whole leaf (`pin_y`, `pin_edge` 'both'), the
bitlines of lower leaves pass through as reserved tracks.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ...cell import W_MIN
from ...layout import rules as R

# ---------------------------------------------------------------- derived sizes (um)
TAP_CNT_Y = R.Cnt_b / 2                    # tap contact from the rail edge (half Cnt.b to its image)
TAP_H = TAP_CNT_Y + R.Cnt_a + R.Cnt_c      # tap strip Activ height (shared with the mirror)
RAIL_H = TAP_CNT_Y + R.Cnt_a + R.M1_c1     # Metal1 rail height over the tap contacts
CW = R.Cnt_a + 2 * R.Cnt_c                 # Activ width (x) of a contact column
HC = R.Cnt_a / 2                           # half contact
WM1 = R.V1_a + 2 * R.V1_c                  # vertical Metal1 line width (holds a Via1)
SLOT = R.snap_up(WM1 + R.M1_b)             # column pitch: two Metal1 lines side by side
VIA_PAD = R.V1_a / 2 + R.V1_c1             # Metal1 beyond a Via1 centre along a line
M2_END = R.V1_a / 2 + R.Mn_c1              # Metal2 beyond a Via1 centre along a track
TRACK_PITCH = R.snap_up(R.Mn_a + R.Mn_b)   # Metal2 track pitch
M1_MIN_LEN = R.snap_up(R.M1_d / WM1)       # shortest vertical Metal1 line (M1.d)
M2_MIN_LEN = R.snap_up(R.Mn_d / R.Mn_a)    # shortest Metal2 track (M2.d)
HEAD = R.Cnt_a + 2 * R.Cnt_d               # poly contact head (square)
CNT_M1_HALF = HC + R.M1_c1                 # Metal1 beyond a contact centre (endcap)
# tap strip Activ -> transistor Activ: pSD of the tap, then pSD space to N+ (NFET gate)
ROW_KEEP = R.snap_up(max(R.Act_b, R.pSD_c1 + max(R.pSD_d, R.pSD_j),
                         R.pSD_d1 + max(R.pSD_c, R.pSD_i)))
MID_KEEP_N = max(R.NW_d, R.pSD_d, R.pSD_j)  # NMOS Activ -> NWell / pSD edge (y_b)
MID_KEEP_P = max(R.NW_c, R.pSD_c, R.pSD_i)  # y_b -> PMOS Activ
PC_KEEP = R.Cnt_e + HC                      # poly contact centre -> Activ
END = R.snap_up(CW / 2 + R.Act_b / 2)      # cell x-edge -> first column centre
TRACK_LO = R.snap_up(RAIL_H + R.M1_b + VIA_PAD)   # lowest Metal2 track with a via
FEED_LO = R.snap_up(R.Mn_a / 2 + R.Mn_b / 2)      # lowest feed-through track (no via): Mn.b
                                                  # to its image in the mirrored neighbour
SUPPLY = ("VSS", "VDD")
DP_MAX = 11
EPS = 1e-9

ORIENTS = {"R0": kdb.DTrans.R0, "R90": kdb.DTrans.R90, "R180": kdb.DTrans.R180,
           "R270": kdb.DTrans.R270, "M0": kdb.DTrans.M0, "M90": kdb.DTrans.M90}


@dataclass(frozen=True)
class Finger:
    """One gate finger of a device: gate net, the two diffusion nets, width, length."""
    dev: str
    kind: str
    g: str
    nets: tuple
    w: float
    l: float


@dataclass(frozen=True)
class Column:
    """A gate column: the NMOS finger and/or PMOS finger on it, left/right nets per row."""
    n: Finger | None
    p: Finger | None
    n_lr: tuple = (None, None)
    p_lr: tuple = (None, None)


@dataclass(frozen=True)
class Pin:
    """A pin shape in the oriented cell frame (um)."""
    net: str
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def center(self):
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)


@dataclass
class LeafLayout:
    """What the assembly needs of a drawn leaf (oriented frame, origin at the prBoundary's
    lower left)."""
    name: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)        # net -> Pin
    tracks: dict = field(default_factory=dict)      # net -> leaf-frame track y
    orient: str = "R0"
    frame_width: float = 0.0                        # leaf-frame extent along x
    pitch: float = 0.0
    reserve: tuple = ()                             # leaf-frame y of feed-through tracks


# ---------------------------------------------------------------- pitch
def cell_geometry(variant="8t_1w1r", cell=None):
    """compact.layout_geometry of the bitcell (of `variant`, or `cell` when given)."""
    from ...cell import make_cell
    from ...layout.compact import layout_geometry
    return layout_geometry(cell if cell is not None else make_cell(variant))


def bitcell_pitch(variant="8t_1w1r", cell=None):
    """(width, height) of the compact bitcell's prBoundary."""
    g = cell_geometry(variant, cell)
    return g["width"], g["height"]


SLOT_ROWS = 4     # cell rows a row/gate leaf spans (a slot; rows are powers of two >= 4)


def leaf_pitch(leaf, variant="8t_1w1r"):
    """Row/gate leaves: SLOT_ROWS cell heights. Column leaves: the smallest multiple of the
    bitcell width (1..MAX_COLUMN_WIDTHS) the leaf routes in."""
    w, h = bitcell_pitch(variant)
    if leaf.kind == "column":
        return column_pitch(leaf, w)
    return round(SLOT_ROWS * h, 6)


MAX_COLUMN_WIDTHS = 4


def column_pitch(leaf, w, **kw):
    """Smallest k * w (k = 1..MAX_COLUMN_WIDTHS) in which column leaf `leaf` can be drawn
    (kw: pin_y / pin_edge / reserve as draw_leaf takes them, for k = 1)."""
    for k in range(1, MAX_COLUMN_WIDTHS + 1):
        try:
            ly = kdb.Layout()
            ly.dbu = R.DBU
            draw_leaf(leaf, ly, ly.create_cell("t"), k * w, "R90", **(kw if k == 1 else {}))
            return k * w
        except ValueError:
            continue
    raise ValueError(f"leaf {leaf.name} does not fit {MAX_COLUMN_WIDTHS} bitcell widths")


def track_grid(lo, hi, fixed, pitch=TRACK_PITCH):
    """Track positions in [lo, hi] at >= pitch from each other and from every `fixed` y:
    the gaps between fixed tracks filled at the pitch (centred)."""
    fx = sorted(fixed)
    pts = [(lo, False)] + [(f, True) for f in fx] + [(hi, False)]
    out = []
    for (a, fa), (b, fb) in zip(pts, pts[1:]):
        a2 = a + pitch if fa else a
        b2 = b - pitch if fb else b
        a2, b2 = max(a2, lo), min(b2, hi)
        if b2 < a2 - EPS:
            continue
        n = int((b2 - a2 + EPS) // pitch) + 1
        off = R.snap_up((b2 - a2 - (n - 1) * pitch) / 2 - EPS) if n > 0 else 0.0
        out += [round(a2 + off + i * pitch, 6) for i in range(n)]
    return sorted(set(out))


# ---------------------------------------------------------------- placement
def _fingers(leaf, wmax):
    """Gate fingers of every device: its ng, or more where a finger would not fit the row
    (wmax: kind -> widest finger). Widths split on the grid; the LVS sums parallel fingers."""
    out = []
    for d in leaf.devices:
        units = int(round(d.w / R.GRID))
        nf = d.ng
        while units / nf * R.GRID > wmax[d.kind] + EPS:
            nf += 1
        for i in range(nf):
            w = (units // nf + (1 if i < units % nf else 0)) * R.GRID
            out.append(Finger(d.name, d.kind, d.g, (d.d, d.s), round(w, 6), d.l))
    return out


def _pair(fingers):
    """Columns: NMOS/PMOS fingers with the same gate net share one, the rest stand alone."""
    ns = [f for f in fingers if f.kind == "n"]
    ps = [f for f in fingers if f.kind == "p"]
    cols = []
    for g in dict.fromkeys(f.g for f in fingers):
        a = [f for f in ns if f.g == g]
        b = [f for f in ps if f.g == g]
        for i in range(max(len(a), len(b))):
            cols.append((a[i] if i < len(a) else None, b[i] if i < len(b) else None))
    return cols


def _orients(col):
    n, p = col
    on = [n.nets, n.nets[::-1]] if n else [(None, None)]
    op = [p.nets, p.nets[::-1]] if p else [(None, None)]
    if n and n.nets[0] == n.nets[1]:
        on = on[:1]
    if p and p.nets[0] == p.nets[1]:
        op = op[:1]
    return [(a, b) for a in on for b in op]


def _breaks(left, right):
    """1 if a diffusion break (an empty gate column) is needed between two placed columns."""
    (nl, pl), (nr, pr) = left, right
    bad_n = nl[1] is not None and nr[0] is not None and nl[1] != nr[0]
    bad_p = pl[1] is not None and pr[0] is not None and pl[1] != pr[0]
    return 1 if (bad_n or bad_p) else 0


def _place(cols):
    """Order and orient columns to minimise diffusion breaks. Returns list of Column."""
    n = len(cols)
    ors = [_orients(c) for c in cols]
    if n == 0:
        return []
    if n <= DP_MAX:
        INF = 10 ** 9
        best = {}
        for i in range(n):
            for k in range(len(ors[i])):
                best[(1 << i, i, k)] = (0, None)
        for mask in range(1, 1 << n):
            for i in range(n):
                if not mask >> i & 1:
                    continue
                for k in range(len(ors[i])):
                    cur = best.get((mask, i, k))
                    if cur is None:
                        continue
                    for j in range(n):
                        if mask >> j & 1:
                            continue
                        for m in range(len(ors[j])):
                            c = cur[0] + _breaks(ors[i][k], ors[j][m])
                            key = (mask | 1 << j, j, m)
                            if c < best.get(key, (INF,))[0]:
                                best[key] = (c, (i, k))
        full = (1 << n) - 1
        end = min(((best[(full, i, k)][0], i, k) for i in range(n) for k in range(len(ors[i]))
                   if (full, i, k) in best))
        seq = []
        mask, i, k = full, end[1], end[2]
        while True:
            seq.append((i, k))
            prev = best[(mask, i, k)][1]
            if prev is None:
                break
            mask ^= 1 << i
            i, k = prev
        seq.reverse()
    else:
        left = set(range(n))
        seq = [(0, 0)]
        left.remove(0)
        while left:
            li, lk = seq[-1]
            j, m = min(((j, m) for j in left for m in range(len(ors[j]))),
                       key=lambda t: _breaks(ors[li][lk], ors[t[0]][t[1]]))
            seq.append((j, m))
            left.remove(j)
    return [Column(cols[i][0], cols[i][1], ors[i][k][0], ors[i][k][1]) for i, k in seq]


# ---------------------------------------------------------------- plan
@dataclass
class _Slot:
    kind: str                  # 'D' diffusion column or 'G' gate column
    x: float = 0.0
    col: Column | None = None  # G
    nets: dict = field(default_factory=dict)   # D: row ('n'/'p') -> net
    h: dict = field(default_factory=dict)      # D: row -> Activ height needed


def _slots(placed):
    slots = [_Slot("D")]
    for i, c in enumerate(placed):
        if i > 0 and _breaks((placed[i - 1].n_lr, placed[i - 1].p_lr), (c.n_lr, c.p_lr)):
            slots += [_Slot("G"), _Slot("D")]
        slots.append(_Slot("G", col=c))
        slots.append(_Slot("D"))
    for i, s in enumerate(slots):
        if s.kind != "G" or s.col is None:
            continue
        for row, f, lr in (("n", s.col.n, s.col.n_lr), ("p", s.col.p, s.col.p_lr)):
            if f is None:
                continue
            for d, net in ((slots[i - 1], lr[0]), (slots[i + 1], lr[1])):
                d.nets[row] = net
                d.h[row] = max(d.h.get(row, 0.0), f.w)
    # x positions: contact-to-gate distance is SLOT or what Cnt.f needs for a long gate
    x = END
    slots[0].x = x
    for a, b in zip(slots, slots[1:]):
        g = a if a.kind == "G" else b
        l = max([f.l for f in (g.col.n, g.col.p) if f] if g.col else [R.Gat_a])
        x += max(SLOT, R.snap_up(l / 2 + R.Cnt_f + HC), R.snap_up(l / 2 + R.Gat_d + CW / 2),
                 R.snap_up(max(HEAD, l) / 2 + R.M1_b / 2))
        b.x = x
    return slots


def _contacts(lo, hi):
    """Contact y positions (lower edges) filling an Activ span [lo, hi]."""
    n = max(1, int((hi - lo - 2 * R.Cnt_c + R.Cnt_b + EPS) // (R.Cnt_a + R.Cnt_b)))
    used = n * R.Cnt_a + (n - 1) * R.Cnt_b
    y0 = lo + R.snap_up((hi - lo - used) / 2 - EPS) if n > 1 else lo + R.Cnt_c
    y0 = max(y0, lo + R.Cnt_c)
    return [round(y0 + k * (R.Cnt_a + R.Cnt_b), 6) for k in range(n)]


class _Router:
    """Metal2 track per net, Metal1 per column; constraints checked on exact geometry."""

    def __init__(self, Hc, ncols, anchors, xs, pins, pin_y, pin_edge, width, reserve=()):
        self.Hc, self.anchors, self.xs, self.width = Hc, anchors, xs, width
        self.rails = [("VSS", 0.0, RAIL_H), ("VDD", Hc - RAIL_H, Hc)]
        nets = {}
        for c, lst in anchors.items():
            for net, *_ in lst:
                nets.setdefault(net, set()).add(c)
        self.cols = nets
        self.need = [n for n in nets if n not in SUPPLY and (len(nets[n]) > 1 or n in pins)]
        lo = TRACK_LO
        hi = Hc - TRACK_LO
        self.fixed = {n: y for n, y in (pin_y or {}).items() if n in self.need}
        for n, y in self.fixed.items():
            if not (lo - EPS <= y <= hi + EPS):
                raise ValueError(f"pin {n}: requested track y={y} outside [{lo}, {hi}]")
        # feed-through tracks: full width, no net of this leaf, no via
        self.reserve = sorted(round(y, 6) for y in reserve)
        for y in self.reserve:
            if not (FEED_LO - EPS <= y <= Hc - FEED_LO + EPS):
                raise ValueError(f"feed-through track y={y} outside [{FEED_LO}, {Hc - FEED_LO}]")
            for n, f in self.fixed.items():
                if abs(f - y) < TRACK_PITCH - EPS:
                    raise ValueError(f"pin {n}: track y={f} within the pitch of feed-through {y}")
        self.grid = track_grid(lo, hi, list(self.fixed.values()) + self.reserve)
        self.pin_edge = pin_edge or {}
        self.iv = {n: self._interval(n) for n in self.need}

    def _interval(self, n):
        xs = [self.xs[c] for c in self.cols[n]]
        a, b = min(xs) - M2_END, max(xs) + M2_END
        e = self.pin_edge.get(n)
        if e in ("left", "both"):
            a = 0.0
        if e in ("right", "both"):
            b = self.width
        lim_a, lim_b = R.Mn_b / 2 if e not in ("left", "both") else 0.0, \
            self.width - R.Mn_b / 2 if e not in ("right", "both") else self.width
        if b - a < M2_MIN_LEN:
            grow = R.snap_up((M2_MIN_LEN - (b - a)) / 2)
            a, b = a - grow, b + grow
            if a < lim_a:
                b += lim_a - a
                a = lim_a
            if b > lim_b:
                a -= b - lim_b
                b = lim_b
        return (round(a, 6), round(b, 6))

    def col_items(self, c, assign):
        items = {}
        for net, lo, hi in self.anchors[c]:
            if net in assign:
                y = assign[net]
                lo, hi = min(lo, y - VIA_PAD), max(hi, y + VIA_PAD)
            if net == "VSS":
                lo = 0.0
            if net == "VDD":
                hi = self.Hc
            a = items.get(net)
            items[net] = (min(lo, a[0]), max(hi, a[1])) if a else (lo, hi)
        # a net's run bar at its track joins neighbouring columns: include it here
        return items

    def col_ok(self, c, assign):
        items = self.col_items(c, assign)
        lst = [(n, lo, hi) for n, (lo, hi) in items.items()] + self.rails
        for (n1, a1, b1), (n2, a2, b2) in itertools.combinations(lst, 2):
            if n1 == n2:
                continue
            if a1 < b2 + R.M1_b - EPS and a2 < b1 + R.M1_b - EPS:
                return False
        return True

    def solve(self):
        order = sorted(self.need, key=lambda n: (n not in self.fixed,
                                                 -(self.iv[n][1] - self.iv[n][0])))
        assign = {}
        by_track = {}
        for k, y in enumerate(self.reserve):
            ft = f"__feed{k}"
            self.iv[ft] = (-1e9, 1e9)
            by_track.setdefault(y, []).append(ft)

        def pref(n):
            ys = [(lo + hi) / 2 for c in self.cols[n] for m, lo, hi in self.anchors[c] if m == n]
            return sum(ys) / len(ys)

        def ok(n, y):
            for m in by_track.get(y, []):
                a, b = self.iv[n], self.iv[m]
                if a[0] < b[1] + R.Mn_b - EPS and b[0] < a[1] + R.Mn_b - EPS:
                    return False
            # neighbouring tracks closer than the pitch (a fixed track off the grid)
            for y2, ms in by_track.items():
                if abs(y2 - y) < TRACK_PITCH - EPS and abs(y2 - y) > EPS:
                    for m in ms:
                        a, b = self.iv[n], self.iv[m]
                        if a[0] < b[1] + R.Mn_b - EPS and b[0] < a[1] + R.Mn_b - EPS:
                            return False
            assign[n] = y
            good = all(self.col_ok(c, assign) for c in self.cols[n])
            del assign[n]
            return good

        def rec(i):
            if i == len(order):
                return True
            n = order[i]
            cands = [self.fixed[n]] if n in self.fixed else sorted(self.grid, key=lambda y: abs(y - pref(n)))
            for y in cands:
                if ok(n, y):
                    assign[n] = y
                    by_track.setdefault(y, []).append(n)
                    if rec(i + 1):
                        return True
                    by_track[y].remove(n)
                    del assign[n]
            return False

        if not rec(0):
            raise ValueError(f"cannot route nets {order} on {len(self.grid)} Metal2 tracks "
                             f"in pitch {self.Hc}")
        for k in range(len(self.reserve)):
            del self.iv[f"__feed{k}"]
        return assign


# ---------------------------------------------------------------- drawing
class _Draw:
    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell
        self.li = {k: ly.layer(*v) for k, v in R.L.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.li[layer]).insert(
            kdb.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, s, x, y):
        self.cell.shapes(self.li[layer]).insert(kdb.DText(s, kdb.DTrans(kdb.DVector(x, y))))

    def merge(self):
        for k, li in self.li.items():
            if k.endswith(".text"):
                continue
            reg = kdb.Region(self.cell.shapes(li))
            reg.merge()
            self.cell.shapes(li).clear()
            self.cell.shapes(li).insert(reg)


def draw_leaf(leaf, ly, cell, pitch, orient="R0", pin_y=None, pin_edge=None,
              reserve=()) -> LeafLayout:
    """Draw `leaf` into `cell` of layout `ly` at cell height `pitch` (leaf frame), then orient.

    pin_y: net -> leaf-frame y of its Metal2 track (e.g. a wordline's y in the bitcell);
    pin_edge: net -> 'left'/'right'/'both': run that net's track to the cell edge(s);
    reserve: leaf-frame y's of feed-through Metal2 tracks kept free across the whole leaf
    (another leaf's wordline or bitline passes there; the caller draws it)."""
    Hc = pitch
    yN = R.snap_up(TAP_H + ROW_KEEP)
    yP = round(Hc - yN, 6)
    yb = round(round(Hc / 2 / R.GRID) * R.GRID, 6)
    wn_max = round(yb - MID_KEEP_N - yN, 6)
    wp_max = round(yP - yb - MID_KEEP_P, 6)
    if min(wn_max, wp_max) < W_MIN - EPS:
        raise ValueError(f"pitch {Hc} um leaves no room for a transistor row")
    placed = _place(_pair(_fingers(leaf, {"n": wn_max, "p": wp_max})))
    slots = _slots(placed)
    width = R.snap_up(slots[-1].x + END)
    xs = [s.x for s in slots]

    # active extents per row (for the poly contact line)
    n_top = max([yN + max(s.h["n"], CW) for s in slots if "n" in s.h] + [yN])
    p_bot = min([yP - max(s.h["p"], CW) for s in slots if "p" in s.h] + [yP])
    y_pc = R.snap_up((n_top + p_bot) / 2 - HC - EPS) + HC
    y_pc = round(y_pc, 6)
    if y_pc - n_top < PC_KEEP - EPS or p_bot - y_pc < PC_KEEP - EPS:
        raise ValueError(f"leaf {leaf.name}: no room for the gate contacts between the rows")

    # which diffusion columns are contacted
    count = {}
    for i, s in enumerate(slots):
        if s.kind == "D":
            for row, net in s.nets.items():
                count[net] = count.get(net, 0) + 1
        elif s.col:
            for net in {f.g for f in (s.col.n, s.col.p) if f}:
                count[net] = count.get(net, 0) + 1
    def contacted(net):
        return net in SUPPLY or net in leaf.pins or count.get(net, 0) > 1

    anchors = {i: [] for i in range(len(slots))}
    cont_boxes = []          # (x, ylo, yhi) Activ of contacted diffusion columns
    for i, s in enumerate(slots):
        if s.kind == "D":
            for row, net in s.nets.items():
                if not contacted(net):
                    continue
                h = max(s.h[row], CW)
                lo, hi = (yN, yN + h) if row == "n" else (yP - h, yP)
                cs = _contacts(lo, hi)
                cont_boxes.append((row, s.x, lo, hi, cs))
                anchors[i].append((net, cs[0] - R.M1_c1, cs[-1] + R.Cnt_a + R.M1_c1))
        elif s.col:
            f = s.col.n or s.col.p
            anchors[i].append((f.g, y_pc - CNT_M1_HALF, y_pc + CNT_M1_HALF))

    router = _Router(Hc, len(slots), anchors, xs, set(leaf.pins) - set(SUPPLY), pin_y, pin_edge,
                     width, reserve)
    assign = router.solve()

    d = _Draw(ly, cell)
    # rails, taps, wells, implants
    d.box("Activ", 0, 0, width, TAP_H)
    d.box("pSD", -R.pSD_c1, -R.pSD_c1, width + R.pSD_c1, TAP_H + R.pSD_c1)
    d.box("Activ", 0, Hc - TAP_H, width, Hc)
    d.box("Metal1", 0, 0, width, RAIL_H)
    d.box("Metal1", 0, Hc - RAIL_H, width, Hc)
    d.box("NWell", -R.NW_e, yb, width + R.NW_e, Hc + R.NW_e)
    for s in slots:
        if s.kind == "D":
            d.box("Cont", s.x - HC, TAP_CNT_Y, s.x + HC, TAP_CNT_Y + R.Cnt_a)
            d.box("Cont", s.x - HC, Hc - TAP_CNT_Y - R.Cnt_a, s.x + HC, Hc - TAP_CNT_Y)
    # transistors
    p_act = []
    for i, s in enumerate(slots):
        if s.kind != "G" or s.col is None:
            continue
        xl, xr = slots[i - 1].x - CW / 2, slots[i + 1].x + CW / 2
        for f in (s.col.n, s.col.p):
            if f is None:
                continue
            lo, hi = (yN, yN + f.w) if f.kind == "n" else (yP - f.w, yP)
            d.box("Activ", xl, lo, xr, hi)
            if f.kind == "p":
                p_act.append((xl, xr))
            hl = R.snap_up(f.l / 2 - EPS) if False else f.l / 2
            if f.kind == "n":
                d.box("GatPoly", s.x - hl, yN - R.Gat_c, s.x + hl, y_pc)
            else:
                d.box("GatPoly", s.x - hl, y_pc, s.x + hl, yP + R.Gat_c)
        lmax = max(f.l for f in (s.col.n, s.col.p) if f)
        hw = max(HEAD, lmax) / 2
        d.box("GatPoly", s.x - hw, y_pc - HEAD / 2, s.x + hw, y_pc + HEAD / 2)
        d.box("Cont", s.x - HC, y_pc - HC, s.x + HC, y_pc + HC)
    for row, x, lo, hi, cs in cont_boxes:
        d.box("Activ", x - CW / 2, lo, x + CW / 2, hi)
        for c in cs:
            d.box("Cont", x - HC, c, x + HC, c + R.Cnt_a)
        if row == "p":
            p_act.append((x - CW / 2, x + CW / 2))
    if p_act:
        x1 = min(0.0, min(a for a, _ in p_act) - R.pSD_c)
        x2 = max(width, max(b for _, b in p_act) + R.pSD_c)
        d.box("pSD", x1, yb, x2, Hc - TAP_H - R.pSD_d1)

    # Metal1 columns (with min-area growth) and Metal2 tracks
    for c in range(len(slots)):
        items = router.col_items(c, assign)
        others = [(n, lo, hi) for n, (lo, hi) in items.items()] + router.rails
        for net, (lo, hi) in items.items():
            if hi - lo < M1_MIN_LEN - EPS:
                lo, hi = _grow(net, lo, hi, others, Hc)
            d.box("Metal1", xs[c] - WM1 / 2, lo, xs[c] + WM1 / 2, hi)
    for net, y in assign.items():
        cols = sorted(router.cols[net])
        a, b = router.iv[net]
        d.box("Metal2", a, y - R.Mn_a / 2, b, y + R.Mn_a / 2)
        run_start = None
        last_via = None
        for k, c in enumerate(cols):
            if last_via is None or c - last_via >= 2:
                d.box("Via1", xs[c] - R.V1_a / 2, y - R.V1_a / 2, xs[c] + R.V1_a / 2, y + R.V1_a / 2)
                last_via = c
            if k > 0 and cols[k - 1] == c - 1:
                d.box("Metal1", xs[c - 1] - WM1 / 2, y - VIA_PAD, xs[c] + WM1 / 2, y + VIA_PAD)

    d.box("prBoundary", 0, 0, width, Hc)
    d.merge()
    # pins and labels (leaf frame)
    pins = {}
    for net, y in assign.items():
        if net in leaf.pins:
            a, b = router.iv[net]
            pins[net] = (a, y - R.Mn_a / 2, b, y + R.Mn_a / 2)
            d.box("Metal2.pin", *pins[net])
            d.text("Metal2.text", net, (a + b) / 2, y)
    for net, (lo, hi) in (("VSS", (0.0, RAIL_H)), ("VDD", (Hc - RAIL_H, Hc))):
        if net in leaf.pins:
            pins[net] = (0.0, lo, width, hi)
            d.box("Metal1.pin", *pins[net])
            d.text("Metal1.text", net, width / 2, (lo + hi) / 2)
    missing = [p for p in leaf.pins if p not in pins]
    if missing:
        raise ValueError(f"leaf {leaf.name}: pins {missing} got no pin shape")

    # orientation: transform in place, origin back at the lower left of the prBoundary
    t = kdb.DTrans(ORIENTS[orient])
    bb = t * kdb.DBox(0, 0, width, Hc)
    t = kdb.DTrans(kdb.DVector(-bb.left, -bb.bottom)) * t
    if orient != "R0":
        cell.transform(t)
    out = LeafLayout(leaf.name, round((t * kdb.DBox(0, 0, width, Hc)).width(), 6),
                     round((t * kdb.DBox(0, 0, width, Hc)).height(), 6), orient=orient,
                     frame_width=width, pitch=Hc, tracks=dict(assign), reserve=tuple(reserve))
    layer_of = {n: ("Metal1" if n in SUPPLY else "Metal2") for n in pins}
    for net, (x1, y1, x2, y2) in pins.items():
        b = t * kdb.DBox(x1, y1, x2, y2)
        out.pins[net] = Pin(net, layer_of[net], round(b.left, 6), round(b.bottom, 6),
                            round(b.right, 6), round(b.top, 6))
    return out


def _grow(net, lo, hi, others, Hc):
    """Lengthen a short Metal1 line to M1_MIN_LEN without coming within M1_b of another net."""
    need = M1_MIN_LEN - (hi - lo)
    for frac in (0.5, 0.0, 1.0, 0.25, 0.75):
        a = lo - R.snap_up(need * frac)
        b = a + R.snap_up(M1_MIN_LEN)
        if a < 0 or b > Hc:
            continue
        if all(n == net or not (a < h2 + R.M1_b - EPS and l2 < b + R.M1_b - EPS)
               for n, l2, h2 in others):
            return a, b
    raise ValueError(f"no room to grow the Metal1 of {net} to the minimum area")


def layout_leaf(leaf, pitch=None, orient=None, out_dir=Path("build/macro/leaf"),
                variant="8t_1w1r", pin_y=None, pin_edge=None, reserve=()):
    """Draw `leaf` alone into out_dir/<name>.gds; returns (gds path, LeafLayout).

    pitch: cell height in the leaf frame; default from the compact bitcell of `variant`
    (SLOT_ROWS cell heights for 'row' and 'gate' leaves, width for 'column' leaves). orient: default 'R90' for 'column'
    leaves (rails along the column), 'R0' otherwise."""
    if pitch is None:
        pitch = leaf_pitch(leaf, variant)
    if orient is None:
        orient = "R90" if leaf.kind == "column" else "R0"
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = R.DBU
    cell = ly.create_cell(leaf.name)
    g = draw_leaf(leaf, ly, cell, pitch, orient, pin_y=pin_y, pin_edge=pin_edge, reserve=reserve)
    path = out_dir / f"{leaf.name}.gds"
    ly.write(str(path))
    return path, g
