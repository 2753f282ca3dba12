"""The Markdown text of docs/kit_comparison.md."""
from dataclasses import dataclass

from zucas.compare import CompareError, bench
from zucas.compare.figures import KINDS, Summary, worst

STAT = {"cell_rise": "delay, output rising", "cell_fall": "delay, output falling",
        "rise_transition": "transition, output rising", "fall_transition": "transition, output falling"}


@dataclass(frozen=True)
class LibRow:
    """One kit arc and kind at POINTS[0]: the bench on the extracted netlist and on the kit's
    un-extracted netlist, and the kit's own Liberty (ns)."""
    cell: str
    arc: str
    kind: str
    extracted: float
    unextracted: float
    liberty: float


@dataclass
class Row:
    """One of our cells against its nearest kit cell (and, for a DCVS cell, the kit pair)."""
    short: str
    ours: Summary
    ours_area: float
    kit: Summary
    kit_area: float
    pair: Summary = None
    pair_area: float = None
    pin_map: dict = None          # our input pin -> kit input pin (for the capacitance rows)
    devices: dict = None          # label -> {model: (count, total W um)}


def num(v):
    return f"{v:.4g}"


def ratio(a, b):
    return f"{a / b:.2f}" if b and b > 0 and a is not None else "—"


def _pt(pi):
    s, c = bench.POINTS[pi]
    return f"{s:g} ns, {c:g} pF"


def worst_delay(s: Summary, pi: int) -> float:
    """The worse of the rising and falling delays at point pi."""
    return worst([s.timing[(pi, "cell_rise")], s.timing[(pi, "cell_fall")]])


def _cell_table(r: Row):
    has_pair = r.pair is not None
    head = ["figure", "unit", r.ours.label, r.kit.label, "ours/kit"]
    if has_pair:
        head += [r.pair.label, "ours/(kit pair)"]
    L = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]

    def row(name, unit, a, b, c=None):
        cells = [name, unit, num(a) if a is not None else "—", num(b) if b is not None else "—",
                 ratio(a, b)]
        if has_pair:
            cells += [num(c) if c is not None else "—", ratio(a, c)]
        L.append("| " + " | ".join(cells) + " |")

    for pi in range(len(bench.POINTS)):
        for k in KINDS:
            row(f"{STAT[k]} ({_pt(pi)})", "ns", r.ours.timing[(pi, k)], r.kit.timing[(pi, k)],
                r.pair.timing[(pi, k)] if has_pair else None)
    ep = _pt(bench.ENERGY_POINT)
    row(f"energy per output cycle, loads' C V^2 in it ({ep})", "pJ", r.ours.energy_pj,
        r.kit.energy_pj, r.pair.energy_pj if has_pair else None)
    row("of which the loads' C V^2 (outputs x C V^2)", "pJ", r.ours.load_cv2_pj, r.kit.load_cv2_pj,
        r.pair.load_cv2_pj if has_pair else None)
    row("energy per output cycle less the loads' C V^2", "pJ",
        r.ours.energy_pj - r.ours.load_cv2_pj, r.kit.energy_pj - r.kit.load_cv2_pj,
        (r.pair.energy_pj - r.pair.load_cv2_pj) if has_pair else None)
    row(f"leakage, mean over {r.ours.n_states} / {r.kit.n_states} states "
        f"(gmin {bench.GMIN_TABLE:g} S)", "pW", r.ours.leakage_nw * 1e3, r.kit.leakage_nw * 1e3,
        r.pair.leakage_nw * 1e3 if has_pair else None)
    for p, c in r.ours.caps_pf.items():
        kp = (r.pin_map or {}).get(p)
        kc = r.kit.caps_pf.get(kp) if kp else None
        pc = r.pair.caps_pf.get(kp) if (has_pair and kp) else None
        name = f"input capacitance {p}" + (f" (kit: {kp})" if kp and kp != p else "")
        row(name, "fF", c * 1e3, kc * 1e3 if kc is not None else None,
            pc * 1e3 if pc is not None else None)
    row("area", "um^2", r.ours_area, r.kit_area, r.pair_area if has_pair else None)
    if r.devices:
        L += ["", "Devices in the extracted netlists (count, total W): " + "; ".join(
            f"{label}: " + ", ".join(f"{n} {m.replace('sky130_fd_pr__', '')} ({w:.4g} um)"
                                     for m, (n, w) in sorted(dev.items()))
            for label, dev in r.devices.items()) + "."]
    return L


