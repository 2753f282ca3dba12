"""Stage 6: route inside the cell on poly, li1 and met1.

Style: every contact column gets a vertical li1 strip over its licons; VGND strips of the n row
run down to the VGND rail, VPWR strips of the p row up to the VPWR rail. Every other net gets
one horizontal met1 track (the template's 0.40 um tracks); each of its contact strips runs on
li1 to that track and drops an mcon; each of its gates runs on poly to a pad (polycont, li1,
mcon) on that track, the pad either on the gate's own column or one column step aside.
A port's met1 covers at least two vertical tracks so that the router has two access points.
Tracks and pad places are searched (backtracking) against the spacing rules of
geometry.conflicts; the first assignment without a conflict is kept.
"""
from dataclasses import dataclass

from zucas import tech
from zucas.tech import TEMPLATE as T, du, RULES
from .geometry import Rect, conflicts, self_conflicts

H = du(T.height)
P_HALF = du(RULES["poly.1a"]) // 2          # 15: half gate length
ENDCAP = du(RULES["poly.8"])                # 26
C_HALF = du(RULES["licon.1"]) // 2          # 17
LI_ENC = du(RULES["li.5"])                  # 16
PC_NDIFF = du(RULES["licon.14"])            # 38: poly contact to n diffusion
PC_PDIFF = du(RULES["licon.9"])             # 47: poly contact to p diffusion
PAD_PX = C_HALF + du(RULES["licon.8a"])     # 33: poly pad half width (x)
PAD_PY = C_HALF + du(RULES["licon.8"])      # 27: poly pad half height (y)
M1_X = C_HALF + du(RULES["m1.5"])           # 29: met1 beyond an end mcon (x)
M1_DN = C_HALF + du(RULES["m1.4"])          # 23: met1 below the mcon centre
M1_UP = C_HALF + du(RULES["m1.5"])          # 29: met1 above the mcon centre
TRACKS_Y = [du(y) for y in T.tracks_y()]
TRACKS_X_OFF, TRACKS_X_PITCH = du(T.track_x_offset), du(T.track_x_pitch)
RAIL_LI = du(T.rail_li_w) // 2
RAIL_M1 = du(T.rail_m1_w) // 2
EDGE_HALF = {"li1": du(RULES["li.3"]) // 2 + 1, "met1": du(RULES["m1.2"]) // 2,
             "poly": du(0.105)}


class RouteError(RuntimeError):
    pass


@dataclass
class Routed:
    width: int
    drawn: list       # Rects to write (layers li1, mcon, met1, poly, polycont)
    pins: dict        # net -> Rect (met1) carrying the port label
    tracks: dict      # net -> track y (du)


def _rails(width):
    out = []
    for net, yc in (("VGND", 0), ("VPWR", H)):
        out.append(Rect("li1", 0, yc - RAIL_LI, width, yc + RAIL_LI, net))
        out.append(Rect("met1", 0, yc - RAIL_M1, width, yc + RAIL_M1, net))
        x = TRACKS_X_OFF
        while x + C_HALF <= width:
            out.append(Rect("mcon", x - C_HALF, yc - C_HALF, x + C_HALF, yc + C_HALF, net))
            x += TRACKS_X_PITCH
    return out


def _contact_strip(c):
    lo = c.cuts[0][0] - LI_ENC
    hi = c.cuts[-1][1] + LI_ENC
    if c.net == "VGND":
        if c.row != "n":
            raise RouteError(f"VGND contact in the {c.row} row is not supported")
        lo = 0
    if c.net == "VPWR":
        if c.row != "p":
            raise RouteError(f"VPWR contact in the {c.row} row is not supported")
        hi = H
    return Rect("li1", c.x - C_HALF, lo, c.x + C_HALF, hi, c.net)


def _gate_fixed(g):
    """Poly over the diffusion and its end caps (both sides)."""
    return Rect("poly", g.x - P_HALF, g.y0 - ENDCAP, g.x + P_HALF, g.y1 + ENDCAP, g.net)


