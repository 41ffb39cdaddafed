"""Grid maze router for the macro's inter-block nets (Metal2-Metal5).

Layer directions: Metal2 and Metal4 horizontal, Metal3 and Metal5 vertical. The grid is
non-uniform: every terminal's coordinate is a grid line (so a Via lands exactly on a pin's
centre line), the gaps are filled with lines at the Metal(n) pitch or more. Spacing is not
implied by the grid: every node and grid edge keeps, per layer, the list of shapes (with their
net) within the spacing rule of the wire it would carry, so a node is usable by a net only if
everything near it belongs to that net *and* overlaps it (a same-net shape at less than the
space would leave a notch). Existing layout shapes are obstacles of no net unless they are a
known pin (then they belong to their net). Wires: width Mn_a, ends extended by WIRE_END (the
Via enclosure and the minimum area of a one-step wire); a layer change must be followed by at
least one step on the new layer (no zero-length pad), so every Metal piece meets Mn.d.

Nets are routed one after another, each as a tree: Dijkstra/A* from the current tree to the
nearest unconnected terminal. A net that cannot be completed raises RouteError naming it.
"""
from __future__ import annotations

import bisect
import heapq
import math
from dataclasses import dataclass, field

from ...layout import rules as R

METALS = {2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
VIAS = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}       # via k joins Metal k and k+1
HORIZONTAL = {2: True, 3: False, 4: True, 5: False}
HW = R.Mn_a / 2                                            # wire half width
PITCH = R.snap_up(R.Mn_a + R.Mn_b)
# wire end beyond the last node: the Via enclosure, and a one-pitch wire meets Mn.d
WIRE_END = R.snap_up(max(R.Vn_a / 2 + R.Vn_c1, (R.Mn_d / R.Mn_a - PITCH) / 2))
SPACE = R.Mn_b
VSPACE = R.Vn_b
VH = R.Vn_a / 2
V1H = R.V1_a / 2
EPS = 1e-6


_FREE = object()
_BLOCKED = object()


class RouteError(RuntimeError):
    """A net that could not be completed; `net` and `where` (the (x, y) of the terminal that
    could not be reached first, then those of the groups already connected) let the caller rip up the nets around it."""

    def __init__(self, msg, net=None, where=None):
        super().__init__(msg)
        self.net, self.where = net, where


def snap(v):
    """A coordinate on the manufacturing grid, as the router keys it."""
    return round(round(v / R.GRID) * R.GRID, 4)


