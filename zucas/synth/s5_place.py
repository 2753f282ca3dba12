"""Stage 5: place each row's Euler trails as diffusion strips, left to right.

Contacts and gates alternate at a fixed step (contact centre to gate centre); the first
contact sits at one site from the left edge, and a diffusion break moves the next trail's
first contact far enough for the diffusion spacing rule. Device rows: n at the bottom of the
row, p at the top (zucas/tech.py TEMPLATE).
"""
from dataclasses import dataclass, field
import math

from zucas import tech
from zucas.tech import TEMPLATE as T, du, RULES
from .s3_fold import fold_base

LICON = du(RULES["licon.1"])
LICON_SP = du(RULES["licon.2"])
DIFF_ENC = du(RULES["licon.5c"])      # diffusion beyond the licon stack, along the strip
DIFF_END = du(RULES["licon.5a"]) + LICON // 2 + du(0.0)  # x: licon half + enclosure = 0.125


@dataclass
class Contact:
    row: str
    x: int
    net: str
    y0: int          # diffusion extent at this column
    y1: int
    cuts: list = field(default_factory=list)   # [(y0, y1)] of each licon
    fold_shared: bool = False   # between two fingers of one folded device (stage 3)


@dataclass
class Gate:
    row: str
    x: int
    net: str
    y0: int
    y1: int
    device: object = None


@dataclass
class Placement:
    width: int
    contacts: list
    gates: list
    diffs: list       # [(row, x0, y0, x1, y1)]
    step: dict        # row -> contact-to-gate step (du)


def diff_span(row, w):
    """Diffusion y range of a device row: at the row's outer limit, unless sitting up to
    licon.5c further in lets the licons (kept inside cut_y_min..cut_y_max) number more."""
    if row == "n":
        base = (du(T.ndiff_y0), du(T.ndiff_y0) + du(w))
        y0 = du(T.cut_y_min) - DIFF_ENC
        alt = (y0, y0 + du(w)) if y0 + du(w) <= du(T.ndiff_y1_max) else base
    else:
        base = (du(T.pdiff_y1) - du(w), du(T.pdiff_y1))
        y1 = du(T.cut_y_max) + DIFF_ENC
        alt = (y1 - du(w), y1) if y1 - du(w) >= du(T.pdiff_y0_min) else base
    return alt if len(licon_stack(*alt)) > len(licon_stack(*base)) else base


def licon_stack(y0, y1):
    """Centred licons at the rule pitch with at least licon.5c of diffusion beyond the ends."""
    y0 = max(y0 + DIFF_ENC, du(T.cut_y_min)) - DIFF_ENC
    y1 = min(y1 - DIFF_ENC, du(T.cut_y_max)) + DIFF_ENC
    room = (y1 - y0) - 2 * DIFF_ENC
    n = max(1, (room + LICON_SP) // (LICON + LICON_SP))
    if room < LICON:
        raise ValueError("diffusion too narrow for a contact")
    used = n * LICON + (n - 1) * LICON_SP
    start = y0 + (y1 - y0 - used) // 2
    return [(start + i * (LICON + LICON_SP), start + i * (LICON + LICON_SP) + LICON) for i in range(n)]


def place_row(row, trails, x_start, step):
    """Place trails of one row; returns contacts, gates, diffusion rects and the last x."""
    contacts, gates, diffs = [], [], []
    x = x_start
    half = du(0.125)                     # licon half width + licon.5a
    gap = du(RULES["difftap.3"])
    last = None
    for trail in trails:
        widths = {d.w for d in trail[1::2]}
        if len(widths) != 1:
            raise ValueError(f"trail with unequal widths {sorted(widths)} (split it first)")
        w = widths.pop()
        y0, y1 = diff_span(row, w)
        if last is not None:
            need = last + 2 * half + gap
            x = last + 2 * step
            while x < need:
                x += du(0.23)
        first = x
        for i, item in enumerate(trail):
            if i % 2 == 0:
                left = trail[i - 1] if i > 0 else None
                right = trail[i + 1] if i + 1 < len(trail) else None
                shared = bool(left and right and fold_base(left.name)
                              and fold_base(left.name) == fold_base(right.name))
                contacts.append(Contact(row, x, item, y0, y1, licon_stack(y0, y1), shared))
                last = x
            else:
                gates.append(Gate(row, x + step, item.g, y0, y1, item))
                x += 2 * step
        diffs.append((row, first - half, y0, last + half, y1))
    return contacts, gates, diffs, last


def place(rows, step_n=du(0.23), step_p=du(0.23), x_start_n=du(0.46), x_start_p=du(0.46)):
    """rows: {"n": trails, "p": trails}."""
    contacts, gates, diffs, lasts = [], [], [], []
    for row, step, xs in (("n", step_n, x_start_n), ("p", step_p, x_start_p)):
        c, g, d, last = place_row(row, rows.get(row, []), xs, step)
        contacts += c
        gates += g
        diffs += d
        if last is not None:
            lasts.append(last)
    site = du(T.site_w)
    edge = du(0.125) + du(T.diff_edge_margin)
    width = math.ceil((max(lasts) + edge) / site) * site
    return Placement(width, contacts, gates, diffs, {"n": step_n, "p": step_p})
