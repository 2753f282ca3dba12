"""Liberty from the project's own ngspice runs.

    python -m zucas.char.liberty --pex build/pex --out library/lib [--corner tt_025C_1v80 ...]

Sessions of one corner each, holding one cell's share of events (zucas.char.sessions), all
corners' sessions in one pool of --jobs worker processes, each ngspice on one thread.
Netlists: <pex>/zucas12t__<short>.spice; areas from <mag>/zucas12t__<short>.mag (FIXED_BBOX
width x 4.8 um). --record keeps a copy of the files with a stamp of their sources (the tests
of the same run read it instead of characterising again); --report writes the benchmark
report (`make bench-char`).

Choices written into the file (the figures are also stated in its header comment):
- max_capacitance of each output = the load at which its slowest transition, over every
  related pin, edge and input slew of the grid, reaches default_max_transition (1.5 ns),
  linear between grid loads (zucas.char.extrema.max_capacitance); the largest grid load
  (1.6 pF) where no transition reaches it.
- cell_leakage_power = the worst (greatest) per-state leakage; per-state values as
  leakage_power groups with `when` (DCVS: complementary states only).
- internal power (pJ), per output edge, as the kit's files: energy drawn from VPWR and VPB
  during the edge's window, less 1/2 C V^2 for each switching output, shared equally among
  the outputs that switch; attached to the true pin of each pair only (the complement toggles
  in the same event, so a second group would count the event twice).
- every timing and power entry (and pin capacitance) is the worst (greatest) over the events
  that give it and over the two histories each edge is run from (zucas.char.bench: from the
  DC operating point, and after the preceding transition).
- pin capacitance from the charge each input's source delivers over its own edge window at
  input slew 0.1 ns and load 0.05 pF: rise_capacitance (rising edge), fall_capacitance
  (falling edge), capacitance = their mean (as the kit's files).
"""
import argparse
import hashlib
import json
import os
import shutil
import sys
from pathlib import Path

from zucas.cells import CELLS, LIBRARY, BY_SHORT, Cell
from zucas.char import bench, boolexpr, sessions
from zucas.char.corners import (CORNERS, DEFAULT_MAX_TRANSITION_NS, DELAY_TH, LOADS_PF,
                                SLEW_DERATE, SLEW_HI, SLEW_LO, SLEWS_NS, corner as get_corner)
from zucas.char.extrema import largest, max_capacitance, worst_leakage
from zucas.char.netlist import NetlistError, cell_area_um2, netlist_path

DELAY_TEMPLATE = "zucas_delay_6x6"
POWER_TEMPLATE = "zucas_power_6x6"
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def lib_name(corner_name):
    return f"{LIBRARY}__{corner_name}"


def num(v):
    """Number format of every figure in the file (7 significant digits)."""
    s = f"{v:.7g}"
    return "0" if s in ("-0", "0") else s


# --- from raw measurements to per-cell figures ---------------------------------------------
def leakage(raw: bench.RawResult):
    """([(when, nW) per input state], worst) from the session's operating points; each
    state's outputs must sit at their logic values (within 10 % of VPWR)."""
    cell, V = raw.cell, raw.corner.vdd
    states = list(bench.input_states(cell))
    if len(raw.leak) != len(states):
        raise bench.BenchError(f"{cell.name}: {len(raw.leak)} leakage results for {len(states)} states")
    leak = []
    for st, rec in zip(states, raw.leak):
        p_nw = -(rec["ip"] + rec["ipb"]) * V * 1e9
        for o in cell.outputs:
            want = boolexpr.evaluate(boolexpr.parse(cell.functions[o]), st)
            v = rec[f"v_{o}".lower()]
            if abs(v - want * V) > 0.1 * V:
                raise bench.BenchError(f"{cell.name} {raw.corner.name}: output {o} = {v:.3f} V "
                                       f"at state {bench.when_string(st)} (expected {want})")
        leak.append((bench.when_string(st), p_nw))
    return leak, worst_leakage([p for _, p in leak])


