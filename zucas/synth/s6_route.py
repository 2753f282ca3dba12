"""Stage 6: route inside the cell on poly, li1 and met1 by negotiated congestion (PathFinder).

The routing graph is the cell's grid: columns x = 0.23 c (the placement's contact and gate
columns) and the template's horizontal tracks y = 0.20 + 0.40 j, j = 1..10, on three layers
(li1, met1, poly), with mcon vias (li1-met1), horizontal poly contact pads (poly-li1; the pad
0.33 x 0.27 um, its li1 along x or along y), contact stubs (a diffusion contact's li1 strip
run on to a track) and gate risers (a gate's poly run on to a track). Each vertex has a
footprint of kit-rule shapes; two vertices conflict when their footprints would break a
spacing rule if they carried different nets. A vertex is barred for a net when its footprint
breaks a rule against the placement's fixed shapes (diffusion, gates, contact strips, rails)
or the cell edge (half the spacing rule, so that cells abut).

Every net is routed as a tree (cheapest path from the tree to the next terminal), ports also
reach a pin: li1 covering two crossings of the block's routing tracks (x = 0.23 + 0.46 k,
y = 0.20 + 0.40 j) with the met1 above both crossings kept free. PathFinder: nets that share
conflicting vertices are ripped up and routed again with a growing present-congestion factor
and a history cost, for at most MAX_ITERATIONS rounds (a count, never a time). A round without
congestion is also measured for tall pads (the specification, section 3.3: a pad at most 0.27 um
tall, measured as the poly covering the contact's whole x range): a same-net poly wire run
through the next track under or over a pad, or a second pad there, lies closer than poly.2 and
is bridged to it, which makes the pad tall. That pad's place (both kinds at its column and
track) is then barred for that net, and the net is routed again in the next round. Orders and
ties are fixed, so the result is deterministic. The drawn result is checked again, shape by shape,
against the same rules, and a route that fails that check is refused.
"""
from dataclasses import dataclass
import heapq
import math

from zucas.tech import TEMPLATE as T, du, RULES
from .geometry import (EDGE, LI_W, M1_W, POLY_W, Rect, bridge, check, dedupe, relation,
                       tall_pads)

H = du(T.height)
COL = du(0.23)
TRACKS = [du(T.track_y_offset) + k * du(T.track_y_pitch) for k in range(12)]
J_MIN, J_MAX = 1, 10                       # tracks inside the row (0 and 11 lie under the rails)
PIN_X0, PIN_XP = du(T.track_x_offset), du(T.track_x_pitch)
MAX_ITERATIONS = 40
STUB_REACH = 2 * du(T.track_y_pitch)         # stubs and risers reach two tracks past their shapes
PRES_FAC0, PRES_MULT, HIST_INC = 0.5, 1.6, 1.0

# half sizes (5 nm units)
CUT = du(RULES["licon.1"]) // 2            # 17: licon and mcon
LI_ENC = du(RULES["li.5"])                 # 16
PAD_X = CUT + du(RULES["licon.8a"])        # 33: pad poly (and li1 along x) half width
PAD_Y = CUT + du(RULES["licon.8"])         # 27: pad poly half height (0.27 um pad)
M1_VX = CUT + du(RULES["m1.5"])            # 29: met1 over an mcon, along x
M1_VY = CUT + du(RULES["m1.4"])            # 23: met1 over an mcon, along y
ENDCAP = du(RULES["poly.8"])               # 26
RAIL_LI = du(T.rail_li_w) // 2
RAIL_M1 = du(T.rail_m1_w) // 2

# cost of a step along a wire (per layer, h / v) and of each vertex kind
WIRE_COST = {("L", "h"): 2.0, ("L", "v"): 3.0, ("M", "h"): 4.0, ("M", "v"): 5.0,
             ("P", "h"): 3.0, ("P", "v"): 4.0}
VERTEX_COST = {"L": 1.0, "M": 1.5, "P": 1.0, "V": 6.0, "Ch": 6.0, "Cv": 6.0, "T": 0.0}
KEEPOUT_COST = 0.5

BLOCK = object()
BUCKET = 48                                # spatial index cell (5 nm units) >= largest rule


class RouteError(RuntimeError):
    pass


@dataclass
class Routed:
    width: int
    drawn: list       # Rects to write (layers li1, mcon, met1, poly, licon as polycont)
    pins: dict        # net -> Rect (li1) carrying the port label
    iterations: int


