"""OLD (banded) bitcell layout style, kept ONLY for the register-file macro (flenbit/macro/layout
imports draw_cell, layout_geometry, RAIL_H, VDD_RAIL_H, TAP_H, TAP_CNT_Y, save_png from here)
until the macro moves to the compact cell (docs/compact_switchover.md, step 6). Nothing else
may use it: the default cell layout is flenbit/layout/compact.py (issue 15; array, faults,
area bench, extraction, LEFs and tests all use the compact cell). Delete this module when the
macro no longer imports it.

Raw-layer layout of the Flenbit bitcells with klayout.db (IHP SG13G2, logic rules).

Floor plan (x right, y up), one plan for all variants:

    y = H   VDD rail (Metal1), shared with the mirrored cell above
            P row     [ntap] Q | PU1 | VDD | PU2 | QB [ntap]  (NWell, pSD; n-well taps at the sides)
            QB band   Metal1 QB -> poly contact on the PU1/PD1 gate column
            Q band    Metal1 Q  -> poly contact on the PU2/PD2 gate column
            N row     BL | AX1 | Q | PD1 | VSS | PD2 | QB | AX2 | BLB
            WL bands  one per wordline: poly contact -> Via1 -> full-width Metal2 wordline
            R row     read stacks (RA-RD, uncontacted middle node) or the port-B access pair
    y = 0   VSS rail (Metal1) over a p+ substrate-tap strip, shared with the cell below

Bitlines are full-height Metal3 lines (Via1 / Metal2 bar / Via2 at the contact),
wordlines full-width Metal2 lines, VDD/VSS Metal1 rails; the rest is Metal1.
Gate columns are shared between rows (PU1/PD1[/RD0] on QB, PU2/PD2[/RD1] on Q).

Every dimension comes from `rules` and the devices' W/L: column pitches are the
largest contact-to-gate distance any row needs, and each horizontal band is placed
at the least height meeting every spacing rule against the bands below it
(x-aware: shapes that do not face each other within the rule distance do not
constrain). Vertical connectors crossing bands are checked for x-clearance, so a
size that cannot be drawn cleanly raises instead of producing a bad layout.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import rules as R

# ---------------------------------------------------------------- derived sizes
CW = R.Cnt_a + 2 * R.Cnt_c                 # Activ width holding one contact
HC = R.Cnt_a / 2                           # half contact
CNT_PAD_H = R.Cnt_a + 2 * R.M1_c1          # Metal1 over a contact, endcaps both ends (sides flush)
PAD_L = R.snap_up(max(R.V1_a + 2 * R.V1_c1, R.M1_d / CNT_PAD_H))   # Metal1 pad length (M1.d area)
VIA_SIDE = (R.V1_a + 2 * R.V1_c - R.Cnt_a) / 2     # pad beyond the contact on the via pad's outer side
HEAD = R.Cnt_a + 2 * R.Cnt_d              # poly contact head (square)
M2_BAR_H = R.Mn_a                          # Metal2 landing bar height
M2_BAR_MIN_L = R.snap_up(R.Mn_d / M2_BAR_H)
M2_END = R.V1_a / 2 + R.Mn_c1              # Metal2 beyond a via centre along a bar
M3_W = R.Mn_a
TAP_H = R.Cnt_b / 2 + R.Cnt_a + R.Cnt_c   # p-tap Activ height inside the cell (mirror shares it)
TAP_CNT_Y = R.Cnt_b / 2                    # tap contact from the shared edge (half Cnt.b to its image)
RAIL_H = TAP_CNT_Y + R.Cnt_a + R.M1_c1     # VSS rail height inside the cell
VDD_RAIL_H = R.M1_a                        # VDD rail height inside the cell (no contact in it)
EDGE = R.Act_b / 2                         # Activ keep-out from the left/right cell edge
NTAP_MIN = R.snap_up(max(TAP_CNT_Y + R.Cnt_a + R.Cnt_c, R.Act_d / CW))  # side n-tap length (Act.d)
NTAP_KEEP = R.pSD_c + R.pSD_d1            # P+ Activ -> pSD edge -> N+ tap

# Band-to-band spacing rules between layer keys (symmetric).
BAND_RULES = [
    ("act", "act", R.Act_b), ("poly", "poly", R.Gat_b), ("poly", "act", R.Gat_d),
    ("pcont", "act", R.Cnt_e), ("dcont", "poly", R.Cnt_f), ("pcont", "pcont", R.Cnt_b),
    ("dcont", "dcont", R.Cnt_b), ("pcont", "dcont", R.Cnt_b), ("m1", "m1", R.M1_b),
    ("v1", "v1", R.V1_b), ("m2", "m2", R.Mn_b), ("v2", "v2", R.Vn_b),
    ("nact", "pact", R.NW_d + R.NW_c), ("ngate", "pgate", R.pSD_j + R.pSD_i),
    ("nact", "pgate", R.pSD_d + R.pSD_i), ("ngate", "pact", R.pSD_j + R.pSD_c),
    ("ptap", "ngate", R.pSD_c1 + R.pSD_j), ("ptap", "nact", R.pSD_c1 + R.pSD_d),
]
SAME_LAYER = {"act", "poly", "pcont", "dcont", "m1", "v1", "m2", "v2"}
DRAWN = {"act": "Activ", "poly": "GatPoly", "pcont": "Cont", "dcont": "Cont", "m1": "Metal1",
         "v1": "Via1", "m2": "Metal2", "v2": "Via2"}
CONNECTOR_RULES = {"poly": R.Gat_b, "m1": R.M1_b, "m2": R.Mn_b}

INF = 1e6


def _half(v):
    """Half of a grid size, rounded up to the grid (keeps drawn edges on grid)."""
    return R.snap_up(v / 2)


# ---------------------------------------------------------------- bands
@dataclass
class Band:
    name: str
    shapes: list = field(default_factory=list)   # (key, x1, y1, x2, y2, net), y relative
    y: float = 0.0

    def add(self, key, x1, y1, x2, y2, net=None):
        self.shapes.append((key, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def ext(self, key):
        ys = [(s[2], s[4]) for s in self.shapes if s[0] == key]
        return (min(a for a, _ in ys), max(b for _, b in ys)) if ys else None


def _need(a, b):
    """Least y(b) - y(a) so that band b (above) keeps every rule to band a."""
    need = -INF
    for ka, kb, s in BAND_RULES:
        for x, y in ((ka, kb), (kb, ka)):
            for sa in a.shapes:
                if sa[0] != x:
                    continue
                for sb in b.shapes:
                    if sb[0] != y:
                        continue
                    if x == y and x in SAME_LAYER and sa[5] is not None and sa[5] == sb[5]:
                        continue
                    gap = max(sa[1] - sb[3], sb[1] - sa[3])
                    if gap >= s - 1e-9:
                        continue
                    need = max(need, sa[4] + s - sb[2])
    return need


def _stack(bands):
    for j in range(1, len(bands)):
        need = bands[j - 1].y
        for i in range(j):
            need = max(need, bands[i].y + _need(bands[i], bands[j]))
        bands[j].y = R.snap_up(need)
    return bands


# ---------------------------------------------------------------- plan
SLOTS = ["xBL", "cAX1", "xQ", "cPD1", "xVSS", "cPD2", "xQB", "cAX2", "xBLB"]
CONT_NET = {"xQ": "Q", "xVSS": "VSS", "xQB": "QB"}


def _plan(cell):
    v = cell.variant
    if v == "8t_1w1r":
        n = {"cAX1": "AX1", "cPD1": "PD1", "cPD2": "PD2", "cAX2": "AX2"}
        r = {"cPD1": "RD"}
        stacks = [("RD", "RA", -1)]
        r_conts = ["xVSS"]
        wls = ["RWL", "WWL"]
        bls = {"WBL": ("N", "xBL"), "WBLB": ("N", "xBLB")}
    elif v == "10t_1w2r":
        n = {"cAX1": "AX1", "cPD1": "PD1", "cPD2": "PD2", "cAX2": "AX2"}
        r = {"cPD1": "RD0", "cPD2": "RD1"}
        stacks = [("RD0", "RA0", -1), ("RD1", "RA1", +1)]
        r_conts = ["xVSS"]
        wls = ["RWL0", "RWL1", "WWL"]
        bls = {"WBL": ("N", "xBL"), "WBLB": ("N", "xBLB")}
    elif v == "8t_2rw":
        n = {"cAX1": "AX1A", "cPD1": "PD1", "cPD2": "PD2", "cAX2": "AX2A"}
        r = {"cAX1": "AX1B", "cAX2": "AX2B"}
        stacks = []
        r_conts = ["xBL", "xQ", "xQB", "xBLB"]
        wls = ["WLB", "WLA"]
        bls = {"BLA": ("N", "xBL"), "BLBA": ("N", "xBLB"), "BLB": ("R", "xBL"), "BLBB": ("R", "xBLB")}
    else:
        raise ValueError(f"no layout plan for variant {v!r}")
    rows = {
        "R": {"gates": r, "conts": r_conts},
        "N": {"gates": n, "conts": ["xBL", "xQ", "xVSS", "xQB", "xBLB"]},
        "P": {"gates": {"cPD1": "PU1", "cPD2": "PU2"}, "conts": ["xQ", "xVSS", "xQB"]},
    }
    return rows, stacks, wls, bls


def _gate_cg(W, region_h):
    """Contact-to-gate-edge distance: Cnt.f, or Gat.d + Cnt.c where the Activ widens."""
    return R.Cnt_f if region_h <= W + 1e-9 else max(R.Cnt_f, R.Gat_d + R.Cnt_c)


def _region_h(cell, row, slot):
    i = SLOTS.index(slot)
    ws = [CW]
    for j in (i - 1, i + 1):
        if 0 <= j < len(SLOTS) and SLOTS[j] in row["gates"]:
            ws.append(cell.device(row["gates"][SLOTS[j]]).w)
    return max(ws)


def _columns(cell, rows):
    x = {"xBL": EDGE + R.Cnt_c + HC}
    for i in range(1, len(SLOTS)):
        a, b = SLOTS[i - 1], SLOTS[i]
        gate, cont = (b, a) if b.startswith("c") else (a, b)
        d = 0.0
        for row in rows.values():
            if gate in row["gates"] and cont in row["conts"]:
                dev = cell.device(row["gates"][gate])
                d = max(d, HC + _gate_cg(dev.w, _region_h(cell, row, cont)) + _half(dev.l))
        if (a, b) in (("xQ", "cPD1"), ("cPD2", "xQB")):
            # Q/QB vertical Metal1 beside the flush end of the cross-coupling line
            d = max(d, R.M1_a / 2 + R.M1_b + HC)
        if (a, b) in (("xBL", "cAX1"), ("cAX2", "xBLB"), ("cAX1", "xQ"), ("xQB", "cAX2")):
            # wordline pad (inner side flush with the contact) beside a vertical Metal1 line
            d = max(d, HC + R.M1_b + R.M1_a / 2 - HEAD / 2 + _half(max(
                [cell.device(r["gates"][gate]).l for r in rows.values() if gate in r["gates"]])))
        x[b] = x[a] + R.snap_up(d)
    # room for the n-well taps beside the P row (Q | ... | QB contacts are its ends)
    shift = max(0.0, NTAP_MIN + NTAP_KEEP + CW / 2 - x["xQ"])
    x = {k: v + R.snap_up(shift) for k, v in x.items()}
    width = max(x["xBLB"] + HC + R.Cnt_c + EDGE, x["xQB"] + CW / 2 + NTAP_KEEP + NTAP_MIN)
    return x, R.snap_up(width)


# ---------------------------------------------------------------- band contents
def _row_band(name, cell, row, x, stacks, kind, bl_taps, width, cont_net):
    """Shapes of one transistor row, y relative to the row centre line."""
    b = Band(name)
    items = [(x[s], "g", cell.device(d)) for s, d in row["gates"].items()]
    items += [(x[s], "c", cont_net.get(s)) for s in row["conts"]]
    for st in stacks:
        items.append((st["c_ra"], "g", cell.device(st["ra"])))
        items.append((st["x_rbl"], "c", st["rbl"]))
    items.sort(key=lambda t: t[0])
    act = "act"
    for i, (c, k, v) in enumerate(items):
        if k == "g":
            g = v
            lo, ylo = c - _half(g.l), -_half(g.w)
            b.add(act, lo - R.Gat_d, ylo, lo + g.l + R.Gat_d, ylo + g.w)
            for j in (i - 1, i + 1):
                if 0 <= j < len(items):
                    cn, kn, gn = items[j]
                    h = g.w if kn == "c" else min(g.w, gn.w)
                    b.add(act, c, -_half(h), cn, -_half(h) + h)
                    if kn == "g" and gn.w < g.w:     # step down Act.c beyond this gate
                        e = c + (1 if cn > c else -1) * (_half(g.l) + R.Act_c)
                        b.add(act, c, ylo, e, ylo + g.w)
            b.add("poly", lo, ylo - R.Gat_c, lo + g.l, ylo + g.w + R.Gat_c, g.g)
            b.add(kind + "gate", lo, ylo, lo + g.l, ylo + g.w)
        else:
            hs = [CW] + [items[j][2].w for j in (i - 1, i + 1)
                         if 0 <= j < len(items) and items[j][1] == "g"]
            h = max(hs)
            b.add(act, c - CW / 2, -_half(h), c + CW / 2, -_half(h) + h)
            b.add("dcont", c - HC, -HC, c + HC, HC)
            if v in bl_taps:
                _bl_tap(b, c, bl_taps[v], width, v)
            else:
                b.add("m1", c - HC, -CNT_PAD_H / 2, c + HC, CNT_PAD_H / 2, v)
    for s in list(b.shapes):
        if s[0] == "act":
            b.add(kind + "act", *s[1:5])
    return b


def _bl_tap(b, xc, xt, width, net):
    """Contact pad running inward with a Via1, Metal2 bar to the bitline track xt, Via2 there."""
    s = 1 if xc < width / 2 else -1                 # inward direction
    outer = xc - s * (HC + VIA_SIDE)
    b.add("m1", outer, -CNT_PAD_H / 2, outer + s * PAD_L, CNT_PAD_H / 2, net)
    xv = outer + s * (R.V1_c1 + R.V1_a / 2)
    b.add("v1", xv - R.V1_a / 2, -R.V1_a / 2, xv + R.V1_a / 2, R.V1_a / 2, net)
    x1, x2 = min(xv, xt) - M2_END, max(xv, xt) + M2_END
    if x2 - x1 < M2_BAR_MIN_L:
        if s > 0:
            x2 = x1 + M2_BAR_MIN_L
        else:
            x1 = x2 - M2_BAR_MIN_L
    b.add("m2", x1, -M2_BAR_H / 2, x2, M2_BAR_H / 2, net)
    b.add("v2", xt - R.Vn_a / 2, -R.Vn_a / 2, xt + R.Vn_a / 2, R.Vn_a / 2, net)


def _wl_band(name, gates, width):
    """gates: list of (column centre, L, side); head flush with the column's inner edge,
    extending outward; Metal1 pad with its inner side flush with the contact; Via1; Metal2 line."""
    b = Band("WL:" + name)
    for c, l, side in gates:
        inner = c + _half(l) if side < 0 else c - _half(l)
        b.add("poly", inner, -HEAD / 2, inner + side * max(HEAD, l), HEAD / 2, name)
        xc = inner + side * (R.Cnt_d + HC)
        b.add("pcont", xc - HC, -HC, xc + HC, HC, name)
        pin = xc - side * HC
        b.add("m1", pin, -CNT_PAD_H / 2, pin + side * PAD_L, CNT_PAD_H / 2, name)
        xv = pin + side * PAD_L / 2
        b.add("v1", xv - R.V1_a / 2, -R.V1_a / 2, xv + R.V1_a / 2, R.V1_a / 2, name)
    b.add("m2", 0, -R.Mn_a / 2, width, R.Mn_a / 2, name)
    return b


def _link_band(name, net, cg, xs):
    """Metal1 from the node's vertical at xs to a poly contact on the gate column cg
    (contact flush at the line end, endcaps above and below)."""
    b = Band(name)
    b.add("poly", cg - HEAD / 2, -HEAD / 2, cg + HEAD / 2, HEAD / 2, net)
    b.add("pcont", cg - HC, -HC, cg + HC, HC, net)
    b.add("m1", min(xs, cg) - HC, -R.M1_a / 2, max(xs, cg) + HC, R.M1_a / 2, net)
    b.add("m1", cg - HC, -CNT_PAD_H / 2, cg + HC, CNT_PAD_H / 2, net)
    return b


def layout_geometry(cell):
    """The whole plan (bands with relative shapes, connectors) without drawing."""
    for dv in cell.devices:
        if dv.ng != 1:
            raise ValueError(f"{cell.name}: {dv.name} has ng={dv.ng}; the bitcell layout draws "
                             f"single-finger devices only")
    rows, stack_spec, wls, bls = _plan(cell)
    x, width = _columns(cell, rows)
    st = []
    for rd, ra, side in stack_spec:
        drd, dra = cell.device(rd), cell.device(ra)
        c_rd = x["cPD1"] if side < 0 else x["cPD2"]
        # uncontacted series node: Gat.b, or Act.c + Gat.d where the widths differ
        gap = R.Gat_b if abs(drd.w - dra.w) < 1e-9 else max(R.Gat_b, R.Act_c + R.Gat_d)
        c_ra = c_rd + side * R.snap_up(_half(drd.l) + gap + _half(dra.l))
        x_rbl = c_ra + side * R.snap_up(_half(dra.l) + _gate_cg(dra.w, max(CW, dra.w)) + HC)
        track = x["xQ"] if side < 0 else x["xQB"]
        st.append(dict(rd=rd, ra=ra, rbl=dra.d, rwl=dra.g, side=side, c_rd=c_rd, c_ra=c_ra,
                       x_rbl=x_rbl, track=track))
        if min(x_rbl - HC - R.Cnt_c, width - x_rbl - HC - R.Cnt_c) < EDGE - 1e-9:
            raise ValueError(f"{cell.name}: read stack {rd}/{ra} does not fit the cell width")

    # bitline tracks (Metal3): port-B bitlines jog to the Q / QB columns
    tracks, taps = {}, {"R": {}, "N": {}}
    for name, (row, slot) in bls.items():
        xt = x[slot] if row == "N" else (x["xQ"] if slot == "xBL" else x["xQB"])
        tracks[name] = xt
        taps[row][name] = xt
    for s in st:
        tracks[s["rbl"]] = s["track"]
        taps["R"][s["rbl"]] = s["track"]

    def row_band(name, kind, stacks=()):
        nets = dict(CONT_NET, xVSS="VDD" if kind == "p" else "VSS")
        for bl, (r_, slot) in bls.items():
            if r_ == name:
                nets[slot] = bl
        return _row_band(name, cell, rows[name], x, stacks, kind, taps.get(name, {}), width, nets)

    bands = []
    b0 = Band("VSSrail")
    b0.add("act", 0, 0, width, TAP_H)
    b0.add("ptap", 0, 0, width, TAP_H)
    b0.add("m1", 0, 0, width, RAIL_H, "VSS")
    xm = R.snap_up(width / 2 - HC)                  # one substrate-tap contact per cell
    b0.add("dcont", xm, TAP_CNT_Y, xm + R.Cnt_a, TAP_CNT_Y + R.Cnt_a, "VSS")
    bands.append(b0)
    bands.append(row_band("R", "n", st))
    # wordline bands: gates of each wordline with their column and side
    gate_of = {}
    for rname in ("R", "N"):
        for slot, dn in rows[rname]["gates"].items():
            gate_of[dn] = (x[slot], rname)
    for s in st:
        gate_of[s["ra"]] = (s["c_ra"], "R")
    wl_gates = {}
    for dn, (c, rname) in gate_of.items():
        dv = cell.device(dn)
        if dv.g in wls:
            wl_gates.setdefault(dv.g, []).append((c, dv.l, -1 if c < width / 2 else 1, rname))
    for wl in wls:
        bands.append(_wl_band(wl, [(c, l, sd) for c, l, sd, _ in wl_gates[wl]], width))
    bands.append(row_band("N", "n"))
    bands.append(_link_band("Qlink", "Q", x["cPD2"], x["xQ"]))
    bands.append(_link_band("QBlink", "QB", x["cPD1"], x["xQB"]))
    pb = row_band("P", "p")
    # n-well taps at both sides of the P row (N+ Activ, outside pSD)
    p_x1 = min(s[1] for s in pb.shapes if s[0] == "act")
    p_x2 = max(s[3] for s in pb.shapes if s[0] == "act")
    ntaps = ((0, p_x1 - NTAP_KEEP), (p_x2 + NTAP_KEEP, width))
    if min(xb - xa for xa, xb in ntaps) < NTAP_MIN - 1e-9:
        raise ValueError(f"{cell.name}: no room for the n-well taps beside the P row")
    ntap_cx = []
    for xa, xb in ntaps:
        pb.add("act", xa, -CW / 2, xb, CW / 2)
        pb.add("ntap", xa, -CW / 2, xb, CW / 2)
        xcn = xb - R.Cnt_c - HC if xa == 0 else xa + R.Cnt_c + HC
        ntap_cx.append(xcn)
        pb.add("dcont", xcn - HC, -HC, xcn + HC, HC, "VDD")
        pb.add("m1", xcn - HC, -CNT_PAD_H / 2, xcn + HC, CNT_PAD_H / 2, "VDD")
    bands.append(pb)
    bt = Band("VDDrail")
    bt.add("m1", 0, -VDD_RAIL_H, width, 0, "VDD")
    bands.append(bt)
    _stack(bands)
    by = {b.name: b for b in bands}
    H = bt.y
    # the mirror image of the P row above y = H must keep its spacings too
    for k, s_ in (("act", R.Act_b), ("poly", R.Gat_b), ("m1", R.M1_b), ("dcont", R.Cnt_b)):
        e = pb.ext(k)
        if e and k != "m1":
            H = max(H, R.snap_up(pb.y + e[1] + s_ / 2))
    bt.y = H
    by["VDDrail"] = bt
    # mirror of the R row below y = 0 is covered by the shared tap strip (Act.b to TAP_H)

    g = dict(rows=rows, stacks=st, wls=wls, bls=bls, x=x, width=width, height=H,
             bands=by, tracks=tracks, ntap_cx=ntap_cx, wl_gates=wl_gates)
    g["connectors"] = _connectors(cell, g)
    _check_connectors(g)
    return g


def _connectors(cell, g):
    """Vertical shapes joining bands: (key, x1, y1, x2, y2, net) in absolute coordinates."""
    x, W, H, bands, rows = g["x"], g["width"], g["height"], g["bands"], g["rows"]
    yR, yN, yP = bands["R"].y, bands["N"].y, bands["P"].y
    out = []
    # gate columns shared between rows (same gate net)
    cols = {}
    for rname, y in (("R", yR), ("N", yN), ("P", yP)):
        for slot, dn in rows[rname]["gates"].items():
            cols.setdefault(slot, []).append((y, cell.device(dn)))
    for slot, lst in cols.items():
        if len(lst) > 1 and len({d.g for _, d in lst}) == 1:
            l = min(d.l for _, d in lst)
            out.append(("poly", x[slot] - _half(l), min(y for y, _ in lst),
                        x[slot] - _half(l) + l, max(y for y, _ in lst), lst[0][1].g))
    # gate columns down/up to their wordline band and to the cross-coupling bands
    for wl, lst in g["wl_gates"].items():
        y = bands["WL:" + wl].y
        for c, l, side, rname in lst:
            yr = {"R": yR, "N": yN}[rname]
            out.append(("poly", c - _half(l), min(y, yr), c - _half(l) + l,
                        max(y, yr), wl))
    for band, slot, net in (("Qlink", "cPD2", "Q"), ("QBlink", "cPD1", "QB")):
        lmin = min(cell.device(rows[r]["gates"][slot]).l for r in ("N", "P"))
        out.append(("poly", x[slot] - _half(lmin), yN, x[slot] - _half(lmin) + lmin,
                    yP, net))
    # Metal1 verticals
    ybot = yR if "xQ" in rows["R"]["conts"] else yN
    out.append(("m1", x["xQ"] - HC, ybot, x["xQ"] + HC, yP, "Q"))
    out.append(("m1", x["xQB"] - HC, ybot, x["xQB"] + HC, yP, "QB"))
    out.append(("m1", x["xVSS"] - HC, 0, x["xVSS"] + HC, yN, "VSS"))
    out.append(("m1", x["xVSS"] - HC, yP, x["xVSS"] + HC, H, "VDD"))
    for xcn in g["ntap_cx"]:
        out.append(("m1", xcn - HC, yP, xcn + HC, H, "VDD"))
    # Metal3 bitlines (full height)
    for name, xt in g["tracks"].items():
        out.append(("m3", xt - M3_W / 2, 0, xt + M3_W / 2, H, name))
    return out


def _notch_fills(g):
    """Same-net shapes of different bands facing each other closer than their space rule
    (a notch once joined by a connector): fill the gap over their common x-range."""
    rule = {"poly": R.Gat_b, "m1": R.M1_b, "m2": R.Mn_b}
    bl = list(g["bands"].values())
    fills = []
    for i, a in enumerate(bl):
        for b in bl[i + 1:]:
            for sa in a.shapes:
                for sb in b.shapes:
                    if sa[0] != sb[0] or sa[0] not in rule or sa[5] is None or sa[5] != sb[5]:
                        continue
                    x1, x2 = max(sa[1], sb[1]), min(sa[3], sb[3])
                    lo, hi = sorted(((a.y + sa[2], a.y + sa[4]), (b.y + sb[2], b.y + sb[4])))
                    gap = hi[0] - lo[1]
                    if x2 - x1 > 1e-9 and 1e-9 < gap < rule[sa[0]] - 1e-9:
                        fills.append((sa[0], x1, lo[1], x2, hi[0]))
    return fills


def _check_connectors(g):
    """Every vertical connector must clear the other-net shapes of the bands it crosses."""
    for key, x1, y1, x2, y2, net in g["connectors"]:
        rule = CONNECTOR_RULES.get(key)
        if rule is None:
            continue
        for b in g["bands"].values():
            for s in b.shapes:
                if s[0] != key or s[5] == net:
                    continue
                sy1, sy2 = b.y + s[2], b.y + s[4]
                if sy2 <= y1 - rule or sy1 >= y2 + rule:
                    continue
                gap = max(s[1] - x2, x1 - s[3])
                if gap < rule - 1e-9:
                    raise ValueError(f"layout plan: {key} connector of {net} at x={x1:.3f}..{x2:.3f} "
                                     f"is {gap:.3f} um from {s[5]} in band {b.name} (< {rule})")


# ---------------------------------------------------------------- drawing
class _Draw:
    def __init__(self, ly, top):
        self.ly, self.top = ly, top
        self.li = {k: ly.layer(*v) for k, v in R.L.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li[layer]).insert(
            kdb.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, s, x, y):
        self.top.shapes(self.li[layer]).insert(kdb.DText(s, kdb.DTrans(kdb.DVector(x, y))))


def draw_cell(cell, ly, top):
    g = layout_geometry(cell)
    d = _Draw(ly, top)
    W, H, bands = g["width"], g["height"], g["bands"]
    for b in bands.values():
        for key, x1, y1, x2, y2, _ in b.shapes:
            if key in DRAWN:
                d.box(DRAWN[key], x1, b.y + y1, x2, b.y + y2)
    for key, x1, y1, x2, y2, _ in g["connectors"]:
        d.box({"poly": "GatPoly", "m1": "Metal1", "m3": "Metal3"}[key], x1, y1, x2, y2)
    for key, x1, y1, x2, y2 in _notch_fills(g):
        d.box(DRAWN[key], x1, y1, x2, y2)

    d.box("prBoundary", 0, 0, W, H)
    d.box("Metal1", 0, H - VDD_RAIL_H, W, H)
    # implants and well
    d.box("pSD", -R.pSD_c1, -R.pSD_c1, W + R.pSD_c1, TAP_H + R.pSD_c1)
    pb = bands["P"]
    pact = [s for s in pb.shapes if s[0] == "pact"]
    pg = pb.ext("pgate")
    px1 = min(s[1] for s in pact) - R.pSD_c
    px2 = max(s[3] for s in pact) + R.pSD_c
    p_lo = pb.y + min(min(s[2] for s in pact) - R.pSD_c, pg[0] - R.pSD_i)
    pact_hi = pb.y + max(s[4] for s in pact)
    # up to the shared edge (merges with the mirrored row above) or further if the
    # enclosures need it in a lone cell
    p_hi = max(H, pact_hi + R.pSD_c, pb.y + pg[1] + R.pSD_i)
    d.box("pSD", px1, p_lo, px2, p_hi)
    d.box("NWell", -R.NW_e, pb.y + min(s[2] for s in pact) - R.NW_c, W + R.NW_e,
          max(H, pact_hi + R.NW_c))
    # pins and labels
    for wl in g["wls"]:
        y = bands["WL:" + wl].y
        d.box("Metal2.pin", 0, y - R.Mn_a / 2, W, y + R.Mn_a / 2)
        d.text("Metal2.text", wl, W / 2, y)
    for name, xt in g["tracks"].items():
        d.box("Metal3.pin", xt - M3_W / 2, 0, xt + M3_W / 2, H)
        d.text("Metal3.text", name, xt, H / 2)
    d.box("Metal1.pin", 0, 0, W, RAIL_H)
    d.text("Metal1.text", "VSS", W / 2, RAIL_H / 2)
    d.box("Metal1.pin", 0, H - VDD_RAIL_H, W, H)
    d.text("Metal1.text", "VDD", W / 2, H - VDD_RAIL_H / 2)
    for k, li in d.li.items():
        if k.endswith(".text"):
            continue
        reg = kdb.Region(top.shapes(li))
        reg.merge()
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
    return g


def layout_cell(cell, out_dir=Path("build/layout")) -> Path:
    """Draw `cell` (a flenbit.cell.Cell) into out_dir/<name>.gds; returns the path."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = R.DBU
    top = ly.create_cell(cell.name)
    draw_cell(cell, ly, top)
    path = out_dir / f"{cell.name}.gds"
    ly.write(str(path))
    return path