def _worst(table, si, li, value):
    """Enter value at [si][li], keeping the greater of it and one entered by an earlier event
    (another set of side values of the same pin, output and timing sense)."""
    old = table[si][li]
    table[si][li] = value if old is None else largest([old, value])


def figures(raw: bench.RawResult):
    """Per-cell Liberty figures from a cell's merged raw measurements (units: ns, pF, pJ, nW).
    Every entry is the worst (greatest) over the events of its arc and sense and over the
    histories each edge was run from (bench.HISTORIES)."""
    cell, V = raw.cell, raw.corner.vdd
    leak, worst = leakage(raw)
    fig = {"leakage": leak, "cell_leakage": worst, "arcs": {}, "power": {}, "cap": {}}
    if not cell.inputs:
        return fig
    ns, nl = len(SLEWS_NS), len(LOADS_PF)
    for e_i, ev in enumerate(bench.events(cell)):
        n_sw = len(ev.outputs)
        for h in raw.histories:
            for si in range(ns):
                for li in range(nl):
                    if (e_i, h, si, li) not in raw.points:
                        raise bench.BenchError(f"{cell.name} {raw.corner.name}: no result for "
                                               f"event {e_i}, history {h}, point {(si, li)}")
                    _point(fig, raw, e_i, ev, h, si, li, n_sw, ns, nl)
    for key, arc in fig["arcs"].items():
        for t in TIME_TABLES:
            if any(v is None for row in arc[t] for v in row):
                raise bench.BenchError(f"{cell.name}: table {t} of arc {key} incomplete")
    for key, pw in fig["power"].items():
        for t in POWER_TABLES:
            if any(v is None for row in pw[t] for v in row):
                raise bench.BenchError(f"{cell.name}: table {t} of power {key} incomplete")
    for p in cell.inputs:
        if set(fig["cap"].get(p, {})) != {"rise", "fall"}:
            raise bench.BenchError(f"{cell.name}: no pin capacitance for {p}")
    return fig


def _point(fig, raw, e_i, ev, h, si, li, n_sw, ns, nl):
    """Enter one (event, history, point)'s two edges into the figures, keeping the worst."""
    cell, V = raw.cell, raw.corner.vdd
    m = raw.points[(e_i, h, si, li)]
    c_f = LOADS_PF[li] * 1e-12
    for k in (1, 2):
        # settled: each output at its rail at the end of the window
        for o, o_rises in ev.outputs:
            up = bench.edge_rises(o_rises, h, k)
            v_end = m[f"m_v_{o}_{k}".lower()]
            if abs(v_end - (V if up else 0.0)) > bench.SETTLE_TOL * V:
                raise bench.BenchError(
                    f"{cell.name} {raw.corner.name}: {o} not settled ({v_end:.4f} V) at "
                    f"slew {SLEWS_NS[si]} ns, load {LOADS_PF[li]} pF, history {h}, edge {k}; "
                    "lengthen the window (bench.Transient.settle_ns_per_pf)")
        e_j = -(m[f"m_e_vpwr_{k}"] + m[f"m_e_vpb_{k}"]) * V
        e_int_pj = (e_j - n_sw * 0.5 * c_f * V * V) / n_sw * 1e12
        for p, p_rises in ev.pins:
            pr = bench.edge_rises(p_rises, h, k)
            for o, o_rises in ev.outputs:
                up = bench.edge_rises(o_rises, h, k)
                sense = "positive_unate" if p_rises == o_rises else "negative_unate"
                arc = fig["arcs"].setdefault((p, o, sense), {
                    "sense": sense,
                    **{t: [[None] * nl for _ in range(ns)] for t in TIME_TABLES}})
                _worst(arc["cell_rise" if up else "cell_fall"], si, li,
                       m[f"m_d_{p}_{o}_{k}".lower()] * 1e9)
                _worst(arc["rise_transition" if up else "fall_transition"], si, li,
                       m[f"m_t_{o}_{k}".lower()] * 1e9)
            if (si, li) == bench.CAP_POINT:
                q = -m[f"m_q_{p}_{k}".lower()]      # charge delivered by the source
                cap = (q if pr else -q) / V * 1e12
                if cap <= 0:
                    raise bench.BenchError(f"{cell.name}: non-positive input charge on {p}")
                caps = fig["cap"].setdefault(p, {})
                edge = "rise" if pr else "fall"
                caps[edge] = largest([caps[edge], cap]) if edge in caps else cap
        for o, o_rises in ev.outputs:
            up = bench.edge_rises(o_rises, h, k)
            pw = fig["power"].setdefault((ev.power_pin, o), {
                t: [[None] * nl for _ in range(ns)] for t in POWER_TABLES})
            _worst(pw["rise_power" if up else "fall_power"], si, li, e_int_pj)


