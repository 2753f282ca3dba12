"""Rectangles in 5 nm units and a small same-layer spacing check used while routing.

The check is the synthesiser's own guide, not a sign-off: Magic drc(full) and the kit's KLayout
deck judge the written cells.
"""
from dataclasses import dataclass
import math

from zucas import tech


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    def gap(self, o):
        """Euclidean distance between two rectangles (0 when they touch or overlap)."""
        dx = max(0, max(self.x0, o.x0) - min(self.x1, o.x1))
        dy = max(0, max(self.y0, o.y0) - min(self.y1, o.y1))
        return math.hypot(dx, dy)

    def overlaps(self, o):
        return self.x0 < o.x1 and o.x0 < self.x1 and self.y0 < o.y1 and o.y0 < self.y1


def R(layer, x0, y0, x1, y1, net=""):
    """A rectangle from micrometre corners."""
    return Rect(layer, tech.du(x0), tech.du(y0), tech.du(x1), tech.du(y1), net)


# Same-layer spacing between shapes of different nets (um), from the kit's rules.
SPACING = {
    "li1": tech.RULES["li.3"],
    "met1": tech.RULES["m1.2"],
    "poly": tech.RULES["poly.2"],
    "mcon": tech.RULES["ct.2"],
    "polycont": tech.RULES["licon.2"],
}
# Spacing between shapes of two layers whatever their nets.
CROSS = {
    ("polycont", "ndiff"): tech.RULES["licon.14"],
    ("polycont", "pdiff"): tech.RULES["licon.9"],
    ("polyext", "ndiff"): tech.RULES["poly.4"],
    ("polyext", "pdiff"): tech.RULES["poly.4"],
}


def conflicts(new, placed):
    """Rules broken between the shapes `new` and `placed` (lists of Rect)."""
    out = []
    for a in new:
        for b in placed:
            if a.layer == b.layer and a.layer in SPACING:
                same = a.net and a.net == b.net
                need = tech.du(SPACING[a.layer])
                if a.layer in ("mcon", "polycont"):
                    same = False  # cuts keep their spacing whatever the net
                    if a == b:
                        continue
                if not same and a.gap(b) < need:
                    out.append((a, b, a.layer))
            for (la, lb), need in CROSS.items():
                if (a.layer, b.layer) in ((la, lb), (lb, la)):
                    if a.gap(b) < tech.du(need):
                        out.append((a, b, f"{la}-{lb}"))
    return out


def self_conflicts(rects):
    out = []
    for i, a in enumerate(rects):
        out += conflicts([a], rects[i + 1:])
    return out
