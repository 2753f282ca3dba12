"""Shapes in 5 nm units and the kit's rules the router plans and checks by.

`relation` says how two shapes relate under the rules; `check` applies the same rules to a
drawn cell (shapes of different nets pair by pair; each layer merged, for width and spacing,
by KLayout's region checks). The check is the synthesiser's own guard, not a sign-off: Magic
drc(full) and the kit's KLayout deck judge the written cells.
"""
from dataclasses import dataclass

from zucas.rectarea import union_area
from zucas.tech import du, RULES, POLY_PAD_H_MAX

LI_W = du(RULES["li.1"]) // 2              # 17
M1_W = du(RULES["m1.1"]) // 2              # 14
POLY_W = du(RULES["poly.1a"]) // 2         # 15
SPACE = {"li1": du(RULES["li.3"]), "met1": du(RULES["m1.2"]), "poly": du(RULES["poly.2"]),
         "mcon": du(RULES["ct.2"]), "licon": du(RULES["licon.2"])}
CUTS = ("mcon", "licon")
CROSS = {("licon", "ndiff"): du(RULES["licon.14"]), ("licon", "pdiff"): du(RULES["licon.9"]),
         ("poly", "ndiff"): du(RULES["poly.4"]), ("poly", "pdiff"): du(RULES["poly.4"])}