# --- writing --------------------------------------------------------------------------------
def _index(vals):
    return '"' + ", ".join(num(v) for v in vals) + '"'


def _table(name, template, rows, ind):
    out = [f"{ind}{name} (\"{template}\") {{",
           f"{ind}    index_1 ({_index(SLEWS_NS)});",
           f"{ind}    index_2 ({_index(LOADS_PF)});"]
    body = [f'{ind}        "' + ", ".join(num(v) for v in r) + '"' for r in rows]
    out.append(f"{ind}    values ( \\")
    out.append(", \\\n".join(body) + ");")
    out.append(f"{ind}}}")
    return out


def _pg_pins(cell: Cell, ind):
    bias = "VPB" in cell.ports and "VNB" in cell.ports
    out = []
    for p in cell.power:
        out.append(f'{ind}pg_pin ("{p}") {{')
        if p == "VPWR":
            out.append(f"{ind}    pg_type : primary_power;")
            if bias:
                out.append(f'{ind}    related_bias_pin : "VPB";')
        elif p == "VGND":
            out.append(f"{ind}    pg_type : primary_ground;")
            if bias:
                out.append(f'{ind}    related_bias_pin : "VNB";')
        elif p == "VPB":
            out.append(f"{ind}    pg_type : nwell;")
            out.append(f"{ind}    physical_connection : device_layer;")
        elif p == "VNB":
            out.append(f"{ind}    pg_type : pwell;")
            out.append(f"{ind}    physical_connection : device_layer;")
        out.append(f'{ind}    voltage_name : "{p}";')
        out.append(f"{ind}}}")
    return out


def arcs_of(fig, p, o):
    """The timing arcs p -> o: one per timing sense the events showed, positive first."""
    out = [fig["arcs"][k] for k in ((p, o, "positive_unate"), (p, o, "negative_unate"))
           if k in fig["arcs"]]
    if not out:
        raise bench.BenchError(f"no timing arc {p} -> {o}")
    return out


def pin_max_capacitance(cell: Cell, fig, o):
    tables = [a[t] for p in cell.inputs for a in arcs_of(fig, p, o)
              for t in ("rise_transition", "fall_transition")]
    return max_capacitance(LOADS_PF, tables, DEFAULT_MAX_TRANSITION_NS)