def _summary(rows):
    L = ["| our cell | against | worst delay, ours / kit (ns) at " + _pt(0) + " | ratio | "
         "worst delay ratio at " + _pt(1) + " | energy ratio | leakage ratio | area ratio |",
         "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        for other, area in ((r.kit, r.kit_area), (r.pair, r.pair_area)):
            if other is None:
                continue
            a0, b0 = worst_delay(r.ours, 0), worst_delay(other, 0)
            L.append(f"| {r.short} | {other.label} | {num(a0)} / {num(b0)} | {ratio(a0, b0)} | "
                     f"{ratio(worst_delay(r.ours, 1), worst_delay(other, 1))} | "
                     f"{ratio(r.ours.energy_pj, other.energy_pj)} | "
                     f"{ratio(r.ours.leakage_nw, other.leakage_nw)} | {ratio(r.ours_area, area)} |")
    return L


def _span(values):
    vals = sorted(values)
    return f"{vals[0]:.2f}x" if f"{vals[0]:.2f}" == f"{vals[-1]:.2f}" else f"{vals[0]:.2f}-{vals[-1]:.2f}x"


MOSTLY = 0.5     # the un-extracted netlist shows "most" of a difference: (u - 1) >= MOSTLY (e - 1)


def liberty_section(lib_rows):
    """The reported (not gated) section: the bench's kit figures against the kit's Liberty."""
    by = {k: [r for r in lib_rows if r.kind == k] for k in KINDS}
    missing = [k for k, rs in by.items() if not rs]
    if missing:
        raise CompareError(f"no kit Liberty rows for {missing}")
    rise = by["cell_rise"]
    e_r = [r.extracted / r.liberty for r in rise]
    u_r = [r.unextracted / r.liberty for r in rise]
    e_f = [r.extracted / r.liberty for r in by["cell_fall"]]
    per_cell = []
    for cell in sorted({r.cell for r in rise}):
        rs = [r for r in rise if r.cell == cell]
        mostly = all(r.unextracted / r.liberty - 1 >= MOSTLY * (r.extracted / r.liberty - 1)
                     for r in rs)
        if any(r.extracted <= r.liberty for r in rs):
            where = "the bench is not slower than the Liberty on every arc"
        elif mostly:
            where = ("so most of the difference is there without extraction and lies between "
                     "the kit's Liberty and these models")
        else:
            where = "so most of the difference comes with the extraction"
        per_cell.append(f"{cell}: {_span(r.extracted / r.liberty for r in rs)} extracted, "
                        f"{_span(r.unextracted / r.liberty for r in rs)} un-extracted, {where}")
    L = ["", "## The kit cells against the kit's own Liberty (reported, not gated)", "",
         f"At ({_pt(0)}), on the bench above (ngspice, kit models "
         "`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` section tt, 25 C, 1.8 V). "
         "Three figures per arc: the bench on the kit cell extracted from the kit's GDS (the "
         "netlist of the tables above); the bench on the kit's own un-extracted netlist "
         "(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, no "
         "parasitics); the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, interpolated bilinearly "
         "on its own index.",
         "",
         f"On this bench and these models the kit cells' rising delays (cell_rise) are "
         f"{_span(e_r)} their Liberty, and their falling delays {_span(e_f)}. From the kit's "
         f"un-extracted netlist the rising delays are {_span(u_r)} their Liberty. Per cell, "
         f"rising delay against the Liberty (\"most\": the un-extracted netlist's excess over "
         f"the Liberty is at least {MOSTLY:.0%} of the extracted one's, on every arc): "
         + "; ".join(per_cell) + ".",
         "",
         "The kit's Liberty was not made on this bench or from these netlists, and the "
         f"bench's kit figures sit up to {max(r.extracted / r.liberty for r in lib_rows):.2f}x "
         "from it, so it is not used to check them. They are checked in "
         "`tests/test_compare.py` against the project's characterisation bench "
         "(`zucas/char/bench.py`, a deck and measurements of its own) run on the same "
         "extracted netlists, at both points.",
         "",
         "| figure | bench, extracted / Liberty | bench, un-extracted / Liberty |",
         "|---|---|---|"]
    for k in KINDS:
        L.append(f"| {k} | {_span(r.extracted / r.liberty for r in by[k])} | "
                 f"{_span(r.unextracted / r.liberty for r in by[k])} |")
    L += ["", "| kit cell | arc | figure | bench, extracted (ns) | bench, un-extracted (ns) | "
          "kit Liberty (ns) | extracted / Liberty | un-extracted / Liberty |",
          "|---|---|---|---|---|---|---|---|"]
    for r in lib_rows:
        L.append(f"| {r.cell} | {r.arc} | {r.kind} | {num(r.extracted)} | {num(r.unextracted)} | "
                 f"{num(r.liberty)} | {ratio(r.extracted, r.liberty)} | "
                 f"{ratio(r.unextracted, r.liberty)} |")
    return L


def text(rows, commit: str, command: str, vdd: float, liberty_check, block=()):
    """rows: [Row]; liberty_check: [LibRow] for the section on the kit's Liberty (required);
    block: the lines of the block section (zucas/compare/block.py), after the summary."""
    V = vdd
    c0 = bench.POINTS[bench.ENERGY_POINT][1]
    L = ["# Kit comparison: each cell against its nearest sky130_fd_sc_hd cell",
         "",
         "The specification, section 9.3 (issue 6, part 4; issue 7, part 3; issue 13, part 3): "
         "reported, not gated.",
         "",
         f"Made at commit {commit} by `{command}`.",
         "",
         "## How",
         "",
         "- Both sides are extracted from their GDS with the same Magic commands: the parasitic "
         "block of `scripts/magic/views.tcl` (R and C: `extract do resistance`, `extresist`, "
         "`ext2spice cthresh 0 rthresh 0`, `ext2spice extresist on`), run after `gds read` and "
         "`load` on our cells' GDS (`build/gds`, from `make views`) and on the kit's "
         "`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`.",
         f"- Both are simulated on one bench (`zucas/compare/bench.py`), not the Liberty bench: "
         f"ngspice at tt_025C_1v80 (kit models `.lib .../combined/sky130.lib.spice tt`, 25 C, "
         f"VPWR = VPB = 1.8 V), one session per cell (our cell, kit cell, kit pair; and, for "
         f"the last section, the kit cell from its un-extracted netlist), one thread.",
         "- Inputs are linear ramps with the stated 20-80 % slew. Delays run from the switching "
         "input's 50 % crossing to the output's 50 % crossing; transitions are 20-80 %. These are "
         "the thresholds of the kit's Liberty files (the specification, section 7).",
         "- Every output carries the load: a DCVS cell's X and X_N both carry it, and so do the "
         "kit pair's X and the kit inverter's output. A DCVS cell's input pair switches "
         "complementarily on one ramp.",
         "- One event per input (per pair for a DCVS cell) and per set of values of the other "
         "inputs under which every output toggles (an XOR's other input at 0 and at 1, a "
         "majority's other two at 0, 1 and 1, 0, a mux's select with A0, A1 at 0, 1 and at "
         "1, 0 and its A0 with S = 0 and A1 at 0 and at 1, an and-or's B1 with A1, A2 at 0, 0, "
         "0, 1 and 1, 0). An arc is a switching input, an output and a timing sense (an XOR's "
         "arcs and a mux's select arcs have both); each of its figures is the worst (greatest) "
         "over the events that show it. Each timing figure is "
         "the worst (greatest) over every arc: every input, sense and output (X and X_N of a DCVS "
         "cell, X and the inverter's output of a kit pair). X and X_N are not listed apart.",
         "- Kit pair (DCVS rows): the kit cell's output drives a `sky130_fd_sc_hd__inv_1`, whose "
         "output is loaded like the kit cell's own output: the pair makes both polarities, as a "
         "DCVS cell does.",
         f"- Energy per output cycle: the energy drawn from VPWR and VPB over one rising and one "
         f"falling edge of the outputs at ({_pt(bench.ENERGY_POINT)}), mean over the events. It "
         f"includes the loads' C V^2 ({c0 * V * V:.4g} pJ per loaded output), which is "
         f"also given, and subtracted, in the two rows below it.",
         f"- Leakage: power from VPWR and VPB at an operating point per input state, mean over "
         f"the states (a DCVS cell's complementary states only), with ngspice's gmin at "
         f"{bench.GMIN_TABLE:g} S: at the default 1e-12 S the gmin current (about 1.8 pA per "
         f"node at 1.8 V) exceeds the kit cells' own leakage.",
         f"- Input capacitance: the charge the pin's source delivers over its edge's window, "
         f"divided by VPWR, the greatest over events, mean of the rising and falling edges, at "
         f"({_pt(bench.CAP_POINT)}) "
         f"(as `zucas/char/liberty.py`). A DCVS complement pin (A_N) is set against the kit's "
         f"true pin (A).",
         "- Area: ours from the layout's FIXED_BBOX (library/mag, as the Liberty), the kit's "
         "from its LEF SIZE.",
         "",
         "## Summary",
         "",
         "Ratios are ours / kit. Worst delay: the greater of the rising and falling delays.",
         ""]
    L += _summary(rows)
    L += list(block)
    for r in rows:
        L += ["", f"## {r.short} against {r.kit.label}", ""]
        L += _cell_table(r)
    L += liberty_section(liberty_check)
    L.append("")
    return "\n".join(L)
