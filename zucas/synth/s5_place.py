"""Stage 5: place each row's Euler trails as diffusion strips on the cell's column grid.

Columns are 0.23 um apart (x = 0.23 c); a contact and its gate sit one column apart, so a
device takes two columns and gates fall on the block's vertical tracks (x = 0.23 + 0.46 k)
when a trail starts on an even column. A diffusion break moves the next trail's first contact
three columns on (diffusion spacing difftap.3). Where two devices of unequal width share a
contact, the diffusion steps at that contact: the step stands poly.4 (0.075 um) clear of the
narrow device's gate and poly.7 (0.25 um) before the wide device's gate, which therefore sits
two columns from the contact. The contact's licons fit the narrower band. Device rows: n at
the bottom of the row, p at the top (zucas/tech.py TEMPLATE).
"""
from dataclasses import dataclass, field
import math

from zucas.tech import TEMPLATE as T, du, RULES
from .s3_fold import fold_base

COL = du(0.23)                          # column pitch
LICON = du(RULES["licon.1"])
LICON_SP = du(RULES["licon.2"])
DIFF_ENC = du(RULES["licon.5c"])        # diffusion beyond the licon stack, along the strip
END = du(RULES["licon.5a"]) + LICON // 2     # 25: diffusion past an end contact's centre
GATE_HALF = du(RULES["poly.1a"]) // 2        # 15
STEP_CLEAR = du(RULES["poly.4"])             # 15: step clear of the narrow gate's poly
BREAK_COLS = 3                          # contact to contact across a diffusion break
FIRST_COL = 2                           # first contact: 0.46 um (diffusion 0.135 from the edge)


@dataclass
class Contact:
    row: str
    x: int
    net: str
    y0: int          # diffusion band the licons sit in
    y1: int
    cuts: list = field(default_factory=list)   # [(y0, y1)] of each licon
    fold_shared: bool = False   # between two fingers of one folded device (stage 3)
    col: int = 0


@dataclass
class Gate:
    row: str
    x: int
    net: str
    y0: int          # the device's diffusion band (its width)
    y1: int
    device: object = None
    col: int = 0


@dataclass
class Placement:
    width: int
    contacts: list
    gates: list
    diffs: list       # [(row, x0, y0, x1, y1)]
    steps: int = 0    # diffusion steps drawn (unequal widths sharing a contact)
    breaks: int = 0   # diffusion breaks
    cols: dict = field(default_factory=dict)   # row -> first column