def cell_text(cell: Cell, fig, area):
    I1, I2, I3, I4 = "    ", " " * 8, " " * 12, " " * 16
    L = [f'{I1}cell ("{cell.name}") {{', f"{I2}area : {num(area)};",
         f"{I2}cell_leakage_power : {num(fig['cell_leakage'])};"]
    for when, p in fig["leakage"]:
        if when:
            L += [f"{I2}leakage_power () {{", f'{I3}when : "{when}";', f"{I3}value : {num(p)};", f"{I2}}}"]
    L += _pg_pins(cell, I2)
    for p in cell.inputs:
        c = fig["cap"][p]
        L += [f'{I2}pin ("{p}") {{', f"{I3}direction : input;",
              f"{I3}capacitance : {num((c['rise'] + c['fall']) / 2)};",
              f"{I3}rise_capacitance : {num(c['rise'])};",
              f"{I3}fall_capacitance : {num(c['fall'])};",
              f'{I3}related_power_pin : "VPWR";', f'{I3}related_ground_pin : "VGND";', f"{I2}}}"]
    for o in cell.outputs:
        L += [f'{I2}pin ("{o}") {{', f"{I3}direction : output;",
              f'{I3}function : "{cell.functions[o]}";',
              f"{I3}max_capacitance : {num(pin_max_capacitance(cell, fig, o))};",
              f'{I3}related_power_pin : "VPWR";', f'{I3}related_ground_pin : "VGND";']
        for p in cell.inputs:
            for arc in arcs_of(fig, p, o):
                L += [f"{I3}timing () {{", f'{I4}related_pin : "{p}";',
                      f"{I4}timing_sense : {arc['sense']};", f"{I4}timing_type : combinational;"]
                for t in TIME_TABLES:
                    L += _table(t, DELAY_TEMPLATE, arc[t], I4)
                L.append(f"{I3}}}")
        for (pp, oo), pw in fig["power"].items():
            if oo != o:
                continue
            L += [f"{I3}internal_power () {{", f'{I4}related_pin : "{pp}";']
            for t in POWER_TABLES:
                L += _table(t, POWER_TEMPLATE, pw[t], I4)
            L.append(f"{I3}}}")
        L.append(f"{I2}}}")
    L.append(f"{I1}}}")
    return L


def library_text(corner_name, cells_figs):
    """cells_figs: list of (Cell, figures, area)."""
    k = get_corner(corner_name)
    V = k.vdd
    I1, I2 = "    ", " " * 8
    L = [f"/* {lib_name(corner_name)}: written by zucas.char.liberty from ngspice runs "
         f"({k.section} models, {k.temp_c:g} C, {V:g} V). */",
         f"/* Grid: input slew (20-80 %) {', '.join(num(s) for s in SLEWS_NS)} ns; "
         f"load {', '.join(num(c) for c in LOADS_PF)} pF. */",
         "/* Every output of a cell carries the grid load during each arc; a DCVS pair switches "
         "complementarily on one ramp; delays from each pin's own 50 % crossing. */",
         "/* A DCVS cell's tables assume the same load on X and X_N: with a lighter load on the "
         "other output a rising output is faster than its table (README, Liberty). */",
         "/* Every timing and power entry is the worst over the sensitising side inputs and over "
         "two histories: each edge from the DC operating point and after the preceding transition. */",
         f"/* max_capacitance = load at which the slowest transition reaches {num(DEFAULT_MAX_TRANSITION_NS)} ns; "
         "cell_leakage_power = worst state; internal power attached to each pair's true pin. */",
         f'library ("{lib_name(corner_name)}") {{',
         f'{I1}technology ("cmos");',
         f'{I1}delay_model : "table_lookup";',
         f'{I1}time_unit : "1ns";', f'{I1}voltage_unit : "1V";', f'{I1}current_unit : "1mA";',
         f'{I1}leakage_power_unit : "1nW";', f'{I1}pulling_resistance_unit : "1kohm";',
         f'{I1}capacitive_load_unit (1, "pf");',
         f"{I1}default_max_transition : {num(DEFAULT_MAX_TRANSITION_NS)};",
         f"{I1}default_cell_leakage_power : 0;", f"{I1}default_fanout_load : 1;",
         f"{I1}default_inout_pin_cap : 0;", f"{I1}default_input_pin_cap : 0;",
         f"{I1}default_output_pin_cap : 0;", f"{I1}default_leakage_power_density : 0;"]
    for io in ("input", "output"):
        for d in ("rise", "fall"):
            L.append(f"{I1}{io}_threshold_pct_{d} : {num(DELAY_TH * 100)};")
    for d in ("rise", "fall"):
        L.append(f"{I1}slew_lower_threshold_pct_{d} : {num(SLEW_LO * 100)};")
        L.append(f"{I1}slew_upper_threshold_pct_{d} : {num(SLEW_HI * 100)};")
    L += [f"{I1}slew_derate_from_library : {num(SLEW_DERATE)};",
          f"{I1}nom_process : {num(k.process)};", f"{I1}nom_temperature : {num(k.temp_c)};",
          f"{I1}nom_voltage : {num(V)};",
          f'{I1}operating_conditions ("{corner_name}") {{',
          f"{I2}process : {num(k.process)};", f"{I2}temperature : {num(k.temp_c)};",
          f"{I2}voltage : {num(V)};", f"{I2}tree_type : balanced_tree;", f"{I1}}}",
          f'{I1}default_operating_conditions : "{corner_name}";']
    for n, v in (("VPWR", V), ("VGND", 0.0), ("VPB", V), ("VNB", 0.0)):
        L.append(f'{I1}voltage_map ("{n}", {num(v)});')
    for kind, name, v1 in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                           ("power_lut_template", POWER_TEMPLATE, "input_transition_time")):
        L += [f'{I1}{kind} ("{name}") {{', f"{I2}variable_1 : {v1};",
              f"{I2}variable_2 : total_output_net_capacitance;",
              f"{I2}index_1 ({_index(SLEWS_NS)});", f"{I2}index_2 ({_index(LOADS_PF)});", f"{I1}}}"]
    for cell, fig, area in cells_figs:
        L += cell_text(cell, fig, area)
    L += ["}", ""]
    return "\n".join(L)