EDGE = {k: (v + 1) // 2 for k, v in SPACE.items()}   # half spacing from the cell's sides
MIN_AREA = {"li1": 0.0561, "met1": 0.083}           # li.6, m1.6 (um^2)

MIN_WIDTH = {"li1": 2 * LI_W, "met1": 2 * M1_W, "poly": 2 * POLY_W}
PAD_H = du(POLY_PAD_H_MAX)     # 54: a poly contact pad's greatest height (the thesis's PH)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""
    kind: str = ""    # "gate" for a transistor's own poly, "rail", "" otherwise

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")


def _gap2(a, b):
    """Squared Euclidean gap between rectangles (tuples x0, y0, x1, y1) and whether they share
    an edge segment of positive length or overlap (a corner alone does not count)."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    joined = dx == 0 and dy == 0 and (ox > 0 or oy > 0)
    return dx * dx + dy * dy, joined


def relation(la, ra, lb, rb):
    """How two shapes relate under the kit's rules:
    None: no rule between them; "join": same layer, touching or overlapping (fine for one net);
    "near": same layer, facing each other closer than the spacing (a conflict; one net needs a
    bridge); "cut": cuts closer than their spacing, or a diagonal near miss (never fine unless
    identical cuts); "cross": a two-layer rule broken (never fine)."""
    if la == lb:
        sp = SPACE.get(la)
        if sp is None:
            return None
        if la in CUTS:
            if ra == rb:
                return "join"
            g2, _ = _gap2(ra, rb)
            return "cut" if g2 < sp * sp else None
        g2, joined = _gap2(ra, rb)
        if joined:
            return "join"
        if g2 >= sp * sp:
            return None
        facing = min(ra[2], rb[2]) > max(ra[0], rb[0]) or min(ra[3], rb[3]) > max(ra[1], rb[1])
        return "near" if facing else "cut"      # a diagonal near miss cannot be bridged
    need = CROSS.get((la, lb)) or CROSS.get((lb, la))
    if need is None:
        return None
    g2, _ = _gap2(ra, rb)
    return "cross" if g2 < need * need else None


def dedupe(shapes):
    seen, out = set(), []
    for s in shapes:
        k = (s.layer, s.x0, s.y0, s.x1, s.y1, s.net)
        if k not in seen:
            seen.add(k)
            out.append(s)
    return out


BRIDGE_ROUNDS = 4


def bridge(shapes):
    """Join same-net shapes of one layer that face each other closer than the spacing rule
    (bridges may face others in turn: at most BRIDGE_ROUNDS rounds)."""
    for _ in range(BRIDGE_ROUNDS):
        added = []
        by = {}
        for s in shapes:
            if s.layer in SPACE and s.layer not in CUTS and s.net:
                by.setdefault((s.layer, s.net), []).append(s)
        have = {(s.layer, s.x0, s.y0, s.x1, s.y1, s.net) for s in shapes}
        for (layer, net), ss in sorted(by.items()):
            sp = SPACE[layer]
            for i, a in enumerate(ss):
                for b in ss[i + 1:]:
                    ra, rb = (a.x0, a.y0, a.x1, a.y1), (b.x0, b.y0, b.x1, b.y1)
                    g2, joined = _gap2(ra, rb)
                    if joined or g2 >= sp * sp or _filled(layer, a, b, ss):
                        continue
                    r = _bridge_rect(layer, a, b)
                    if r[0] < r[2] and r[1] < r[3] and (layer,) + r + (net,) not in have:
                        have.add((layer,) + r + (net,))
                        added.append(Rect(layer, *r, net))
        if not added:
            break
        shapes = shapes + added
    return shapes


def _bridge_rect(layer, a, b):
    """The rectangle that joins two same-layer shapes across their gap."""
    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    if x0 < x1:        # facing along y
        return x0, min(y0, y1), x1, max(y0, y1)
    if y0 < y1:        # facing along x
        return min(x0, x1), y0, max(x0, x1), y1
    return 0, 0, 0, 0                                              # diagonal: none


def _filled(layer, a, b, shapes):
    """Whether one shape of their net covers the bridge between a and b."""
    x0, y0, x1, y1 = _bridge_rect(layer, a, b)
    if x0 >= x1 or y0 >= y1:
        return False
    return any(s.net == a.net and s.x0 <= x0 and s.y0 <= y0 and s.x1 >= x1 and s.y1 >= y1
               for s in shapes)


def check(shapes, width):
    """Every rule the router plans by, on the drawn shapes; returns a list of problems.
    Shapes of different nets are checked pair by pair (spacing, shorts); each layer's merged
    shapes are checked for width and spacing (which covers notches within one net) by
    KLayout's region checks; cuts and two-layer rules pair by pair."""
    import klayout.db as db
    probs = []
    by_layer = {}
    for s in shapes:
        by_layer.setdefault(s.layer, []).append(s)
    for layer, ss in by_layer.items():
        if layer not in SPACE:
            continue
        sp = SPACE[layer]
        for i, a in enumerate(ss):
            ra = (a.x0, a.y0, a.x1, a.y1)
            if a.kind != "rail" and (a.x0 < EDGE[layer] or a.x1 > width - EDGE[layer]):
                probs.append(f"{layer} {a.net} too close to the cell side at {ra}")
            for b in ss[i + 1:]:
                rb = (b.x0, b.y0, b.x1, b.y1)
                g2, joined = _gap2(ra, rb)
                if g2 >= sp * sp:
                    continue
                if layer in CUTS:
                    if ra != rb:
                        probs.append(f"{layer} spacing {a.net}/{b.net} at {ra} {rb}")
                elif a.net != b.net or not a.net:
                    probs.append(f"{layer} spacing {a.net}/{b.net} at {ra} {rb}")
        if layer in MIN_WIDTH:
            region = db.Region()
            for s in ss:
                region.insert(db.Box(s.x0, s.y0, s.x1, s.y1))
            region.merge()
            for kind, found in (("spacing", region.space_check(sp, False, db.Metrics.Euclidian)),
                                ("width", region.width_check(MIN_WIDTH[layer], False, db.Metrics.Euclidian))):
                for ep in found.each():
                    probs.append(f"{layer} {kind} (merged) at {ep.first} / {ep.second}")
    for (la, lb), need in CROSS.items():
        for a in by_layer.get(la, []):
            if a.kind in ("gate", "dcont"):
                continue
            for b in by_layer.get(lb, []):
                g2, _ = _gap2((a.x0, a.y0, a.x1, a.y1), (b.x0, b.y0, b.x1, b.y1))
                if g2 < need * need:
                    probs.append(f"{la}-{lb} spacing at {(a.x0, a.y0, a.x1, a.y1)}")
    for layer, amin in MIN_AREA.items():
        for area, net in islands(by_layer.get(layer, [])):
            if area < amin - 1e-9:
                probs.append(f"{layer} island of {net} has area {area:.4f} um2 < {amin}")
    for pad, ext in tall_pads(shapes):
        at = (pad.x0, pad.y0, pad.x1, pad.y1)
        if ext is None:
            probs.append(f"licon of {pad.net} at {at} is not covered by poly")
        else:
            probs.append(f"poly pad of {pad.net} at {at} is {ext[1] - ext[0]} units tall "
                         f"(poly from y {ext[0]} to {ext[1]}), more than {PAD_H}")
    return probs


def pad_extent(poly, cut):
    """(bottom, top) of the poly (rects x0, y0, x1, y1) that covers the whole x range of the
    licon `cut` and is contiguous with it: the contact's pad as the specification, section
    3.3, measures it (poly beside the pad that does not span the contact adds nothing)."""
    x0, y0, x1, y1 = cut
    col = [r for r in poly if r[2] > x0 and r[0] < x1]
    ys = sorted({v for r in col for v in (r[1], r[3])})

    def spans(a, b):
        cur = x0
        for r0, r1 in sorted((r[0], r[2]) for r in col if r[1] <= a and r[3] >= b):
            if r0 > cur:
                return False
            cur = max(cur, r1)
        return cur >= x1
    slabs = [(a, b) for a, b in zip(ys, ys[1:])]
    ok = [spans(a, b) for a, b in slabs]
    inside = [i for i, (a, b) in enumerate(slabs) if a < y1 and b > y0]
    if not inside or not all(ok[i] for i in inside):
        return None
    lo, hi = min(inside), max(inside)
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi + 1 < len(slabs) and ok[hi + 1]:
        hi += 1
    return slabs[lo][0], slabs[hi][1]


def tall_pads(shapes):
    """(licon Rect, (bottom, top)) of each poly contact pad taller than PAD_H, (licon Rect,
    None) of one not covered by poly (licons on poly: every licon that is not a diffusion
    contact's)."""
    poly = [(s.x0, s.y0, s.x1, s.y1) for s in shapes if s.layer == "poly"]
    out, seen = [], set()
    for s in shapes:
        if s.layer != "licon" or s.kind == "dcont":
            continue
        cut = (s.x0, s.y0, s.x1, s.y1)
        if cut in seen:
            continue
        seen.add(cut)
        ext = pad_extent(poly, cut)
        if ext is None or ext[1] - ext[0] > PAD_H:
            out.append((s, ext))
    return out


def islands(rects):
    """(area in um^2, net) of each connected group of touching rectangles."""
    n = len(rects)
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(n):
        a = rects[i]
        for k in range(i + 1, n):
            b = rects[k]
            if a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1:
                parent[find(i)] = find(k)
    groups = {}
    for i in range(n):
        groups.setdefault(find(i), []).append(rects[i])
    out = []
    for g in groups.values():
        out.append((_union_area(g) * 25e-6, g[0].net))
    return out


def _union_area(rects):
    return union_area([(r.x0, r.y0, r.x1, r.y1) for r in rects])