def _terminals(pl, nets_needing):
    terms = {}
    gates = list(pl.gates)
    # a static gate: the same net on an n gate and a p gate in the same column -> one poly
    shared = []
    for gn in [g for g in gates if g.row == "n"]:
        for gp in [g for g in gates if g.row == "p"]:
            if gn.x == gp.x and gn.net == gp.net:
                shared.append((gn, gp))
    used = {id(g) for pair in shared for g in pair}
    for gn, gp in shared:
        terms.setdefault(gn.net, []).append(("g2", gn, gp))
    for g in gates:
        if id(g) not in used:
            terms.setdefault(g.net, []).append(("g", g))
    for c in pl.contacts:
        if c.net in ("VGND", "VPWR"):
            continue
        terms.setdefault(c.net, []).append(("c", c))
    return {n: t for n, t in terms.items() if n in nets_needing}


def _pin_span(xs, width):
    """met1 x range over the mcons, widened to cover two vertical tracks."""
    lo, hi = min(xs), max(xs)
    tracks = []
    k = 0
    while TRACKS_X_OFF + k * TRACKS_X_PITCH < width:
        tracks.append(TRACKS_X_OFF + k * TRACKS_X_PITCH)
        k += 1
    best = None
    for a, b in zip(tracks, tracks[1:]):
        l2, h2 = min(lo, a), max(hi, b)
        cost = (h2 - l2, abs((a + b) // 2 - (lo + hi) // 2))
        if best is None or cost < best[0]:
            best = (cost, l2, h2)
    return best[1], best[2]


def _net_shapes(net, terms, t, offsets, is_port, width, steps):
    """Shapes (drawn, check-only) for one net on track t with the given pad offsets."""
    drawn, check = [], []
    mx = []
    gi = 0
    for term in terms:
        kind = term[0]
        if kind == "c":
            c = term[1]
            base = _contact_strip(c)
            r = Rect("li1", base.x0, min(base.y0, t - C_HALF), base.x1, max(base.y1, t + C_HALF), net)
            drawn.append(r)
            mx.append(c.x)
            continue
        m, orient = offsets[gi]
        gi += 1
        if kind == "g2":
            gn, gp = term[1], term[2]
            x = gn.x
            lo, hi = gn.y1 + ENDCAP, gp.y0 - ENDCAP
            if not (gn.y1 + PC_NDIFF + C_HALF <= t <= gp.y0 - PC_PDIFF - C_HALF):
                return None
            vert = Rect("poly", x - P_HALF, lo, x + P_HALF, hi, net)
        else:
            g = term[1]
            x = g.x
            if g.row == "n":
                if t - C_HALF < g.y1 + PC_NDIFF:
                    return None
                lo, hi = g.y1 + ENDCAP, t + P_HALF
            else:
                if t + C_HALF > g.y0 - PC_PDIFF:
                    return None
                lo, hi = t - P_HALF, g.y0 - ENDCAP
            vert = Rect("poly", x - P_HALF, min(lo, hi - 1), x + P_HALF, max(hi, lo + 1), net)
        o = m * steps[term[1].row]
        px = x + o
        # a pad's poly and li1 take the larger enclosure (licon.8a, li.5) along x ("h") or y ("v")
        ex, ey = (PAD_PX, PAD_PY) if orient == "h" else (PAD_PY, PAD_PX)
        lx, ly = (PAD_PX, C_HALF) if orient == "h" else (C_HALF, PAD_PX)
        polys = [vert, Rect("poly", px - ex, t - ey, px + ex, t + ey, net)]
        if o:
            # the jog is as tall as the pad, so that pad, jog and gate leave no poly notch
            polys.append(Rect("poly", min(x - P_HALF, px - ex), t - ey, max(x + P_HALF, px + ex), t + ey, net))
        drawn += polys
        check += [Rect("polyext", p.x0, p.y0, p.x1, p.y1, net) for p in polys]
        drawn.append(Rect("polycont", px - C_HALF, t - C_HALF, px + C_HALF, t + C_HALF, net))
        drawn.append(Rect("li1", px - lx, t - ly, px + lx, t + ly, net))
        mx.append(px)
    need_m1 = is_port or len(terms) > 1
    pin = None
    if need_m1:
        for x in mx:
            drawn.append(Rect("mcon", x - C_HALF, t - C_HALF, x + C_HALF, t + C_HALF, net))
        lo, hi = (min(mx), max(mx))
        if is_port:
            lo, hi = _pin_span(mx, width)
        pin = Rect("met1", lo - M1_X, t - M1_DN, hi + M1_X, t + M1_UP, net)
        drawn.append(pin)
    for r in drawn:
        if r.layer in EDGE_HALF and (r.x0 < EDGE_HALF[r.layer] or r.x1 > width - EDGE_HALF[r.layer]):
            return None
    return drawn, check, pin


def _offset_choices(n_gates):
    """Pad place and orientation of each gate: own column first, then one step aside."""
    import itertools
    opts = [(m, r) for m in (0, -1, 1) for r in ("h", "v")]
    return list(itertools.product(opts, repeat=n_gates))


def route(pl, ports, max_tries=200000):
    width = pl.width
    signal_ports = [p for p in ports if p not in ("VPWR", "VGND", "VPB", "VNB")]
    # nets that need a track: ports, and nets with more than one terminal
    counts = {}
    for c in pl.contacts:
        counts[c.net] = counts.get(c.net, 0) + 1
    for g in pl.gates:
        counts[g.net] = counts.get(g.net, 0) + 1
    needing = {n for n, k in counts.items() if k > 1 and n not in ("VGND", "VPWR")}
    needing |= set(signal_ports)
    terms = _terminals(pl, needing)
    missing = [p for p in signal_ports if p not in terms]
    if missing:
        raise RouteError(f"ports with no device terminal: {missing}")
    # nets whose terminals are all adjacent contacts of one column need nothing more
    fixed_draw = _rails(width)
    fixed_check = []
    for (row, x0, y0, x1, y1) in pl.diffs:
        fixed_check.append(Rect("ndiff" if row == "n" else "pdiff", x0, y0, x1, y1, ""))
    for g in pl.gates:
        fixed_draw.append(_gate_fixed(g))
    for c in pl.contacts:
        fixed_draw.append(_contact_strip(c))
    bad = self_conflicts(fixed_draw)
    if bad:
        raise RouteError(f"placement conflicts before routing: {bad[:3]}")
    order = sorted(terms, key=lambda n: (-len(terms[n]), n))
    tries = [0]
    result = {}

    def search(i, placed):
        if i == len(order):
            return True
        net = order[i]
        tl = terms[net]
        ys = [(_term_y(tm)) for tm in tl]
        mean = sum(ys) / len(ys)
        n_g = sum(1 for tm in tl if tm[0] != "c")
        for t in sorted(TRACKS_Y[1:-1], key=lambda y: (abs(y - mean), y)):
            for offs in _offset_choices(n_g):
                tries[0] += 1
                if tries[0] > max_tries:
                    raise RouteError(f"no route within {max_tries} tries")
                got = _net_shapes(net, tl, t, offs, net in signal_ports, width, pl.step)
                if got is None:
                    continue
                drawn, check, pin = got
                if self_conflicts(drawn):
                    continue
                if conflicts(drawn + check, placed):
                    continue
                result[net] = (t, drawn, pin)
                if search(i + 1, placed + drawn + check):
                    return True
                del result[net]
        return False

    if not search(0, fixed_draw + fixed_check):
        raise RouteError("no conflict-free track assignment")
    drawn = list(fixed_draw)
    pins, tracks = {}, {}
    for net in order:
        t, d, pin = result[net]
        drawn += d
        tracks[net] = t
        if pin is not None:
            pins[net] = pin
    return Routed(width, drawn, pins, tracks)


def _term_y(tm):
    if tm[0] == "c":
        c = tm[1]
        return (c.y0 + c.y1) // 2
    if tm[0] == "g2":
        return (tm[1].y1 + tm[2].y0) // 2
    g = tm[1]
    return g.y1 + du(0.4) if g.row == "n" else g.y0 - du(0.4)