def grid_lines(required, lo, hi, pitch=PITCH):
    """Sorted lines: all `required` ones plus fillers at >= pitch between them."""
    lo, hi = snap(lo), snap(hi)
    req = sorted({snap(v) for v in required if lo - EPS <= v <= hi + EPS})
    pts = [lo] + req + [hi]
    out = set(req)
    for a, b in zip(pts, pts[1:]):
        n = int((b - a + EPS) // pitch)
        if n >= 2 or (n == 1 and a in (lo,) and b in (hi,)):
            step = (b - a) / n
            for k in range(1, n):
                out.add(snap(a + k * step))
    out.update(v for v in (lo, hi))
    return sorted(out)


@dataclass(frozen=True)
class Terminal:
    """A place the router may reach: grid node (x, y) on metal `layer`; `down` is the layer
    of the pin under it when a via stack is needed (None when the pin is on `layer`)."""
    x: float
    y: float
    layer: int
    down: int | None = None

    def __post_init__(self):
        object.__setattr__(self, "x", snap(self.x))
        object.__setattr__(self, "y", snap(self.y))


@dataclass
class Net:
    name: str
    terms: list = field(default_factory=list)    # list of lists of Terminal (alternatives)


class Router:
    def __init__(self, xs, ys, layers=(2, 3, 4, 5)):
        self.xs, self.ys = list(xs), list(ys)
        self.layers = tuple(layers)
        self.occ = {}        # (kind, layer, i, j) -> list of (net, overlap)
        self.own = {}        # same keys -> the only net that may use it, or _BLOCKED
        self.geo = {}        # (layer, bucket x, bucket y) -> [(box, net, virtual)]
        self.shapes = []     # (layer name, box, net) drawn by the router
        self.xi = {x: i for i, x in enumerate(self.xs)}
        self.yi = {y: j for j, y in enumerate(self.ys)}
        self.rec = {}        # net -> [(table, key, entry)] added by its routing (for rip-up)
        self._rec = None
        self.max_expand = MAX_EXPAND

    def _occ_add(self, key, entry):
        self.occ.setdefault(key, []).append(entry)
        n, ov = entry
        cur = self.own.get(key, _FREE)
        if n is None or not ov:
            self.own[key] = _BLOCKED
        elif cur is _FREE:
            self.own[key] = n
        elif cur != n:
            self.own[key] = _BLOCKED
        if self._rec is not None:
            self._rec.append((self.occ, key, entry))

    def _own_of(self, lst):
        """The one net that may use a place with these entries, _FREE or _BLOCKED."""
        if not lst:
            return _FREE
        n0 = lst[0][0]
        if all(n == n0 and ov and n is not None for n, ov in lst):
            return n0
        return _BLOCKED

    def rip(self, net):
        """Remove everything the routing of `net` drew (its terminal reservations stay)."""
        self._undo(self.rec.pop(net, ()))
        self.shapes = [sh for sh in self.shapes if sh[2] != net]

    def _undo(self, entries):
        for table, key, entry in entries:
            lst = table.get(key)
            if lst is not None:
                lst.remove(entry)
                if table is self.occ:
                    o = self._own_of(lst)
                    if o is _FREE:
                        self.own.pop(key, None)
                    else:
                        self.own[key] = o

    def routed_near(self, x, y, radius):
        """Nets with routed shapes within `radius` of (x, y), sorted by name."""
        out = set()
        box = (x - radius, y - radius, x + radius, y + radius)
        for layer in self.layers:
            for (sb, n, virt) in self._near(layer, box):
                if n is not None and n in self.rec and _gap(sb, box) <= EPS:
                    out.add(n)
        return sorted(out)

    # ------------------------------------------------------------ occupancy
    def _range(self, vals, lo, hi):
        a = bisect.bisect_right(vals, lo + EPS)
        b = bisect.bisect_left(vals, hi - EPS)
        return range(a, b)

    def _node_box(self, layer, i, j):
        x, y = self.xs[i], self.ys[j]
        if HORIZONTAL[layer]:
            return (x - WIRE_END, y - HW, x + WIRE_END, y + HW)
        return (x - HW, y - WIRE_END, x + HW, y + WIRE_END)

    def _edge_box(self, layer, i, j):
        """Edge from node (i, j) to the next node along the layer direction."""
        if HORIZONTAL[layer]:
            return (self.xs[i], self.ys[j] - HW, self.xs[i + 1], self.ys[j] + HW)
        return (self.xs[i] - HW, self.ys[j], self.xs[i] + HW, self.ys[j + 1])

    def add_metal(self, layer, box, net, virtual=False):
        """Register a shape on metal `layer` (net None: blocks every net). A virtual shape (a
        terminal's reserved pad) never blocks its own net."""
        self._geo_add(layer, box, net, virtual)
        x1, y1, x2, y2 = box
        S = SPACE
        # node footprints that come within S of the box
        hx, hy = (WIRE_END, HW) if HORIZONTAL[layer] else (HW, WIRE_END)
        for i in self._range(self.xs, x1 - S - hx, x2 + S + hx):
            for j in self._range(self.ys, y1 - S - hy, y2 + S + hy):
                nb = self._node_box(layer, i, j)
                self._occ_add(("n", layer, i, j), (net, virtual or _touch(nb, box)))
        # edges (node i to i+1 along the layer direction)
        if HORIZONTAL[layer]:
            a = max(0, bisect.bisect_left(self.xs, x1 - S) - 1)
            b = min(len(self.xs) - 1, bisect.bisect_right(self.xs, x2 + S))
            for i in range(a, b):
                if self.xs[i + 1] <= x1 - S + EPS or self.xs[i] >= x2 + S - EPS:
                    continue
                for j in self._range(self.ys, y1 - S - HW, y2 + S + HW):
                    eb = self._edge_box(layer, i, j)
                    self._occ_add(("e", layer, i, j), (net, virtual or _touch(eb, box)))
        else:
            a = max(0, bisect.bisect_left(self.ys, y1 - S) - 1)
            b = min(len(self.ys) - 1, bisect.bisect_right(self.ys, y2 + S))
            for j in range(a, b):
                if self.ys[j + 1] <= y1 - S + EPS or self.ys[j] >= y2 + S - EPS:
                    continue
                for i in self._range(self.xs, x1 - S - HW, x2 + S + HW):
                    eb = self._edge_box(layer, i, j)
                    self._occ_add(("e", layer, i, j), (net, virtual or _touch(eb, box)))

    def add_via(self, vlayer, box, net):
        x1, y1, x2, y2 = box
        S = VSPACE if vlayer > 1 else R.V1_b
        h = VH if vlayer > 1 else V1H
        for i in self._range(self.xs, x1 - S - h, x2 + S + h):
            for j in self._range(self.ys, y1 - S - h, y2 + S + h):
                x, y = self.xs[i], self.ys[j]
                vb = (x - h, y - h, x + h, y + h)
                same = all(abs(a - b) < EPS for a, b in zip(vb, box))
                self._occ_add(("v", vlayer, i, j), (net, same))

    def reserve(self, t: Terminal, net, undo=None):
        """Keep a terminal's pad for its net (other nets route around it). With a list `undo`,
        the entries are recorded there and `unreserve(undo)` takes the reservation back."""
        self._rec = undo
        try:
            self._reserve(t, net)
        finally:
            self._rec = None

    def unreserve(self, undo):
        self._undo(undo)

    def usable(self, t: Terminal, net):
        """The terminal's node (and stack pad) is free for `net`."""
        return self.node_free(t.layer, self.xi[t.x], self.yi[t.y], net) and self.stack_free(t, net)

    def escapes(self, t: Terminal, net, limit=None):
        """The terminal is usable by `net` and a wire can leave it: at least `limit` places are
        reachable from it (a pad between two close pins may have a free node but no way out)."""
        if not self.usable(t, net):
            return False
        limit = limit or ESCAPE_NODES
        st = (t.layer, self.xi[t.x], self.yi[t.y], t.down is not None)
        seen, todo = {st}, [st]
        while todo:
            for nst, _ in self._neighbors(todo.pop(), net):
                if nst not in seen:
                    seen.add(nst)
                    if len(seen) >= limit:
                        return True
                    todo.append(nst)
        return False

    def _reserve(self, t: Terminal, net):
        if HORIZONTAL[t.layer]:
            box = (t.x - WIRE_END, t.y - HW, t.x + WIRE_END, t.y + HW)
        else:
            box = (t.x - HW, t.y - WIRE_END, t.x + HW, t.y + WIRE_END)
        self.add_metal(t.layer, box, net, virtual=True)
        if t.down is not None:
            for v in range(t.down, t.layer):
                h = VH if v > 1 else V1H
                self.add_via(v, (t.x - h, t.y - h, t.x + h, t.y + h), net)
        if t.down == 1 and t.layer == 3:
            self.add_metal(2, stack_pad(t), net, virtual=True)

    def _free(self, key, net):
        o = self.own.get(key, _FREE)
        return o is _FREE or o == net

    def stack_free(self, t, net):
        """A stacked terminal's Metal2 pad must be clear of other nets' Metal2."""
        if not (t.down == 1 and t.layer == 3):
            return True
        return self.box_free(2, stack_pad(t), net)

    def _clear_of_others(self, layer, box, net):
        """No shape of another net (or of no net) within the space rule of `box`."""
        return all(n == net or _gap(sb, box) >= SPACE - EPS for (sb, n, virt) in self._near(layer, box))

    def box_free(self, layer, box, net):
        for (sb, n, virt) in self._near(layer, box):
            g = _gap(sb, box)
            if g >= SPACE - EPS:
                continue
            if n != net or (not virt and g > EPS):
                return False
        return True

    def _near(self, layer, box):
        B = BUCKET
        seen = set()
        for bx in range(int(math.floor((box[0] - 1) / B)), int(math.floor((box[2] + 1) / B)) + 1):
            for by in range(int(math.floor((box[1] - 1) / B)), int(math.floor((box[3] + 1) / B)) + 1):
                for k in self.geo.get((layer, bx, by), ()):
                    if id(k) not in seen:
                        seen.add(id(k))
                        yield k

    def _geo_add(self, layer, box, net, virtual):
        B = BUCKET
        item = (box, net, virtual)
        for bx in range(int(math.floor(box[0] / B)), int(math.floor(box[2] / B)) + 1):
            for by in range(int(math.floor(box[1] / B)), int(math.floor(box[3] / B)) + 1):
                self.geo.setdefault((layer, bx, by), []).append(item)
                if self._rec is not None:
                    self._rec.append((self.geo, (layer, bx, by), item))

    def node_free(self, layer, i, j, net):
        return self._free(("n", layer, i, j), net)

    # ------------------------------------------------------------ search
    def _neighbors(self, st, net):
        layer, i, j, fresh = st
        if HORIZONTAL[layer]:
            vals, k0, key = self.xs, i, (lambda k: (layer, k, j))
            edge = lambda k: ("e", layer, k, j)
        else:
            vals, k0, key = self.ys, j, (lambda k: (layer, i, k))
            edge = lambda k: ("e", layer, i, k)
        for dk in (-1, 1):
            k = k0 + dk
            if 0 <= k < len(vals) and self.node_free(*key(k), net) and \
                    self._free(edge(min(k, k0)), net):
                d = abs(vals[k] - vals[k0])
                yield key(k) + (fresh and d < PITCH - EPS,), d
                if fresh and d < PITCH - EPS:
                    # after a via: a run of short steps (a dense part of the grid) that reaches
                    # PITCH in one go also clears the one-step rule
                    while True:
                        k += dk
                        if not (0 <= k < len(vals) and self.node_free(*key(k), net)
                                and self._free(edge(min(k, k - dk)), net)):
                            break
                        d = abs(vals[k] - vals[k0])
                        if d >= PITCH - EPS:
                            yield key(k) + (False,), d
                            break
        if fresh:
            return
        for nl in (layer - 1, layer + 1):
            if nl in self.layers and self.node_free(nl, i, j, net) and \
                    self._free(("v", min(layer, nl), i, j), net):
                yield (nl, i, j, True), VIA_COST

    def search(self, net, sources, targets):
        """Weighted A* inside a window around sources and targets, then the whole grid."""
        for margin in (WINDOW, None):
            if margin is None and self._enclosed(net, sources, targets):
                return None
            p = self._search(net, sources, targets, margin)
            if p is not None:
                return p
        return None

    def _enclosed(self, net, sources, targets):
        """True if the targets or the sources sit in a small pocket that the other side cannot
        reach (flood fill of at most ENCLOSE_LIMIT places, ignoring the one-step-after-a-via
        rule, so a pocket found is a real one): the whole-grid search would fail slowly."""
        src = {s[:3] for s in sources}
        for start, goal in ((set(targets), src), (src, set(targets))):
            seen = set(start)
            todo = list(start)
            while todo and len(seen) <= ENCLOSE_LIMIT:
                k = todo.pop()
                for nst, _ in self._neighbors(k + (False,), net):
                    nk = nst[:3]
                    if nk in goal:
                        todo = None
                        break
                    if nk not in seen:
                        seen.add(nk)
                        todo.append(nk)
                if todo is None:
                    break
            if todo is not None and len(seen) <= ENCLOSE_LIMIT:
                return True
        return False

    def _search(self, net, sources, targets, margin):
        """sources: {state: None}; targets: {(layer, i, j): need_not_fresh}."""
        tb = [self.xs[min(t[1] for t in targets)], self.xs[max(t[1] for t in targets)],
              self.ys[min(t[2] for t in targets)], self.ys[max(t[2] for t in targets)]]
        if margin is not None:
            xs_ = [self.xs[s[1]] for s in sources] + tb[:2]
            ys_ = [self.ys[s[2]] for s in sources] + tb[2:]
            win = (min(xs_) - margin, max(xs_) + margin, min(ys_) - margin, max(ys_) + margin)
        else:
            win = None

        def h(layer, i, j):
            x, y = self.xs[i], self.ys[j]
            dx = max(tb[0] - x, 0, x - tb[1])
            dy = max(tb[2] - y, 0, y - tb[3])
            return dx + dy

        dist, prev, pq = {}, {}, []
        budget = self.max_expand
        for s in sources:
            dist[s] = 0.0
            prev[s] = None
            heapq.heappush(pq, (H_WEIGHT * h(s[0], s[1], s[2]), 0.0, s))
        while pq:
            f, d, st = heapq.heappop(pq)
            if d > dist.get(st, math.inf) + EPS:
                continue
            budget -= 1
            if budget < 0:
                self.pops = self.max_expand
                return None
            key = st[:3]
            if key in targets and not (targets[key] and st[3]):
                self.pops = self.max_expand - budget
                path = [st]
                while prev[path[-1]] is not None:
                    path.append(prev[path[-1]])
                return path[::-1]
            for nst, c in self._neighbors(st, net):
                if win is not None:
                    x, y = self.xs[nst[1]], self.ys[nst[2]]
                    if x < win[0] or x > win[1] or y < win[2] or y > win[3]:
                        continue
                nd = d + c
                if nd < dist.get(nst, math.inf) - EPS:
                    dist[nst] = nd
                    prev[nst] = st
                    heapq.heappush(pq, (nd + H_WEIGHT * h(nst[0], nst[1], nst[2]), nd, nst))
        self.pops = self.max_expand - budget
        return None

    # ------------------------------------------------------------ nets
    def route(self, net: Net):
        """Connect all terminal groups of `net`; returns the list of drawn shapes."""
        groups = [g for g in net.terms if g]
        if len(groups) < 2:
            return []
        tree = {}
        first = self._usable(groups[0], net.name)
        if not first:
            raise RouteError(f"net {net.name}: no free access to terminal {groups[0][0]}",
                             net.name, [(groups[0][0].x, groups[0][0].y)])
        for t in first:
            tree[(t.layer, self.xi[t.x], self.yi[t.y], t.down is not None)] = None
        placed_terms = [first[0]]
        start_terms = {(t.layer, self.xi[t.x], self.yi[t.y]): t for t in first}
        remaining = list(groups[1:])
        drawn = []
        used_first = set()
        while remaining:
            # nearest remaining group first
            best = None
            joined = None
            for g in remaining:
                us = self._usable(g, net.name)
                if not us and self._joined(g, net.name):
                    joined = g
                    break
                if not us:
                    raise RouteError(f"net {net.name}: no free access to terminal {g[0]}",
                                     net.name, [(g[0].x, g[0].y)])
                targets = {(t.layer, self.xi[t.x], self.yi[t.y]): t.down is not None for t in us}
                path = self.search(net.name, tree, targets)
                if path is None:
                    raise RouteError(f"net {net.name}: cannot reach terminal {g[0]} "
                                     f"({len(remaining)} of {len(groups)} groups left)",
                                     net.name, [(g[0].x, g[0].y)] +
                                     [(h[0].x, h[0].y) for h in groups if h not in remaining])
                cost = len(path)
                if best is None or cost < best[0]:
                    best = (cost, g, path, {(t.layer, self.xi[t.x], self.yi[t.y]): t for t in us})
                break       # first group in order (groups are pre-sorted by the caller)
            if joined is not None:
                remaining.remove(joined)
                continue
            _, g, path, tmap = best
            remaining.remove(g)
            end = tmap[path[-1][:3]]
            s0 = path[0][:3]
            if s0 in start_terms:
                used_first.add(s0)
            self._commit(net.name, path, [end] + ([start_terms[s0]] if s0 in start_terms else []))
            for st in path:
                tree[(st[0], st[1], st[2], False)] = None
        return drawn

    def _joined(self, group, net):
        """A group whose pads are all taken by the net's own wiring is already connected when
        a fixed shape of the net under a terminal (a pin stub) touches that wiring."""
        mine = {}
        for table, key, item in self.rec.get(net, ()):
            if table is self.geo:
                mine.setdefault(key[0], []).append(item[0])
        for t in group:
            nb = self._node_box(t.layer, self.xi[t.x], self.yi[t.y])
            for (sb, n, virt) in self._near(t.layer, nb):
                if n != net or virt or not _touch(sb, nb) or sb in mine.get(t.layer, ()):
                    continue
                if any(_touch(rb, sb) for rb in mine.get(t.layer, ())):
                    return True
        return False

    def _usable(self, group, net):
        out = []
        for t in group:
            i, j = self.xi.get(t.x), self.yi.get(t.y)
            if i is None or j is None:
                raise RouteError(f"net {net}: terminal {t} is off the routing grid")
            if self.node_free(t.layer, i, j, net) and self.stack_free(t, net):
                out.append(t)
        return out

    def _commit(self, net, path, terms):
        """Draw a path (runs, vias) and the via stacks down to its terminals."""
        self._rec = self.rec.setdefault(net, [])
        try:
            self._commit1(net, path, terms)
        finally:
            self._rec = None

    def _commit1(self, net, path, terms):
        runs = []
        cur = [path[0]]
        for st in path[1:]:
            if st[0] == cur[-1][0]:
                cur.append(st)
            else:
                runs.append(cur)
                cur = [st]
        runs.append(cur)
        for run in runs:
            layer = run[0][0]
            xs = [self.xs[s[1]] for s in run]
            ys = [self.ys[s[2]] for s in run]
            if HORIZONTAL[layer]:
                box = (min(xs) - WIRE_END, ys[0] - HW, max(xs) + WIRE_END, ys[0] + HW)
            else:
                box = (xs[0] - HW, min(ys) - WIRE_END, xs[0] + HW, max(ys) + WIRE_END)
            self._metal(layer, self._min_area(layer, box, net), net)
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                v = min(a[0], b[0])
                x, y = self.xs[a[1]], self.ys[a[2]]
                self._via(v, x, y, net)
        for t in terms:
            if t.down is None:
                continue
            if t.down == 1 and t.layer == 3:
                # Metal1 pin -> Via1 -> vertical Metal2 pad (Mn.d) -> Via2 -> Metal3 node
                self._via(1, t.x, t.y, net, skip=(1, 2))
                self._via(2, t.x, t.y, net, skip=(2,))
                self._metal(2, stack_pad(t), net)
                continue
            for v in range(t.down, t.layer):
                # the pin itself is the pad of the lowest metal
                self._via(v, t.x, t.y, net, skip=(t.down,))

    def merge_close_vias(self):
        """Two same-net vias of one layer closer than the via space (a path jogging between
        close grid lines): bridge their pads on both metals and keep one via."""
        vias = [(k, sh) for k, sh in enumerate(self.shapes) if sh[0].startswith("Via")]
        drop = set()
        add = []
        for a_i, (ka, (la, ba, na)) in enumerate(vias):
            if ka in drop:
                continue
            for kb, (lb, bb, nb) in vias[a_i + 1:]:
                if kb in drop or lb != la or nb != na:
                    continue
                sp = VSPACE if la != "Via1" else R.V1_b
                if _gap(ba, bb) < sp - EPS:
                    v = int(la[3:])
                    for m in (v, v + 1):
                        if m in METALS:
                            pads = [_pad(m, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in (ba, bb)]
                            add.append((METALS[m], (min(p[0] for p in pads), min(p[1] for p in pads),
                                                    max(p[2] for p in pads), max(p[3] for p in pads)), na))
                    drop.add(kb)
        self.shapes = [sh for k, sh in enumerate(self.shapes) if k not in drop] + add
        return len(drop)

    def fill_notches(self):
        """Same-net Metal pieces closer than the space rule (a notch): bridge the gap."""
        from collections import defaultdict
        by = defaultdict(list)
        for lname, box, net in self.shapes:
            if lname.startswith("Metal"):
                by[(lname, net)].append(box)
        fills = []
        for (lname, net), boxes in by.items():
            layer = int(lname[5:])
            for a_i, a in enumerate(boxes):
                for b in boxes[a_i + 1:]:
                    g = _gap(a, b)
                    if not (EPS < g < SPACE - EPS):
                        continue
                    x1, x2 = max(a[0], b[0]), min(a[2], b[2])
                    y1, y2 = max(a[1], b[1]), min(a[3], b[3])
                    if x1 > x2:
                        x1, x2 = x2, x1
                    if y1 > y2:
                        y1, y2 = y2, y1
                    f = f0 = (x1, y1, x2, y2)
                    # a bridge across a gap between two facing pieces fills the gap exactly (one
                    # widened into the gap direction, or offset from both pieces, leaves a neck
                    # at its corners);
                    # the facing part if it is at least a wire wide, else the narrower piece
                    if a[2] > b[0] + EPS and b[2] > a[0] + EPS:         # x overlap: gap in y
                        if f[2] - f[0] < R.Mn_a - EPS:
                            n = a if a[2] - a[0] <= b[2] - b[0] else b
                            f = (n[0], f[1], n[2], f[3])
                    elif a[3] > b[1] + EPS and b[3] > a[1] + EPS:       # gap in x
                        if f[3] - f[1] < R.Mn_a - EPS:
                            n = a if a[3] - a[1] <= b[3] - b[1] else b
                            f = (f[0], n[1], f[2], n[3])
                    else:
                        # corner to corner: a bridge thinner than the wire would be a slot
                        if f[2] - f[0] < R.Mn_a:
                            c = snap((f[0] + f[2]) / 2)
                            f = (c - HW, f[1], c + HW, f[3])
                        if f[3] - f[1] < R.Mn_a:
                            c = snap((f[1] + f[3]) / 2)
                            f = (f[0], c - HW, f[2], c + HW)
                    # a bridge widened to a wire must keep the space to other nets; else the
                    # exact gap (a notch of the net's own metal is better than a short)
                    for cand in (f, f0):
                        if self._clear_of_others(layer, cand, net):
                            fills.append((lname, cand, net))
                            break
        self.shapes += fills
        return len(fills)

    def fix_necks(self):
        """Same-net pieces joined with an offset (a Z joint: two wires overlapping by less
        than Mn.a) leave a neck narrower than Mn.a across their inner corners: cover the
        joint with the bounding box of the net's metal around it, where that box is clear of
        other nets. Returns the number of patches."""
        import klayout.db as kdb
        from collections import defaultdict
        by = defaultdict(list)
        for lname, box, net in self.shapes:
            if lname.startswith("Metal"):
                by[(lname, net)].append(box)
        d = int(round(R.Mn_a / R.DBU))
        patches = []
        for (lname, net), boxes in sorted(by.items(), key=lambda kv: (kv[0][0], str(kv[0][1]))):
            reg = kdb.Region()
            for b in boxes:
                reg.insert(kdb.DBox(*b).to_itype(R.DBU))
            reg.merge()
            for ep in reg.width_check(d).each():
                win = kdb.Region(ep.bbox().enlarged(d, d))
                bb = (reg & win).bbox().to_dtype(R.DBU)
                box = (snap(bb.left), snap(bb.bottom), snap(bb.right), snap(bb.top))
                if self.box_free(int(lname[5:]), box, net):
                    patches.append((lname, box, net))
        self.shapes += patches
        return len(patches)

    def _min_area(self, layer, box, net):
        """Lengthen a wire shorter than Mn.d / Mn.a along its direction where it stays clear."""
        need = MIN_LEN
        h = HORIZONTAL[layer]
        L = (box[2] - box[0]) if h else (box[3] - box[1])
        if L >= need - EPS:
            return box
        d = R.snap_up(need - L)
        for a, b in ((R.snap_up(d / 2), R.snap_up(d / 2)), (d, 0.0), (0.0, d)):
            nb = (box[0] - a, box[1], box[2] + b, box[3]) if h else (box[0], box[1] - a, box[2], box[3] + b)
            if self.box_free(layer, nb, net):
                return nb
        return box

    def _metal(self, layer, box, net):
        self.shapes.append((METALS[layer], box, net))
        self.add_metal(layer, box, net)

    def _via(self, v, x, y, net, skip=()):
        h = VH if v > 1 else V1H
        box = (x - h, y - h, x + h, y + h)
        self.shapes.append((VIAS[v], box, net))
        self.add_via(v, box, net)
        # the pads on both metals (a via to Metal1 only pads Metal2)
        for layer in (v, v + 1):
            if layer in METALS and layer not in skip:
                if HORIZONTAL[layer]:
                    pb = (x - WIRE_END, y - HW, x + WIRE_END, y + HW)
                else:
                    pb = (x - HW, y - WIRE_END, x + HW, y + WIRE_END)
                self.shapes.append((METALS[layer], pb, net))
                self.add_metal(layer, pb, net)


VIA_COST = 1.5
H_WEIGHT = 1.6          # weighted A*: fewer expansions, paths a little longer than shortest
WINDOW = 8.0            # first search window beyond the sources/targets box (um)
MIN_LEN = R.snap_up(R.Mn_d / R.Mn_a)
ENCLOSE_LIMIT = 4000    # places flooded to prove a terminal is walled in
MAX_EXPAND = 150000     # states popped by one search before it gives up (rip-up follows)
BUCKET = 4.0
ESCAPE_NODES = 24       # places reachable from a terminal for it to count as escapable


STACK_PAD = R.snap_up(R.Mn_d / R.Mn_a) / 2


def stack_pad(t):
    """Vertical Metal2 pad of a Metal1-to-Metal3 stack (long enough for Mn.d)."""
    return (t.x - HW, t.y - STACK_PAD, t.x + HW, t.y + STACK_PAD)


def _pad(layer, x, y):
    """The Metal pad a via at (x, y) gets on a routing layer (along the layer direction)."""
    if HORIZONTAL[layer]:
        return (x - WIRE_END, y - HW, x + WIRE_END, y + HW)
    return (x - HW, y - WIRE_END, x + HW, y + WIRE_END)


def _gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return max(dx, dy)


def _touch(a, b):
    """True if boxes a and b overlap or abut (they merge into one polygon)."""
    return a[0] <= b[2] + EPS and b[0] <= a[2] + EPS and a[1] <= b[3] + EPS and b[1] <= a[3] + EPS