def licon_stack(y0, y1):
    """Centred licons at the rule pitch with at least licon.5c of diffusion beyond the ends,
    kept inside the template's cut band (their li1 keeps li.3 from the li1 rails)."""
    y0 = max(y0 + DIFF_ENC, du(T.cut_y_min)) - DIFF_ENC
    y1 = min(y1 - DIFF_ENC, du(T.cut_y_max)) + DIFF_ENC
    room = (y1 - y0) - 2 * DIFF_ENC
    if room < LICON:
        raise ValueError("diffusion too narrow for a contact")
    n = max(1, (room + LICON_SP) // (LICON + LICON_SP))
    used = n * LICON + (n - 1) * LICON_SP
    start = y0 + (y1 - y0 - used) // 2
    return [(start + i * (LICON + LICON_SP), start + i * (LICON + LICON_SP) + LICON) for i in range(n)]


def _band(row, base, w):
    return (base, base + du(w)) if row == "n" else (base - du(w), base)


def row_base(row, widths):
    """The trail's outer diffusion edge: at the row's limit, unless sitting up to licon.5c
    further in gives more licons in total and every width still fits."""
    if row == "n":
        edge, alt = du(T.ndiff_y0), du(T.cut_y_min) - DIFF_ENC
        fits = all(alt + du(w) <= du(T.ndiff_y1_max) for w in widths)
    else:
        edge, alt = du(T.pdiff_y1), du(T.cut_y_max) + DIFF_ENC
        fits = all(alt - du(w) >= du(T.pdiff_y0_min) for w in widths)

    def count(b):
        return sum(len(licon_stack(*_band(row, b, w))) for w in widths)
    return alt if fits and count(alt) > count(edge) else edge


def diff_span(row, w):
    """Diffusion y range of a lone device of width w in `row`."""
    return _band(row, row_base(row, [w]), w)


def place_trail(row, trail, col):
    """One trail from contact column `col`; returns (contacts, gates, diff rects, last col, steps)."""
    devs = trail[1::2]
    nets = trail[0::2]
    base = row_base(row, sorted({d.w for d in devs}))
    contacts, gates, rects = [], [], []
    cols = [col]                       # contact columns
    gcols = []
    steps = 0
    for i, d in enumerate(devs):
        prev = devs[i - 1] if i else None
        # gate one column after its left contact, two if the contact steps up into it
        gap_l = 2 if prev is not None and d.w > prev.w else 1
        nxt = devs[i + 1] if i + 1 < len(devs) else None
        gap_r = 2 if nxt is not None and d.w > nxt.w else 1
        gcols.append(cols[-1] + gap_l)
        cols.append(gcols[-1] + gap_r)
        if prev is not None and prev.w != d.w:
            steps += 1
    # boundaries between the devices' own diffusion regions
    xs = [c * COL for c in cols]
    bounds = [xs[0] - END]
    for k in range(1, len(devs)):
        wl, wr = devs[k - 1].w, devs[k].w
        if wl == wr:
            bounds.append(xs[k])
        elif wl < wr:
            bounds.append(gcols[k - 1] * COL + GATE_HALF + STEP_CLEAR)
        else:
            bounds.append(gcols[k] * COL - GATE_HALF - STEP_CLEAR)
    bounds.append(xs[-1] + END)
    for i, d in enumerate(devs):
        y0, y1 = _band(row, base, d.w)
        rects.append((row, bounds[i], y0, bounds[i + 1], y1))
        gates.append(Gate(row, gcols[i] * COL, d.g, y0, y1, d, gcols[i]))
    for k, net in enumerate(nets):
        near = [devs[i] for i in (k - 1, k) if 0 <= i < len(devs)]
        w = min(d.w for d in near)
        y0, y1 = _band(row, base, w)
        shared = len(near) == 2 and fold_base(near[0].name) is not None and \
            fold_base(near[0].name) == fold_base(near[1].name)
        contacts.append(Contact(row, xs[k], net, y0, y1, licon_stack(y0, y1), shared, cols[k]))
    return contacts, gates, _merge_rects(rects), cols[-1], steps


def _merge_rects(rects):
    """Join neighbouring rectangles of equal band into one."""
    out = []
    for r in rects:
        if out and out[-1][0] == r[0] and out[-1][2:5:2] == r[2:5:2] and out[-1][3] == r[1]:
            p = out.pop()
            r = (r[0], p[1], r[2], r[3], r[4])
        out.append(r)
    return out


def place_row(row, trails, first_col):
    contacts, gates, diffs = [], [], []
    col, last, steps = first_col, None, 0
    for trail in trails:
        if last is not None:
            col = last + BREAK_COLS
        c, g, d, last, s = place_trail(row, trail, col)
        contacts += c
        gates += g
        diffs += d
        steps += s
    return contacts, gates, diffs, last, steps


def place(rows, col_n=FIRST_COL, col_p=FIRST_COL, extra_sites=0):
    """rows: {"n": trails, "p": trails}; each row starts at its contact column."""
    contacts, gates, diffs, lasts = [], [], [], []
    steps = breaks = 0
    for row, col in (("n", col_n), ("p", col_p)):
        trails = rows.get(row, [])
        if not trails:
            continue
        c, g, d, last, s = place_row(row, trails, col)
        contacts += c
        gates += g
        diffs += d
        lasts.append(last)
        steps += s
        breaks += max(0, len(trails) - 1)
    site = du(T.site_w)
    edge = END + du(T.diff_edge_margin)
    width = math.ceil((max(lasts) * COL + edge) / site) * site + extra_sites * site
    return Placement(width, contacts, gates, diffs, steps, breaks, {"n": col_n, "p": col_p})


def row_span(trails):
    """Columns a row's trails take from the first contact to the last."""
    _, _, _, last, _ = place_row("n", trails, 0)
    return last
