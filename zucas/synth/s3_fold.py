"""Stage 3: fold every device wider than its row allows into parallel fingers.

A device of width W in a row of height H becomes k = ceil(W / H) fingers of W/k each (on the
0.005 um grid; the last finger takes the rounding so the widths add up to W). Fingers alternate
their drain and source, so neighbouring fingers share a diffusion contact in the Euler order.
"""
import math

from zucas import tech
from .s1_parse import Netlist


def fold(netlist: Netlist, w_max_n: float, w_max_p: float) -> Netlist:
    out = []
    for d in netlist.devices:
        w_max = w_max_n if d.kind == "n" else w_max_p
        k = math.ceil(round(d.w / w_max, 6))
        if k <= 1:
            out.append(d)
            continue
        total = tech.du(d.w)
        each = total // k
        widths = [each] * (k - 1) + [total - each * (k - 1)]
        if max(widths) > tech.du(w_max):
            raise ValueError(f"{d.name}: cannot fold {d.w} um into {k} fingers of <= {w_max}")
        for i, wu in enumerate(widths):
            dd, ss = (d.d, d.s) if i % 2 == 0 else (d.s, d.d)
            out.append(d.with_(name=f"{d.name}_f{i}", d=dd, s=ss, w=tech.um(wu)))
    return Netlist(netlist.name, netlist.ports, tuple(out))
