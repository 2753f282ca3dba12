"""Stage 3: fold every device wider than its row allows into parallel fingers.

A device of width W in a row of height H becomes k fingers, k = ceil(W / H), or one more if
that gives equal fingers on the 0.005 um grid and k does not; failing that, k = ceil(W / H) and
the widths differ by one grid step at most (the wider fingers first, so that the row steps
once). More than MAX_FINGERS fingers are refused. Fingers alternate their drain and source, so
neighbouring fingers share a diffusion contact in the Euler order.
"""
import math
import re

from zucas import tech
from .s1_parse import Netlist

MAX_FINGERS = 8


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
        if k > MAX_FINGERS:
            raise ValueError(f"{d.name}: w={d.w} um needs {k} fingers of at most {w_max} um; "
                             f"the synthesiser folds into {MAX_FINGERS} at most")
        total = tech.du(d.w)
        equal = next((n for n in range(k, min(k + 1, MAX_FINGERS) + 1) if total % n == 0), None)
        if equal is not None:
            k = equal
        each, extra = divmod(total, k)
        widths = [each + 1] * extra + [each] * (k - extra)
        for i, wu in enumerate(widths):
            dd, ss = (d.d, d.s) if i % 2 == 0 else (d.s, d.d)
            out.append(d.with_(name=f"{d.name}_f{i}", d=dd, s=ss, w=tech.um(wu)))
    return Netlist(netlist.name, netlist.ports, tuple(out))