# --- driver ---------------------------------------------------------------------------------
# What a regeneration depends on: the netlists and layouts it reads and the code that turns
# them into the file (sources_digest).
CODE_FILES = ("zucas/char/bench.py", "zucas/char/liberty.py", "zucas/char/sessions.py",
              "zucas/char/corners.py", "zucas/char/extrema.py", "zucas/char/boolexpr.py",
              "zucas/char/netlist.py", "zucas/cells.py", "zucas/spice.py", "zucas/tech.py")
ROOT = Path(__file__).resolve().parents[2]


def sources_digest(pex, mag, cells=CELLS):
    """sha256 over every input of a regeneration: each cell's netlist in `pex` and layout in
    `mag` (its area), and the characterisation code (CODE_FILES)."""
    h = hashlib.sha256()
    files = []
    for c in cells:
        files += [netlist_path(pex, c), Path(mag) / f"{c.name}.mag"]
    files += [ROOT / f for f in CODE_FILES]
    for f in files:
        data = Path(f).read_bytes()           # a missing file raises: no digest, no reuse
        h.update(Path(f).name.encode() + b"\0" + str(len(data)).encode() + b"\0" + data)
    return h.hexdigest()


def generate(pex, mag, out_dir, corner_names, work, cells=CELLS, jobs=None, log=print):
    """Characterise the cells at the corners (sessions of zucas.char.sessions, `jobs` at a
    time) and write <out_dir>/zucas12t__<corner>.lib for each corner. Returns
    ({corner: path}, session records, wall seconds)."""
    if isinstance(corner_names, str):
        corner_names = [corner_names]
    for k in corner_names:
        get_corner(k)
    jobs = jobs or sessions.default_jobs()
    areas = {c.short: cell_area_um2(Path(mag) / f"{c.name}.mag") for c in cells}
    for c in cells:
        netlist_path(pex, c)            # fail early on a missing netlist
    Path(work).mkdir(parents=True, exist_ok=True)
    plan = sessions.plan(cells, corner_names)
    results, wall = sessions.run(plan, pex, work, jobs)
    raws = sessions.merged(results)
    paths = {}
    for k in corner_names:
        figs = [(c, figures(raws[(c.short, k)]), areas[c.short]) for c in cells]
        out = Path(out_dir) / f"{lib_name(k)}.lib"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(library_text(k, figs))
        paths[k] = out
        log(f"wrote {out}")
    recs = [sessions.record(s, r) for s, r in results.items()]
    log(f"{len(plan)} sessions, {sum(r['transients'] for r in recs)} transients: "
        f"{wall:.1f} s wall on {jobs} worker processes")
    return paths, recs, wall