def cell_area(gds, top=None):
    """(area um2, width, height) of the prBoundary of `top` in `gds`."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(top) if top else ly.top_cell()
    li = ly.find_layer(*R.L["prBoundary"])
    b = kdb.Region(c.begin_shapes_rec(li)).bbox().to_dtype(ly.dbu)
    return round(b.width() * b.height(), 6), b.width(), b.height()


def tile_2x2(gds, top, out=None) -> Path:
    """2x2 array mirrored about the cell's x and y edges (shared rails, taps, wordlines)."""
    gds = Path(gds)
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    bb = kdb.Region(c.shapes(ly.find_layer(*R.L["prBoundary"]))).bbox()
    w, h = bb.width(), bb.height()
    t = ly.create_cell(f"{top}_2x2")
    for tr in (kdb.Trans(0, False, 0, 0), kdb.Trans(kdb.Trans.M90, 2 * w, 0),
               kdb.Trans(kdb.Trans.M0, 0, 2 * h), kdb.Trans(kdb.Trans.R180, 2 * w, 2 * h)):
        t.insert(kdb.CellInstArray(c.cell_index(), tr))
    out = Path(out) if out else gds.with_name(f"{top}_2x2.gds")
    ly.write(str(out))
    return out


def save_png(gds, png, width_px=800, height_px=None):
    """Render a GDS to PNG with klayout.lay.LayoutView and the kit's layer properties."""
    import klayout.lay as klay
    gds, png = Path(gds), Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    lyp = R.PDK_ROOT / R.PDK / "libs.tech/klayout/tech/sg13g2.lyp"
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    ly = view.cellview(0).layout()
    bb = ly.top_cell().dbbox()
    if height_px is None:
        height_px = max(200, int(width_px * bb.height() / max(bb.width(), 1e-9)))
    view.save_image(str(png), width_px, height_px)
    return png