GRID_KINDS = ("L", "M", "P", "V", "Ch", "Cv")


def grid_feet(c, j):
    """Footprints of the grid vertices at column c, track j."""
    x, y = c * COL, TRACKS[j]

    def sq(h):
        return (x - h, y - h, x + h, y + h)
    return {
        "L": [("li1",) + sq(LI_W)],
        "M": [("met1",) + sq(M1_W)],
        "P": [("poly",) + sq(POLY_W)],
        "V": [("mcon",) + sq(CUT), ("li1",) + sq(CUT),
              ("met1", x - M1_VX, y - M1_VY, x + M1_VX, y + M1_VY)],
        "Ch": [("poly", x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y), ("licon",) + sq(CUT),
               ("li1", x - PAD_X, y - LI_W, x + PAD_X, y + LI_W)],
        "Cv": [("poly", x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y), ("licon",) + sq(CUT),
               ("li1", x - LI_W, y - PAD_X, x + LI_W, y + PAD_X)],
    }


def pair_relation(fa, fb):
    """The worst relation between two footprints: "cut" (never shared, even by one net),
    "conf" (not shared by two nets) or None."""
    worst = None
    for (la, *ra) in fa:
        for (lb, *rb) in fb:
            r = relation(la, tuple(ra), lb, tuple(rb))
            if r in ("cut", "cross"):
                return "cut"
            if r:
                worst = "conf"
    return worst


_OFFSETS = None


def grid_offsets():
    """Translation-invariant conflicts of grid vertices: kind -> [(kind2, dc, dj, relation)]."""
    global _OFFSETS
    if _OFFSETS is None:
        c0, j0 = 10, 5
        base = grid_feet(c0, j0)
        out = {k: [] for k in GRID_KINDS}
        for dc in range(-3, 4):
            for dj in range(-2, 3):
                other = grid_feet(c0 + dc, j0 + dj)
                for k1 in GRID_KINDS:
                    for k2 in GRID_KINDS:
                        r = pair_relation(base[k1], other[k2])
                        if r:
                            out[k1].append((k2, dc, dj, r))
        _OFFSETS = out
    return _OFFSETS


