"""Stage 3: fold every device wider than its row allows into parallel fingers.

A device of width W in a row of height H becomes k fingers of W/k each: k is the least count
from ceil(W / H) up to twice that for which W/k lies on the 0.005 um grid; failing that,
k = ceil(W / H) and the last finger takes the rounding so the widths add up to W. Fingers alternate
their drain and source, so neighbouring fingers share a diffusion contact in the Euler order.
"""
import math
import re

from zucas import tech
from .s1_parse import Netlist


def fold_base(name):
    """The device a finger was folded from (fingers are named <device>_f<i>), else None."""
    m = re.fullmatch(r"(.+)_f\d+", name)
    return m.group(1) if m else None


def fold(netlist: Netlist, w_max_n: float, w_max_p: float) -> Netlist:
    out = []
    for d in netlist.devices:
        w_max = w_max_n if d.kind == "n" else w_max_p
        k = math.ceil(round(d.w / w_max, 6))
        if k <= 1:
            out.append(d)
            continue
        total = tech.du(d.w)
        # equal fingers on the grid where a finger count up to twice the least allows it
        # (the placer keeps one width per diffusion strip)
        k = next((n for n in range(k, 2 * k + 1) if total % n == 0), k)
        each = total // k
        widths = [each] * (k - 1) + [total - each * (k - 1)]
        if max(widths) > tech.du(w_max):
            raise ValueError(f"{d.name}: cannot fold {d.w} um into {k} fingers of <= {w_max}")
        for i, wu in enumerate(widths):
            dd, ss = (d.d, d.s) if i % 2 == 0 else (d.s, d.d)
            out.append(d.with_(name=f"{d.name}_f{i}", d=dd, s=ss, w=tech.um(wu)))
    return Netlist(netlist.name, netlist.ports, tuple(out))