def write_record(paths, record_dir, pex, mag, cells=CELLS):
    """Keep a copy of a regeneration and what it was made from (record_dir/stamp.json: the
    sources digest and $ZUCAS_RUN_ID), so that tests of the same run read it instead of
    characterising again."""
    d = Path(record_dir)
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("*.lib"):
        f.unlink()
    (d / "stamp.json").unlink(missing_ok=True)
    for k, p in paths.items():
        shutil.copyfile(p, d / Path(p).name)
    stamp = {"run_id": os.environ.get("ZUCAS_RUN_ID", ""), "digest": sources_digest(pex, mag, cells),
             "corners": sorted(paths), "cells": [c.short for c in cells]}
    (d / "stamp.json").write_text(json.dumps(stamp, indent=1, sort_keys=True) + "\n")


def recorded(record_dir, pex, mag, corner_names, cells=CELLS):
    """{corner: path} of a regeneration kept by write_record in this run ($ZUCAS_RUN_ID set and
    equal) from the same sources (equal digest) for the same corners and cells; None when any
    of that does not hold."""
    run_id = os.environ.get("ZUCAS_RUN_ID", "")
    d = Path(record_dir)
    try:
        stamp = json.loads((d / "stamp.json").read_text())
    except (OSError, ValueError):
        return None
    if not run_id or stamp.get("run_id") != run_id:
        return None
    if stamp.get("corners") != sorted(corner_names) or stamp.get("cells") != [c.short for c in cells]:
        return None
    try:
        if stamp.get("digest") != sources_digest(pex, mag, cells):
            return None
    except (OSError, NetlistError):
        return None
    paths = {k: d / f"{lib_name(k)}.lib" for k in corner_names}
    return paths if all(p.is_file() for p in paths.values()) else None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--pex", required=True, help="folder of zucas12t__<cell>.spice netlists")
    ap.add_argument("--mag", default="library/mag", help="folder of zucas12t__<cell>.mag (area)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS),
                    help="a corner (repeat; default: the three)")
    ap.add_argument("--work", default="build/char/run", help="run folder for the decks and logs")
    ap.add_argument("--jobs", type=int, default=None, help="worker processes (default: $ZUCAS_JOBS or the cores)")
    ap.add_argument("--record", help="keep a copy and stamp of the regeneration here")
    ap.add_argument("--report", help="write the benchmark report (zucas.char.sessions) here")
    ap.add_argument("cells", nargs="*", help="cell short names (default: all)")
    a = ap.parse_args(argv)
    cells = [BY_SHORT[s] for s in a.cells] if a.cells else list(CELLS)
    corner_names = a.corner or list(CORNERS)
    try:
        paths, recs, wall = generate(a.pex, a.mag, a.out, corner_names, a.work, cells, a.jobs)
        if a.record:
            write_record(paths, a.record, a.pex, a.mag, cells)
        if a.report:
            jobs = a.jobs or sessions.default_jobs()
            cmd = "python -m zucas.char.liberty " + " ".join(argv if argv is not None else sys.argv[1:])
            text = sessions.report_text(recs, wall, jobs, cmd, sessions.git_commit(ROOT),
                                        corner_names, len(cells))
            Path(a.report).parent.mkdir(parents=True, exist_ok=True)
            Path(a.report).write_text(text)
            print(text, end="")
    except Exception as e:      # any failure is a non-zero exit with its reason
        print(f"zucas.char.liberty: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