class Grid:
    """The routing graph of one placement."""

    def __init__(self, pl):
        self.pl = pl
        self.width = pl.width
        self.ncols = self.width // COL
        self.kind, self.pos, self.foot, self.base = [], [], [], []
        self.adj = []
        self.index = {}
        self._pins = {}
        self.fixed = self._fixed_shapes()
        self._build_grid()
        self._build_terminals()
        self._conflicts()
        self._bar()

    # -- fixed shapes of the placement ---------------------------------------------------
    def _fixed_shapes(self):
        pl, w = self.pl, self.width
        out = []
        for net, yc in (("VGND", 0), ("VPWR", H)):
            out.append(Rect("li1", 0, yc - RAIL_LI, w, yc + RAIL_LI, net, "rail"))
            out.append(Rect("met1", 0, yc - RAIL_M1, w, yc + RAIL_M1, net, "rail"))
            x = PIN_X0
            while x + CUT <= w:
                out.append(Rect("mcon", x - CUT, yc - CUT, x + CUT, yc + CUT, net, "rail"))
                x += PIN_XP
        for (row, x0, y0, x1, y1) in pl.diffs:
            out.append(Rect("ndiff" if row == "n" else "pdiff", x0, y0, x1, y1, "", "diff"))
        for g in pl.gates:
            out.append(Rect("poly", g.x - POLY_W, g.y0 - ENDCAP, g.x + POLY_W, g.y1 + ENDCAP, g.net, "gate"))
        for c in pl.contacts:
            out.append(self.strip(c))
            for (y0, y1) in c.cuts:
                out.append(Rect("licon", c.x - CUT, y0, c.x + CUT, y1, c.net, "dcont"))
        return out

    @staticmethod
    def strip(c):
        lo, hi = c.cuts[0][0] - LI_ENC, c.cuts[-1][1] + LI_ENC
        if c.net == "VGND":
            if c.row != "n":
                raise RouteError(f"VGND contact in the {c.row} row is not supported")
            lo = 0
        if c.net == "VPWR":
            if c.row != "p":
                raise RouteError(f"VPWR contact in the {c.row} row is not supported")
            hi = H
        return Rect("li1", c.x - LI_W, lo, c.x + LI_W, hi, c.net, "strip")

    # -- vertices ------------------------------------------------------------------------
    def _add(self, kind, key, foot, base):
        v = len(self.kind)
        self.kind.append(kind)
        self.pos.append(key)
        self.foot.append(foot)
        self.base.append(base)
        self.adj.append([])
        self.index[(kind,) + key] = v
        return v

    def _link(self, a, b, cost=0.0):
        self.adj[a].append((b, cost))
        self.adj[b].append((a, cost))

    def _inside(self, foot):
        for (layer, x0, y0, x1, y1) in foot:
            m = EDGE.get(layer, 0)
            if x0 < m or x1 > self.width - m:
                return False
        return True

    def _build_grid(self):
        for c in range(1, self.ncols):
            for j in range(J_MIN, J_MAX + 1):
                for k, f in grid_feet(c, j).items():
                    if self._inside(f):
                        self._add(k, (c, j), f, VERTEX_COST[k])
        ix = self.index
        for c in range(1, self.ncols):
            for j in range(J_MIN, J_MAX + 1):
                for layer in ("L", "M", "P"):
                    v = ix.get((layer, c, j))
                    if v is None:
                        continue
                    h = ix.get((layer, c + 1, j))
                    if h is not None:
                        self._link(v, h, WIRE_COST[(layer, "h")])
                    u = ix.get((layer, c, j + 1))
                    if u is not None:
                        self._link(v, u, WIRE_COST[(layer, "v")])
                via = ix.get(("V", c, j))
                if via is not None and ("L", c, j) in ix and ("M", c, j) in ix:
                    self._link(via, ix[("L", c, j)])
                    self._link(via, ix[("M", c, j)])
                for pad in ("Ch", "Cv"):
                    p = ix.get((pad, c, j))
                    if p is not None and ("L", c, j) in ix and ("P", c, j) in ix:
                        self._link(p, ix[("L", c, j)])
                        self._link(p, ix[("P", c, j)])

    def _build_terminals(self):
        """A terminal vertex per contact and gate, with stubs/risers to every track."""
        self.terms = {}          # net -> [terminal vertex]
        ix = self.index
        for k, c in enumerate(self.pl.contacts):
            if c.net in ("VGND", "VPWR"):
                continue
            t = self._add("T", ("c", k), [], 0.0)
            self.terms.setdefault(c.net, []).append(t)
            s = self.strip(c)
            for j in range(J_MIN, J_MAX + 1):
                y = TRACKS[j]
                if y + LI_W < s.y0 - STUB_REACH or y - LI_W > s.y1 + STUB_REACH:
                    continue            # further tracks are reached along li1 from nearer ones
                lo, hi = min(s.y0, y - LI_W), max(s.y1, y + LI_W)
                ext = (hi - lo) - (s.y1 - s.y0)
                v = self._add("S", (k, j), [("li1", s.x0, lo, s.x1, hi)], 1.0 + ext / 20.0)
                self._link(t, v)
                node = ix.get(("L", c.col, j))
                if node is not None:
                    self._link(v, node)
        for k, g in enumerate(self.pl.gates):
            t = self._add("T", ("g", k), [], 0.0)
            self.terms.setdefault(g.net, []).append(t)
            for j in range(J_MIN, J_MAX + 1):
                y = TRACKS[j]
                if g.row == "n":
                    e = g.y1 + ENDCAP
                    if y - POLY_W < e or y - POLY_W > e + STUB_REACH:
                        continue
                    r = (g.x - POLY_W, e, g.x + POLY_W, y + POLY_W)
                else:
                    e = g.y0 - ENDCAP
                    if y + POLY_W > e or y + POLY_W < e - STUB_REACH:
                        continue
                    r = (g.x - POLY_W, y - POLY_W, g.x + POLY_W, e)
                v = self._add("G", (k, j), [("poly",) + r], 1.0 + (r[3] - r[1]) / 20.0)
                self._link(t, v)
                node = ix.get(("P", g.col, j))
                if node is not None:
                    self._link(v, node)

    # -- conflicts -----------------------------------------------------------------------
    @staticmethod
    def _cells(x0, y0, x1, y1, halo=BUCKET):
        return [(i, k) for i in range((x0 - halo) // BUCKET, (x1 + halo) // BUCKET + 1)
                for k in range((y0 - halo) // BUCKET, (y1 + halo) // BUCKET + 1)]

    def _buckets(self, feet_of, ids):
        """Square buckets (BUCKET wide) of the ids whose shapes reach into them."""
        b = {}
        for v in ids:
            for (layer, x0, y0, x1, y1) in feet_of(v):
                for cell in self._cells(x0, y0, x1, y1, 0):
                    b.setdefault(cell, set()).add(v)
        return b

    def _near(self, buckets, foot):
        near = set()
        for (layer, x0, y0, x1, y1) in foot:
            for cell in self._cells(x0, y0, x1, y1):
                near |= buckets.get(cell, set())
        return near

    def _conflicts(self):
        n = len(self.kind)
        self.conf = [set() for _ in range(n)]      # different nets may not share these
        self.cut = [set() for _ in range(n)]       # even one net may not use both
        offsets = grid_offsets()

        def mark(v, w, r):
            self.conf[v].add(w)
            self.conf[w].add(v)
            if r == "cut":
                self.cut[v].add(w)
                self.cut[w].add(v)
        for v in range(n):
            k = self.kind[v]
            if k in offsets:
                c, j = self.pos[v]
                for (k2, dc, dj, r) in offsets[k]:
                    w = self.index.get((k2, c + dc, j + dj))
                    if w is not None and w != v:
                        mark(v, w, r)
        # stubs and risers against everything near them
        ids = [v for v in range(n) if self.foot[v]]
        buckets = self._buckets(lambda v: self.foot[v], ids)
        for v in ids:
            if self.kind[v] not in ("S", "G"):
                continue
            for w in self._near(buckets, self.foot[v]):
                if w == v or (self.kind[w] in ("S", "G") and w < v):
                    continue
                r = pair_relation(self.foot[v], self.foot[w])
                if r:
                    mark(v, w, r)
        self.conf = [sorted(s | {v}) for v, s in enumerate(self.conf)]
        self.cut = [sorted(s) for s in self.cut]

    def _bar(self):
        """allowed[v]: None (any net), a net name (only that net), or BLOCK."""
        n = len(self.kind)
        self.allowed = [None] * n
        fixed = list(self.fixed)
        buckets = self._buckets(lambda i: [(fixed[i].layer, fixed[i].x0, fixed[i].y0, fixed[i].x1, fixed[i].y1)],
                               range(len(fixed)))
        for v in range(n):
            if not self.foot[v]:
                continue
            near = self._near(buckets, self.foot[v])
            state = None
            for i in sorted(near):
                f = fixed[i]
                for (la, *ra) in self.foot[v]:
                    r = relation(la, tuple(ra), f.layer, (f.x0, f.y0, f.x1, f.y1))
                    if r is None:
                        continue
                    if r in ("join", "near") and f.net:
                        # a near shape of the same net is joined by a bridge when drawn
                        if state is None or state == f.net:
                            state = f.net
                        else:
                            state = BLOCK
                    else:
                        state = BLOCK
                    if state is BLOCK:
                        break
                if state is BLOCK:
                    break
            self.allowed[v] = state

    def ok_for(self, v, net):
        a = self.allowed[v]
        return a is None or (a is not BLOCK and a == net)

    # -- pins ----------------------------------------------------------------------------
    def pin_candidates(self, net):
        """(li1 members, keep-out vias, drawn li1 rect) covering two track crossings."""
        if net not in self._pins:
            self._pins[net] = self._pin_candidates(net)
        return self._pins[net]

    def _pin_candidates(self, net):
        ix = self.index
        out = []
        for c in range(1, self.ncols):
            x = c * COL
            if (x - PIN_X0) % PIN_XP:
                continue
            for j in range(J_MIN, J_MAX + 1):
                y = TRACKS[j]
                shapes = []
                if j + 1 <= J_MAX:
                    shapes.append(([("L", c, j), ("L", c, j + 1)], [("V", c, j), ("V", c, j + 1)],
                                   (x - LI_W, y - LI_W, x + LI_W, TRACKS[j + 1] + LI_W)))
                c2 = c + PIN_XP // COL
                if c2 < self.ncols:
                    shapes.append(([("L", cc, j) for cc in range(c, c2 + 1)], [("V", c, j), ("V", c2, j)],
                                   (x - LI_W, y - LI_W, c2 * COL + LI_W, y + LI_W)))
                for members, keeps, rect in shapes:
                    if all(m in ix for m in members + keeps):
                        mv = [ix[m] for m in members]
                        kv = [ix[k] for k in keeps]
                        if all(self.ok_for(v, net) for v in mv + kv):
                            out.append((mv, kv, rect))
        return out


class Router:
    def __init__(self, grid, nets, ports):
        self.g = grid
        self.nets = nets                  # ordered
        self.ports = set(ports)
        n = len(grid.kind)
        self.hist = [0.0] * n
        self.press = [dict() for _ in range(n)]
        self.used = {}                    # net -> set of vertices (drawn)
        self.keep = {}                    # net -> set of keep-out vertices (not drawn)
        self.wires = {}                   # net -> set of (u, w) wire steps
        self.pin = {}                     # net -> li1 rect of its pin
        self.pfac = PRES_FAC0
        self.pad_bar = {}                 # net -> pad vertices barred for it (tall pads)

    def _occupy(self, net, v, sign):
        for w in self.g.conf[v]:
            d = self.press[w]
            d[net] = d.get(net, 0) + sign
            if d[net] == 0:
                del d[net]

    def ripup(self, net):
        for v in self.used.get(net, set()) | self.keep.get(net, set()):
            self._occupy(net, v, -1)
        self.used[net], self.keep[net], self.wires[net] = set(), set(), set()
        self.pin.pop(net, None)

    def cost(self, net, v):
        d = self.press[v]
        others = len(d) - (net in d)
        return (self.g.base[v] + self.hist[v]) * (1.0 + self.pfac * others)

    def _dijkstra(self, net, sources, targets, barred):
        g = self.g
        dist = {s: 0.0 for s in sources}
        prev = {}
        heap = [(0.0, s) for s in sorted(sources)]
        heapq.heapify(heap)
        done = set()
        while heap:
            d, v = heapq.heappop(heap)
            if v in done:
                continue
            done.add(v)
            if targets is not None and v in targets:
                path = [v]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1], dist
            for w, ec in g.adj[v]:
                if w in done or w in barred or not g.ok_for(w, net):
                    continue
                nd = d + ec + self.cost(net, w)
                if nd < dist.get(w, math.inf):
                    dist[w] = nd
                    prev[w] = v
                    heapq.heappush(heap, (nd, w))
        return None, dist

    def _barred(self, net):
        """Vertices this net may not use because a cut of its own is too close, and the pad
        places barred for it because a pad there came out tall."""
        out = set(self.pad_bar.get(net, ()))
        for v in self.used[net]:
            out.update(w for w in self.g.cut[v] if w != v)
        return out

    def _add_path(self, net, path):
        for a, b in zip(path, path[1:]):
            self.wires[net].add((min(a, b), max(a, b)))
        for v in path:
            if v not in self.used[net]:
                self.used[net].add(v)
                self._occupy(net, v, +1)

    def route_net(self, net):
        self.ripup(net)
        terms = self.g.terms.get(net, [])
        if not terms:
            raise RouteError(f"net {net} has no terminal")
        tree = {terms[0]}
        self._add_path(net, [terms[0]])
        left = list(terms[1:])
        while left:
            path, _ = self._dijkstra(net, tree, set(left), self._barred(net))
            if path is None:
                raise RouteError(f"net {net}: a terminal cannot be reached")
            self._add_path(net, path)
            tree |= set(path)
            left.remove(path[-1])
        if net in self.ports:
            self._route_pin(net, tree)

    def _route_pin(self, net, tree):
        """The cheapest pin place: path from the tree to one of its li1 members, plus the
        members' and keep-outs' own costs. Dijkstra stops once the next distance exceeds the
        best total found (the extra costs are never negative)."""
        g, barred = self.g, self._barred(net)
        by_member = {}
        for mv, kv, rect in g.pin_candidates(net):
            if any(v in barred for v in mv):
                continue
            own = {v: (0.0 if v in self.used[net] else self.cost(net, v)) for v in mv}
            base = KEEPOUT_COST * sum(self.cost(net, k) for k in kv) + sum(own.values())
            for m in mv:
                by_member.setdefault(m, []).append((base - own[m], mv, kv, rect))
        dist = {s: 0.0 for s in tree}
        prev = {}
        heap = [(0.0, s) for s in sorted(tree)]
        heapq.heapify(heap)
        done, best = set(), None
        while heap:
            d, v = heapq.heappop(heap)
            if v in done:
                continue
            if best is not None and d >= best[0]:
                break
            done.add(v)
            for extra, mv, kv, rect in by_member.get(v, ()):
                if best is None or d + extra < best[0]:
                    best = (d + extra, v, mv, kv, rect)
            for w, ec in g.adj[v]:
                if w in done or w in barred or not g.ok_for(w, net):
                    continue
                nd = d + ec + self.cost(net, w)
                if nd < dist.get(w, math.inf):
                    dist[w] = nd
                    prev[w] = v
                    heapq.heappush(heap, (nd, w))
        if best is None:
            raise RouteError(f"port {net}: no pin place can be reached")
        _, m, mv, kv, rect = best
        path = [m]
        while path[-1] in prev:
            path.append(prev[path[-1]])
        self._add_path(net, path[::-1])
        for a, b in zip(mv, mv[1:]):
            self._add_path(net, [a, b])
        for k in kv:
            if k not in self.keep[net]:
                self.keep[net].add(k)
                self._occupy(net, k, +1)
        self.pin[net] = rect

    def overused(self):
        bad, nets = set(), set()
        for net in self.nets:
            for v in self.used[net] | self.keep[net]:
                others = [m for m in self.press[v] if m != net]
                if others:
                    bad.add(v)
                    nets.add(net)
                    nets.update(others)
        return bad, nets

    def tall(self):
        """{net: pad vertices it uses whose drawn pad is taller than the rule}."""
        out = {}
        for pad, _ in tall_pads(draw(self.g, self)):
            c, y = (pad.x0 + pad.x1) // 2 // COL, (pad.y0 + pad.y1) // 2
            j = TRACKS.index(y)
            vs = [self.g.index[(k, c, j)] for k in ("Ch", "Cv") if (k, c, j) in self.g.index]
            out.setdefault(pad.net, set()).update(vs)
        return out

    def run(self):
        for net in self.nets:
            self.route_net(net)
        for it in range(1, MAX_ITERATIONS + 1):
            bad, nets = self.overused()
            if not bad:
                tall = self.tall()
                if not tall:
                    return it
                for net, vs in tall.items():
                    self.pad_bar.setdefault(net, set()).update(vs)
                nets = set(tall)
            else:
                for v in bad:
                    self.hist[v] += HIST_INC
                self.pfac *= PRES_MULT
            for net in self.nets:
                if net in nets:
                    self.route_net(net)
        bad, nets = self.overused()
        if not bad and not self.tall():
            return MAX_ITERATIONS
        if not bad:
            raise RouteError(f"tall poly pads left after {MAX_ITERATIONS} rounds on nets "
                             f"{sorted(self.tall())}")
        raise RouteError(f"congestion left after {MAX_ITERATIONS} rounds on nets {sorted(nets)}")


# -- drawing and the final check --------------------------------------------------------------
WIRE_LAYER = {"L": ("li1", LI_W), "M": ("met1", M1_W), "P": ("poly", POLY_W)}


def draw(grid, router):
    shapes = list(grid.fixed)
    for net in router.nets:
        for v in sorted(router.used[net]):
            for (layer, x0, y0, x1, y1) in grid.foot[v]:
                shapes.append(Rect(layer, x0, y0, x1, y1, net))
        for a, b in sorted(router.wires[net]):
            ka, kb = grid.kind[a], grid.kind[b]
            if ka == kb and ka in WIRE_LAYER:
                layer, h = WIRE_LAYER[ka]
                (ca, ja), (cb, jb) = grid.pos[a], grid.pos[b]
                xa, xb = sorted((ca * COL, cb * COL))
                ya, yb = sorted((TRACKS[ja], TRACKS[jb]))
                shapes.append(Rect(layer, xa - h, ya - h, xb + h, yb + h, net))
        if net in router.pin:
            x0, y0, x1, y1 = router.pin[net]
            shapes.append(Rect("li1", x0, y0, x1, y1, net))
    return bridge(dedupe(shapes))


def route(pl, ports):
    """Route placement `pl`; `ports` are the cell's ports in order. Raises RouteError."""
    grid = Grid(pl)
    signal_ports = [p for p in ports if p not in ("VPWR", "VGND", "VPB", "VNB")]
    missing = [p for p in signal_ports if p not in grid.terms]
    if missing:
        raise RouteError(f"ports with no device terminal: {missing}")
    nets = [n for n in grid.terms if len(grid.terms[n]) > 1 or n in signal_ports]
    nets.sort(key=lambda n: (-len(grid.terms[n]), n))
    router = Router(grid, nets, signal_ports)
    iterations = router.run()
    shapes = draw(grid, router)
    probs = check(shapes, pl.width)
    if probs:
        raise RouteError(f"drawn route breaks {len(probs)} rules, first: {probs[:3]}")
    pins = {n: Rect("li1", *router.pin[n], n) for n in signal_ports}
    return Routed(pl.width, shapes, pins, iterations)
