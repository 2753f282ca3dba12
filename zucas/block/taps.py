"""Tap placement of the routed block, read from its DEF: every point of every logic cell lies
within the template's tap reach (zucas/tech.py, from the kit's latch-up rules LU.2/LU.3: 15 um)
of a tap that `tapcell` placed in its row (instances named TAP_* and PHY_EDGE_*, by
scripts/openroad/pnr.tcl), and at least one row holds such a tap strictly inside it (not at
either end), so that the spacing, not only the end caps, is exercised. Tap cells named
otherwise (placed as fillers) are not counted: they stand wherever a gap is left.

Taps may meet any row cell, another tap too, across a row edge and at a corner: every row cell
meets a row edge with the same implant, and the row-boundary gate
(zucas.signoff.row_boundaries) checks every such meeting."""
import re
from pathlib import Path

from zucas import tech


PREFIXES = ("TAP_", "PHY_EDGE_")     # tapcell's -tap_prefix and -endcap_prefix in pnr.tcl


class TapError(ValueError):
    pass


def read_def(text: str):
    """(units per um, rows [(name, x0, y, x1)], components [(name, master, x, y)])."""
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not m:
        raise TapError("DEF has no UNITS DISTANCE MICRONS line")
    dbu = int(m.group(1))
    rows = []
    for r in re.finditer(r"^ROW (\S+) \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text,
                         re.M):
        x0, y = int(r.group(2)), int(r.group(3))
        rows.append((r.group(1), x0, y, x0 + int(r.group(4)) * int(r.group(5))))
    comp = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not rows or not comp:
        raise TapError("DEF has no ROW or no COMPONENTS section")
    comps = []
    for c in re.finditer(r"^\s*- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)", comp.group(2),
                         re.M):
        comps.append((c.group(1), c.group(2), int(c.group(3)), int(c.group(4))))
    if len(comps) != int(comp.group(1)):
        raise TapError(f"DEF lists {comp.group(1)} components, {len(comps)} read as placed")
    return dbu, rows, comps


def check(def_text: str, tap: str, widths: dict, reach_um: float = tech.TEMPLATE.tap_reach):
    """Problems (empty = the taps meet the reach) and a summary. widths: master -> width (um)."""
    dbu, rows, comps = read_def(def_text)
    problems, inside_rows, worst = [], [], 0.0
    for name, x0, y, x1 in rows:
        here = sorted((x, m, n) for n, m, x, yy in comps if yy == y and x0 <= x < x1)
        taps = [(x, x + round(widths[m] * dbu)) for x, m, n in here
                if m == tap and n.startswith(PREFIXES)]
        logic = [(x, x + round(widths[m] * dbu), n) for x, m, n in here if m != tap]
        if logic and not taps:
            problems.append(f"row {name}: no tap")
            continue
        for a, b, n in logic:
            # the farthest point of the cell from the nearest tap
            far = max(min(max(t0 - p, p - t1, 0) for t0, t1 in taps) for p in (a, b))
            worst = max(worst, far / dbu)
            if far > reach_um * dbu:
                problems.append(f"row {name}: {n} reaches {far / dbu:.2f} um from a tap "
                                f"(reach {reach_um} um)")
        if any(n.startswith("TAP_") and x0 < x and x + round(widths[m] * dbu) < x1
               for x, m, n in here if m == tap):
            inside_rows.append(name)
    if not inside_rows:
        problems.append("no row holds a tapcell tap inside it (rows too short to exercise the "
                        "tap spacing)")
    summary = {"rows": len(rows), "rows_with_inside_tap": inside_rows,
               "worst_reach_um": round(worst, 3),
               "headline": f"{len(inside_rows)} of {len(rows)} rows with a tap inside; "
                           f"farthest cell point {worst:.2f} um from a tap (reach {reach_um} um)"}
    return problems, summary


def check_file(def_file: Path, tap: str, widths: dict):
    return check(Path(def_file).read_text(), tap, widths)
