"""Liberty gates (the specification, sections 7 and 10.6), at each of the three corners
(tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95).

(a) Every figure of each committed library/lib/zucas12t__<corner>.lib lies within 1 % of the
    one regenerated here from build/pex (times: within the larger of 1 % and 0.5 ps), and the
    two files hold the same figures. Must fail: a delay halved; a figure just past 1 % on each
    side; a time just past 0.5 ps on each side; a table removed; an unparsed line; a truncated
    file; a missing file; and, for each corner, one figure of that corner alone just past 1 %
    while the other two corners pass.
(b) One arc per logic cell and corner re-simulated by the independent bench below (its own
    deck text, PWL inputs, waveform written by ngspice and crossings found here; the greater of
    the edge from the DC operating point and the edge after the opposite one) lies within
    5 % or 2 ps of the table, whichever is larger. Where dcvs_maj3_1's two histories differ by
    more than 2 % (X fall at ss, 0.1 ns, 0.05 pF), the table lies within 1 % of the slower. Must fail: the other edge (rise for fall),
    the table x2 and /2, and, for each corner, that corner's table alone just past 5 %.
(c) Every greatest / least value the characterisation writes or judges, on unequal inputs in
    both orders.
ngspice, OpenSTA or a netlist missing: the tests fail (they never skip).
"""
import os
import sys
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zucas import guard
from zucas.cells import BY_SHORT, CELLS
from zucas.char import extrema, liberty, libparse
from zucas.char.corners import CORNERS, DEFAULT_MAX_TRANSITION_NS, LOADS_PF, SLEWS_NS
from tooling import need, views_guard

ROOT = Path(__file__).resolve().parents[1]
PEX = ROOT / "build" / "pex"
MAG = ROOT / "library" / "mag"
CORNER = "tt_025C_1v80"              # the damage cases of (a) use this corner's file
ALL = tuple(CORNERS)                 # tt, ss, ff
LIBDIR = ROOT / "library" / "lib"
CASES = ROOT / "tests" / "cases" / "char"
REPORT = ROOT / "build" / "char" / "liberty_regen_times.txt"




@pytest.fixture(scope="module")
def pex_dir():
    if not all((PEX / f"{c.name}.spice").is_file() for c in CELLS):
        guard.run(["make", "-s", "views"], views_guard(), cwd=ROOT, check=True)
    for c in CELLS:
        assert (PEX / f"{c.name}.spice").is_file(), f"no extracted netlist for {c.name}"
    return PEX


RECORD = ROOT / "build" / "char" / "regen"       # `make lib` keeps its regeneration here
PARALLEL = 4             # independent bench runs side by side (one ngspice thread each)


@pytest.fixture(scope="module")
def regenerated_all(pex_dir, tmp_path_factory):
    """{corner: regenerated Liberty}: the regeneration `make lib` made in this run
    ($ZUCAS_RUN_ID, set by .ci/run) from the same sources (liberty.recorded), else one made
    here (every corner's sessions in one pool)."""
    need("ngspice")
    kept = liberty.recorded(RECORD, pex_dir, MAG, list(ALL))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    if kept:
        REPORT.write_text("Liberty regeneration (tests/test_liberty.py): the one `make lib` made in "
                          f"this run (ZUCAS_RUN_ID {os.environ.get('ZUCAS_RUN_ID')}) from the same "
                          f"sources, read from {RECORD}\n")
        return kept
    out = tmp_path_factory.mktemp("regen")
    lines = []
    paths, _, _ = liberty.generate(pex_dir, MAG, out, list(ALL), out / "work", log=lines.append)
    REPORT.write_text("Liberty regeneration (tests/test_liberty.py), made here:\n"
                      + "\n".join(lines) + "\n")
    print("\n".join(lines))
    return paths


@pytest.fixture(scope="module")
def committed_all():
    paths = {c: LIBDIR / f"zucas12t__{c}.lib" for c in ALL}
    for c, p in paths.items():
        assert p.is_file(), f"missing committed Liberty {p}"
    return paths


@pytest.fixture(scope="module")
def regenerated(regenerated_all):
    return regenerated_all[CORNER]


@pytest.fixture(scope="module")
def committed(committed_all):
    return committed_all[CORNER]


# --- (a) the gate ------------------------------------------------------------------------------
def test_committed_liberty_matches_regenerated_at_every_corner(committed_all, regenerated_all):
    probs = libparse.compare_corners(committed_all, regenerated_all)
    assert probs == [], "\n".join(probs[:40])


def test_the_library_holds_the_three_corners():
    got = sorted(p.name for p in LIBDIR.glob("*.lib"))
    assert got == sorted(f"zucas12t__{c}.lib" for c in ALL), got
    assert ALL == ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


@pytest.mark.parametrize("bad", ALL)
@pytest.mark.parametrize("factor,fails", [(1.0101, True), (1.0099, False)])
def test_one_corner_just_past_one_percent_fails_alone(committed_all, regenerated_all, tmp_path,
                                                      bad, factor, fails):
    """One figure of one corner's committed file set just past (or inside) 1 % of its
    regenerated value; the other two corners' files untouched."""
    key_tail = "/pin(Y)/timing[related_pin=A]/cell_rise(zucas_delay_6x6)/values[0][0]"
    key = f"library(zucas12t__{bad})/cell({INV})" + key_tail
    ref = _regen_value(regenerated_all[bad], key)
    assert ref * 0.01 > libparse.TIME_FLOOR_NS
    copies = {}
    for c in ALL:
        text = committed_all[c].read_text()
        if c == bad:
            text = _set_value(text, INV, "Y", "A", "cell_rise", 0, 0, lambda v: ref * factor)
        copies[c] = _write(tmp_path, text, f"zucas12t__{c}.lib")
    probs = libparse.compare_corners(copies, regenerated_all)
    assert probs == ([f"{bad}: {key}"] if fails else []) or \
        (fails and len(probs) == 1 and probs[0].startswith(f"{bad}: {key}:")), probs


def test_a_corner_missing_on_either_side_fails(committed_all, regenerated_all):
    some = {c: p for c, p in committed_all.items() if c != "ff_n40C_1v95"}
    assert libparse.compare_corners(some, regenerated_all) == ["ff_n40C_1v95: no committed Liberty"]
    some = {c: p for c, p in regenerated_all.items() if c != "ss_100C_1v60"}
    assert libparse.compare_corners(committed_all, some) == ["ss_100C_1v60: no regenerated Liberty"]


def _keys(probs):
    return [p.split(": ")[0] for p in probs]


def _locate_values_row(text, cell, out_pin, related, table, row):
    """Index range of row `row` of a values table in the file text."""
    i = text.index(f'cell ("{cell}")')
    i = text.index(f'pin ("{out_pin}")', i)
    while True:
        i = text.index("timing () {", i)
        j = text.index("related_pin", i)
        if text[j:text.index(";", j)].endswith(f'"{related}"'):
            break
        i = j
    i = text.index(f"{table} (", i)
    i = text.index("values (", i)
    start = text.index("\n", i) + 1
    for _ in range(row):
        start = text.index("\n", start) + 1
    return start, text.index("\n", start)


def _set_value(text, cell, out_pin, related, table, row, col, fn):
    a, b = _locate_values_row(text, cell, out_pin, related, table, row)
    line = text[a:b]
    m = re.match(r'(\s*")([^"]*)(".*)$', line)
    nums = [x.strip() for x in m.group(2).split(",")]
    nums[col] = f"{fn(float(nums[col])):.9g}"
    return text[:a] + m.group(1) + ", ".join(nums) + m.group(3) + text[b:]


def _key(cell, out_pin, related, table, template, row, col):
    return (f"library(zucas12t__{CORNER})/cell({cell})/pin({out_pin})/timing[related_pin={related}]/"
            f"{table}({template})/values[{row}][{col}]")


def _regen_value(regenerated, key):
    return libparse.figures(libparse.parse(regenerated))[key][1]


def _write(tmp_path, text, name="damaged.lib"):
    p = tmp_path / name
    p.write_text(text)
    return p


INV = BY_SHORT["inv_1"].name


def test_a_delay_halved_fails(committed, regenerated, tmp_path):
    text = _set_value(committed.read_text(), INV, "Y", "A", "cell_fall", 0, 0, lambda v: v / 2)
    probs = libparse.compare(_write(tmp_path, text), regenerated)
    assert _keys(probs) == [_key(INV, "Y", "A", "cell_fall", liberty.DELAY_TEMPLATE, 0, 0)], probs


@pytest.mark.parametrize("factor,fails", [(1.0101, True), (0.9899, True), (1.0099, False), (0.9901, False)])
def test_a_time_figure_just_past_one_percent_each_side(committed, regenerated, tmp_path, factor, fails):
    key = _key(INV, "Y", "A", "cell_rise", liberty.DELAY_TEMPLATE, 0, 0)
    ref = _regen_value(regenerated, key)
    assert ref * 0.01 > libparse.TIME_FLOOR_NS, "this case needs a time where 1 % exceeds 0.5 ps"
    text = _set_value(committed.read_text(), INV, "Y", "A", "cell_rise", 0, 0, lambda v: ref * factor)
    probs = libparse.compare(_write(tmp_path, text), regenerated)
    assert _keys(probs) == ([key] if fails else []), probs


@pytest.mark.parametrize("factor,fails", [(1.0101, True), (0.9899, True), (1.0099, False), (0.9901, False)])
def test_a_capacitance_just_past_one_percent_each_side(committed, regenerated, tmp_path, factor, fails):
    key = f"library(zucas12t__{CORNER})/cell({INV})/pin(A)/capacitance"
    ref = _regen_value(regenerated, key)
    text = committed.read_text()
    i = text.index(f'cell ("{INV}")')
    i = text.index('pin ("A")', i)
    j = text.index("capacitance :", i)
    k = text.index(";", j)
    text = text[:j] + f"capacitance : {ref * factor:.9g}" + text[k:]
    probs = libparse.compare(_write(tmp_path, text), regenerated)
    assert _keys(probs) == ([key] if fails else []), probs


@pytest.mark.parametrize("delta_ps,fails", [(0.51, True), (-0.51, True), (0.49, False), (-0.49, False)])
def test_a_time_just_past_half_a_picosecond_each_side(tmp_path, delta_ps, fails):
    ref = CASES / "small_times.lib"
    text = ref.read_text().replace('"0.02, 0.025"', f'"{0.02 + delta_ps / 1000:.9g}, 0.025"')
    assert text != ref.read_text()
    probs = libparse.compare(_write(tmp_path, text), ref)
    key = ("library(zucas12t__case_small_times)/cell(zucas12t__case_buf)/pin(X)/"
           "timing[related_pin=A]/cell_rise(zucas_delay_2x2)/values[0][0]")
    assert _keys(probs) == ([key] if fails else []), probs


def test_a_table_removed_fails(committed, regenerated, tmp_path):
    text = committed.read_text()
    a, _ = _locate_values_row(text, INV, "Y", "A", "rise_transition", 0)
    start = text.rindex("rise_transition (", 0, a)
    start = text.rindex("\n", 0, start) + 1
    end = text.index("}\n", a) + 2
    probs = libparse.compare(_write(tmp_path, text[:start] + text[end:]), regenerated)
    assert probs and all("rise_transition" in k and "missing from the committed" in p
                         for k, p in zip(_keys(probs), probs)), probs


def test_an_unparsed_line_fails(committed, regenerated, tmp_path):
    text = committed.read_text().replace("        area :", "        this line is not liberty\n        area :", 1)
    probs = libparse.compare(_write(tmp_path, text), regenerated)
    assert len(probs) == 1 and probs[0].startswith("unreadable Liberty"), probs


def test_a_truncated_file_fails(committed, regenerated, tmp_path):
    text = committed.read_text()
    probs = libparse.compare(_write(tmp_path, text[: len(text) // 2]), regenerated)
    assert len(probs) == 1 and probs[0].startswith("unreadable Liberty"), probs


def test_a_missing_file_fails(regenerated, tmp_path):
    probs = libparse.compare(tmp_path / "nothing.lib", regenerated)
    assert len(probs) == 1 and "missing Liberty file" in probs[0], probs


def test_an_empty_library_fails(tmp_path):
    p = _write(tmp_path, "")
    assert libparse.compare(p, p) != []


def test_a_failed_measurement_is_refused_never_read_as_zero():
    from zucas.char import bench
    with pytest.raises(bench.BenchError):
        bench._parse_kv("ZR ev=0 si=0 li=0 m_d_a_y_1= m_t_y_1=1e-10")
    with pytest.raises(bench.BenchError):
        bench._parse_kv("ZR ev=0 si=0 li=0 m_d_a_y_1=nan")


def test_a_cell_that_does_not_switch_is_refused(pex_dir, tmp_path):
    """inv_1 with its nfet removed never falls: the session's measurements fail and the
    characterisation stops (one grid point, to keep it short)."""
    from zucas.char import bench
    need("ngspice")
    cell = BY_SHORT["inv_1"]
    text = (pex_dir / f"{cell.name}.spice").read_text()
    bad = "\n".join(l for l in text.splitlines() if "sky130_fd_pr__nfet_01v8" not in l)
    assert bad != text
    (tmp_path / f"{cell.name}.spice").write_text(bad + "\n")
    with pytest.raises(bench.BenchError):
        raw = bench.characterise(cell, liberty.get_corner(CORNER), tmp_path / f"{cell.name}.spice",
                                 tmp_path / "run", points=[(0, 0)])
        liberty.figures(raw)


# --- what the committed file states --------------------------------------------------------
def _mag_width_um(name):
    text = (MAG / f"{name}.mag").read_text()
    assert re.search(r"^magscale 1 2$", text, re.M), f"{name}.mag: expected magscale 1 2"
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    assert m, f"{name}.mag has no FIXED_BBOX"
    x0, y0, x1, y1 = map(int, m.groups())
    assert (y1 - y0) == 960, f"{name}: FIXED_BBOX height is not 4.8 um"
    return (x1 - x0) / 200


@pytest.mark.parametrize("corner", ALL)
def test_committed_header_cells_and_limits(committed_all, corner):
    lib = libparse.parse(committed_all[corner])
    assert lib.args == [f"zucas12t__{corner}"]
    a = {n: v for n, v, _ in lib.attrs}
    for d in ("rise", "fall"):
        assert float(a[f"input_threshold_pct_{d}"]) == 50
        assert float(a[f"output_threshold_pct_{d}"]) == 50
        assert float(a[f"slew_lower_threshold_pct_{d}"]) == 20
        assert float(a[f"slew_upper_threshold_pct_{d}"]) == 80
    assert float(a["slew_derate_from_library"]) == 1.0
    assert float(a["default_max_transition"]) == 1.5
    oc = lib.child("operating_conditions", corner)
    want = {"tt_025C_1v80": (1.8, 25.0), "ss_100C_1v60": (1.6, 100.0), "ff_n40C_1v95": (1.95, -40.0)}
    assert (float(oc.attr("voltage")), float(oc.attr("temperature"))) == want[corner]
    assert a["default_operating_conditions"] == corner
    cells = libparse.cells(lib)
    assert sorted(cells) == sorted(c.name for c in CELLS)
    for c in CELLS:
        lc = cells[c.name]
        assert float(lc.attr("area")) == pytest.approx(_mag_width_um(c.name) * 4.8, abs=1e-9)
        pg = {g.args[0]: g.attr("pg_type") for g in lc.children("pg_pin")}
        want = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
        assert pg == {p: want[p] for p in c.power}, (c.name, pg)
        leaks = [float(g.attr("value")) for g in lc.children("leakage_power")]
        if c.inputs:
            whens = [g.attr("when") for g in lc.children("leakage_power")]
            n_states = 2 ** (len(c.pairs) if c.pairs else len(c.inputs))
            assert len(set(whens)) == n_states, whens
            assert float(lc.attr("cell_leakage_power")) == pytest.approx(max(leaks), rel=1e-12)
        else:
            assert leaks == [] and lc.children("pin") == []
            assert float(lc.attr("cell_leakage_power")) >= 0
        for o in c.outputs:
            pin = lc.child("pin", o)
            assert pin.attr("function") == c.functions[o]
            # max_capacitance: recomputed here from the file's own transition tables, by a
            # scan of its own (finest load at which every table stays within the limit)
            rows = []
            for p in c.inputs:
                for t in libparse.timings(lc, o, p):
                    for kind in ("rise_transition", "fall_transition"):
                        rows += [[float(v) for v in r] for r in libparse.table(t, kind)[2]]
            mc = float(pin.attr("max_capacitance"))
            lim = DEFAULT_MAX_TRANSITION_NS
            assert 0 < mc <= LOADS_PF[-1]
            below = [l for l in LOADS_PF if l <= mc]
            above = [l for l in LOADS_PF if l > mc]
            assert all(r[LOADS_PF.index(l)] <= lim + 1e-9 for r in rows for l in below)
            if above:
                nxt = LOADS_PF.index(above[0])
                assert any(r[nxt] > lim for r in rows)
            for p in c.inputs:
                for t in libparse.timings(lc, o, p):
                    for kind in liberty.TIME_TABLES:
                        i1, i2, rows = libparse.table(t, kind)
                        assert (tuple(i1), tuple(i2)) == (SLEWS_NS, LOADS_PF)
        for p in c.inputs:
            pin = lc.child("pin", p)
            assert float(pin.attr("capacitance")) > 0


@pytest.mark.parametrize("corner", ALL)
def test_ss_max_capacitance_at_least_the_output_load(committed_all, corner):
    """The specification, sections 4.2 and 8.1: at ss every output's max_capacitance is at
    least the block's 0.05 pF output load (reported at the other corners)."""
    lc = libparse.cells(libparse.parse(committed_all[corner]))
    got = {(c.short, o): float(lc[c.name].child("pin", o).attr("max_capacitance"))
           for c in CELLS for o in c.outputs}
    print(corner, got)
    if corner == "ss_100C_1v60":
        assert all(v >= 0.05 for v in got.values()), got


@pytest.mark.parametrize("corner", ALL)
def test_opensta_reads_the_committed_liberty(committed_all, corner, tmp_path):
    need("sta")
    committed = committed_all[corner]
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {committed}\n"
                   "foreach c [get_lib_cells */*] { puts \"CELL [get_full_name $c]\" }\nexit\n")
    # hang guard: OpenSTA read the library in 0.1 s (issue 12); 5 s a file, 5 s start-up
    r = guard.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                  guard.Guard("sta reads a Liberty file", 1, "files", 5.0, 5.0),
                  capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"error|warning", out, re.I), out
    got = sorted(l.split("/", 1)[1] for l in out.splitlines() if l.startswith("CELL "))
    assert got == sorted(c.name for c in CELLS), out


# --- (b) independent arc check -----------------------------------------------------------------
# Written apart from zucas.char.bench: own deck text, PWL sources, ngspice `wrdata` waveforms,
# 50 % crossings found here by linear interpolation. Conditions as the Liberty states them:
# 20-80 % input slew s is a linear ramp of s / 0.6; every output carries the grid load; the
# other pairs held complementary at the values given; delay from the switching pin's own 50 %.
ARCS = {
    # cell: (measured pin, its edge, partner pin (opposite edge) or None, output, output edge,
    #        held inputs, slew index, load index)
    "inv_1": ("A", "rise", None, "Y", "fall", {}, 2, 2),
    "dcvs_and2_1": ("A_N", "fall", "A", "X_N", "fall", {"B": 1, "B_N": 0}, 2, 1),
    "dcvs_xor2_1": ("B", "rise", "B_N", "X", "fall", {"A": 1, "A_N": 0}, 3, 2),
    # two sets of held inputs sensitise C (A, B = 1, 0 and 0, 1): the table holds the greater
    "dcvs_maj3_1": ("C", "rise", "C_N", "X", "rise", [{"A": 1, "A_N": 0, "B": 0, "B_N": 1},
                                                      {"A": 0, "A_N": 1, "B": 1, "B_N": 0}], 1, 3),
    # S selects A0 = 1 against A1 = 0: S rising takes X low (the negative_unate group of S)
    "dcvs_mux2_1": ("S", "rise", "S_N", "X", "fall", {"A0": 1, "A0_N": 0, "A1": 0, "A1_N": 1}, 0, 4),
    # three sets of held inputs sensitise B1 (A1, A2 = 0 0, 0 1, 1 0): the table holds the greatest
    "dcvs_ao21_1": ("B1_N", "fall", "B1", "X", "rise",
                    [{"A1": 0, "A1_N": 1, "A2": 0, "A2_N": 1}, {"A1": 0, "A1_N": 1, "A2": 1, "A2_N": 0},
                     {"A1": 1, "A1_N": 0, "A2": 0, "A2_N": 1}], 4, 0),
}
TOL_REL, TOL_FLOOR_NS = 0.05, 0.002


def _own_netlist(text):
    out = []
    for line in text.splitlines():
        s = line.lstrip()
        if s[:1] in "Mm" and "sky130_fd_pr__" in s:
            line = "X" + s
        out.append(line)
    return "\n".join(out) + "\n"


def _crossing(t, v, level, rising, after):
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after}")


HISTORY_NAMES = ("dc", "after")


def independent_delay(short, pin, edge, partner, out, out_edge, held, slew_ns, load_pf, work: Path,
                      corner=CORNER, history=None):
    """50 % - 50 % delay (ns) from `pin` (edge) to `out` (out_edge), by this file's own bench:
    history "dc" starts the edge from the DC operating point, "after" runs the opposite edge
    first and this one once the outputs have settled. With a list of held-input sets, or with
    history None (both histories), the greatest over them."""
    if isinstance(held, list):
        return max(independent_delay(short, pin, edge, partner, out, out_edge, h, slew_ns, load_pf,
                                     work / f"held{k}", corner, history) for k, h in enumerate(held))
    if history is None:
        return max(independent_delay(short, pin, edge, partner, out, out_edge, held, slew_ns,
                                     load_pf, work / hist, corner, hist) for hist in HISTORY_NAMES)
    need("ngspice")
    cell = BY_SHORT[short]
    section, temp, vdd = {"tt_025C_1v80": ("tt", 25, 1.8), "ss_100C_1v60": ("ss", 100, 1.6),
                          "ff_n40C_1v95": ("ff", -40, 1.95)}[corner]
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "dut.spice").write_text(_own_netlist((PEX / f"{cell.name}.spice").read_text()))
    ramp = slew_ns / 0.6
    settle = 4 + 40 * load_pf            # the outputs settle within this after a ramp
    t0 = 0.5                             # history "after": the opposite edge starts here
    t1 = 1.0 if history == "dc" else t0 + ramp + settle
    lines = ["* independent arc bench (tests/test_liberty.py)",
             f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" {section}',
             '.include "dut.spice"', f".temp {temp}", f"Vsupply vdd 0 {vdd}"]
    moves = {pin: edge}
    if partner:
        moves[partner] = "fall" if edge == "rise" else "rise"
    for p in cell.inputs:
        if p in moves:
            a, b = (0.0, vdd) if moves[p] == "rise" else (vdd, 0.0)
            if history == "dc":
                lines.append(f"Vin_{p} in_{p} 0 PWL(0 {a} {t1}n {a} {t1 + ramp:.6f}n {b})")
            else:
                lines.append(f"Vin_{p} in_{p} 0 PWL(0 {b} {t0}n {b} {t0 + ramp:.6f}n {a} "
                             f"{t1:.6f}n {a} {t1 + ramp:.6f}n {b})")
        else:
            lines.append(f"Vin_{p} in_{p} 0 {held[p] * vdd}")
    for o in cell.outputs:
        lines.append(f"Cload_{o} out_{o} 0 {load_pf}p")
    nodes = {p: f"in_{p}" for p in cell.inputs}
    nodes.update({o: f"out_{o}" for o in cell.outputs})
    nodes.update({"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"})
    lines.append("Xdut " + " ".join(nodes[p] for p in cell.ports) + f" {cell.name}")
    tstop = t1 + ramp + settle
    lines += [f".tran 1p {tstop:.4f}n", ".control", "run", "set wr_singlescale",
              f"wrdata wave.txt v(in_{pin}) v(out_{out})", ".endc", ".end", ""]
    (work / "arc.sp").write_text("\n".join(lines))
    # hang guard: one transient of at most 45000 steps of a cell, a few seconds (issue 12)
    r = guard.run(["ngspice", "-b", "arc.sp"], guard.Guard(f"independent arc bench {short}", 1,
                                                             "transients", 30.0, 10.0),
                  cwd=work, capture_output=True, text=True)
    wave = work / "wave.txt"
    assert wave.is_file(), r.stdout[-2000:] + r.stderr[-2000:]
    t, vin, vout = [], [], []
    for line in wave.read_text().splitlines():
        f = line.split()
        if len(f) == 3 and not f[0][0].isalpha():
            t.append(float(f[0]) * 1e9)
            vin.append(float(f[1]))
            vout.append(float(f[2]))
    assert len(t) > 100, f"waveform too short ({len(t)} points)"
    ti = _crossing(t, vin, vdd / 2, edge == "rise", t1 - 1e-6)
    to = _crossing(t, vout, vdd / 2, out_edge == "rise", t1 - 1e-6)
    return to - ti


def table_value(lib_path, short, pin, edge, out, out_edge, si, li):
    """The Liberty's cell_<out_edge> of pin -> out at grid point (si, li), from the timing group
    whose sense the two edges give."""
    lc = libparse.cells(libparse.parse(lib_path))[BY_SHORT[short].name]
    sense = "positive_unate" if (out_edge == edge) else "negative_unate"
    i1, i2, rows = libparse.table(libparse.timing(lc, out, pin, sense), f"cell_{out_edge}")
    assert (i1[si], i2[li]) == (SLEWS_NS[si], LOADS_PF[li])
    return float(rows[si][li])


@pytest.fixture(scope="module")
def measured(pex_dir, tmp_path_factory):
    """{(cell, corner): delay} by the independent bench, one arc per cell and corner (the
    runs side by side, one ngspice thread each)."""
    jobs = {}
    for c in ALL:
        for short, (pin, edge, partner, o, oedge, held, si, li) in ARCS.items():
            jobs[(short, c)] = (short, pin, edge, partner, o, oedge, held, SLEWS_NS[si],
                                LOADS_PF[li], tmp_path_factory.mktemp(f"arc_{short}_{c}"), c)
    with ThreadPoolExecutor(max_workers=PARALLEL) as ex:
        futs = {k: ex.submit(independent_delay, *a) for k, a in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def arc_problems(tables, measured):
    """The gate of (b): {(cell, corner): table value} against the independent bench; the
    (cell, corner) pairs outside 5 % or 2 ps (the larger), and pairs on one side only."""
    bad = sorted(set(tables) ^ set(measured))
    for k in sorted(set(tables) & set(measured)):
        if not extrema.within(measured[k], tables[k], TOL_REL, TOL_FLOOR_NS):
            bad.append(k)
    return bad


@pytest.fixture(scope="module")
def tables(committed_all):
    out = {}
    for c in ALL:
        for short, (pin, edge, partner, o, oedge, held, si, li) in ARCS.items():
            out[(short, c)] = table_value(committed_all[c], short, pin, edge, o, oedge, si, li)
    return out


def test_every_logic_cell_has_an_independent_arc():
    assert sorted(ARCS) == sorted(c.short for c in CELLS if c.outputs)


def test_one_arc_per_cell_and_corner_resimulates_within_5_percent_or_2_ps(tables, measured):
    for k in sorted(tables):
        print(f"{k[0]} at {k[1]}: table {tables[k]:.5f} ns, independent bench {measured[k]:.5f} ns")
    assert arc_problems(tables, measured) == []


@pytest.mark.parametrize("short", sorted(ARCS))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_independent_arc_check_fails_on_a_table_off_by_factor_2(tables, measured, short, factor):
    for c in ALL:
        assert arc_problems({**tables, (short, c): tables[(short, c)] * factor}, measured) == [(short, c)]


@pytest.mark.parametrize("bad", ALL)
def test_one_corner_just_past_5_percent_fails_alone(tables, measured, bad):
    """One corner's table value of one cell moved just past 5 % (and just inside) of the
    independent figure, the other corners untouched."""
    for short in ARCS:
        k = (short, bad)
        ref = measured[k]
        assert ref * TOL_REL > TOL_FLOOR_NS, "this case needs a delay where 5 % exceeds 2 ps"
        # within() takes the tolerance from the table's value: a table t is off when
        # |m - t| > 0.05 t, i.e. t < m / 1.05 or t > m / 0.95
        for t, fails in ((ref / 1.0501, True), (ref / 1.0499, False),
                         (ref / 0.9499, True), (ref / 0.9501, False)):
            assert arc_problems({**tables, k: t}, measured) == ([k] if fails else []), (k, t)


def test_independent_arc_check_fails_on_a_swapped_edge(tables, pex_dir, tmp_path):
    # The DCVS cell's rise (weak loads) and fall (tree) differ by far more than 5 %; an inverter
    # sized for equal rise and fall would not show a swapped edge, so it is not used here.
    short = "dcvs_and2_1"
    pin, edge, partner, o, oedge, held, si, li = ARCS[short]
    flip = {"rise": "fall", "fall": "rise"}
    got_other = independent_delay(short, pin, flip[edge], partner, o, flip[oedge], held, SLEWS_NS[si],
                                  LOADS_PF[li], tmp_path)
    k = (short, CORNER)
    assert arc_problems({k: tables[k]}, {k: got_other}) == [k], (got_other, tables[k])


# --- (c) greatest / least values, unequal inputs in both orders ----------------------------------
def test_largest_and_smallest_both_orders():
    assert extrema.largest([0.05, 1.6]) == 1.6 and extrema.largest([1.6, 0.05]) == 1.6
    assert extrema.smallest([0.05, 1.6]) == 0.05 and extrema.smallest([1.6, 0.05]) == 0.05
    with pytest.raises(ValueError):
        extrema.largest([])
    with pytest.raises(ValueError):
        extrema.smallest([])


def test_worst_leakage_is_the_greatest_both_orders():
    assert extrema.worst_leakage([0.2, 0.8]) == 0.8
    assert extrema.worst_leakage([0.8, 0.2]) == 0.8


def test_max_capacitance_takes_the_least_crossing_both_orders():
    loads = (0.1, 0.2, 0.4)
    early = [[0.5, 2.5, 4.0]]          # reaches 1.5 ns at 0.15 pF
    late = [[0.5, 1.0, 2.0]]           # reaches 1.5 ns at 0.3 pF
    assert extrema.max_capacitance(loads, [early, late], 1.5) == pytest.approx(0.15)
    assert extrema.max_capacitance(loads, [late, early], 1.5) == pytest.approx(0.15)
    # rows of one table (input slews) in both orders
    assert extrema.max_capacitance(loads, [early + late], 1.5) == pytest.approx(0.15)
    assert extrema.max_capacitance(loads, [late + early], 1.5) == pytest.approx(0.15)
    # none reaches the limit: the largest grid load
    assert extrema.max_capacitance(loads, [[[0.1, 0.2, 0.3]]], 1.5) == 0.4
    # past the limit at the smallest load: along the first segment, below the grid
    assert extrema.max_capacitance(loads, [[[1.6, 2.6, 3.0]]], 1.5) == pytest.approx(0.09)
    assert extrema.max_capacitance(loads, [early, [[1.6, 2.6, 3.0]]], 1.5) == pytest.approx(0.09)
    assert extrema.max_capacitance(loads, [[[1.6, 2.6, 3.0]], early], 1.5) == pytest.approx(0.09)
    with pytest.raises(ValueError):
        extrema.max_capacitance(loads, [[[1.6, 1.6, 3.0]]], 1.5)     # flat first segment
    with pytest.raises(ValueError):
        extrema.max_capacitance(loads, [[[15.0, 16.0, 17.0]]], 1.5)  # past the limit at 0 load
    with pytest.raises(ValueError):
        extrema.max_capacitance(loads[::-1], [early], 1.5)


def test_allowed_error_takes_the_larger_term_both_orders():
    # 1 % of 0.2 ns = 2 ps > 0.5 ps floor; 1 % of 0.02 ns = 0.2 ps < 0.5 ps floor
    assert extrema.allowed_error(0.2, 0.01, 0.0005) == pytest.approx(0.002)
    assert extrema.allowed_error(0.02, 0.01, 0.0005) == pytest.approx(0.0005)
    # independent check: 5 % of 1 ns = 50 ps > 2 ps; 5 % of 0.01 ns = 0.5 ps < 2 ps
    assert extrema.allowed_error(1.0, 0.05, 0.002) == pytest.approx(0.05)
    assert extrema.allowed_error(0.01, 0.05, 0.002) == pytest.approx(0.002)
    # just inside / just past each term
    assert extrema.within(1.049, 1.0, 0.05, 0.002) and not extrema.within(1.051, 1.0, 0.05, 0.002)
    assert extrema.within(0.0119, 0.01, 0.05, 0.002) and not extrema.within(0.0121, 0.01, 0.05, 0.002)
    assert extrema.within(0.951, 1.0, 0.05, 0.002) and not extrema.within(0.949, 1.0, 0.05, 0.002)
    assert extrema.within(0.0081, 0.01, 0.05, 0.002) and not extrema.within(0.0079, 0.01, 0.05, 0.002)


def test_cell_leakage_written_is_the_worst_state():
    from zucas.char import bench
    cell = BY_SHORT["inv_1"]
    for ip in ((-1e-9, -3e-9), (-3e-9, -1e-9)):      # two unequal states, in both orders
        raw = bench.RawResult(cell, liberty.get_corner(CORNER))
        raw.leak = [{"ip": ip[0], "ipb": 0.0, "v_y": 1.8}, {"ip": ip[1], "ipb": 0.0, "v_y": 0.0}]
        states, worst = liberty.leakage(raw)
        assert worst == pytest.approx(3e-9 * 1.8 * 1e9)
        assert sorted(p for _, p in states) == pytest.approx([1.8, 5.4])


# --- an XOR's two timing groups of one related pin ------------------------------------------------
_TWO = """library (t) {
  cell (c) {
    pin (X) {
      timing () { related_pin : "A"; timing_sense : %s; cell_rise (d) { values ("0.1"); } }
      timing () { related_pin : "A"; timing_sense : %s; cell_rise (d) { values ("0.2"); } }
    }
  }
}
"""


def test_two_timing_groups_of_one_pin_are_told_apart_by_sense():
    f = libparse.figures(libparse.parse_text(_TWO % ("positive_unate", "negative_unate")))
    vals = {k: v[1] for k, v in f.items() if k.endswith("values[0][0]")}
    head = "library(t)/cell(c)/pin(X)/timing[related_pin=A,timing_sense="
    assert vals == {head + "positive_unate]/cell_rise(d)/values[0][0]": 0.1,
                    head + "negative_unate]/cell_rise(d)/values[0][0]": 0.2}, vals
    # the same sense twice is a duplicate figure, never one read over the other
    with pytest.raises(libparse.LibertyError):
        libparse.figures(libparse.parse_text(_TWO % ("positive_unate", "positive_unate")))
    # a change to either group is seen by the gate
    a = libparse.parse_text(_TWO % ("positive_unate", "negative_unate"))
    b = libparse.parse_text((_TWO % ("positive_unate", "negative_unate")).replace('"0.2"', '"0.25"'))
    assert len(libparse.compare(a, b)) == 1


# --- the regeneration of this run, read instead of made again ------------------------------------
def _fake_sources(tmp_path, pex_dir):
    """Copies of the netlists and layouts a regeneration reads, and a kept 'regeneration'."""
    pex, mag = tmp_path / "pex", tmp_path / "mag"
    pex.mkdir()
    mag.mkdir()
    for c in CELLS:
        (pex / f"{c.name}.spice").write_text((pex_dir / f"{c.name}.spice").read_text())
        (mag / f"{c.name}.mag").write_text((MAG / f"{c.name}.mag").read_text())
    made = {}
    for k in ALL:
        made[k] = tmp_path / "made" / f"zucas12t__{k}.lib"
        made[k].parent.mkdir(exist_ok=True)
        made[k].write_text(f"library (zucas12t__{k}) {{ }}\n")
    return pex, mag, made


def test_a_kept_regeneration_is_read_only_in_its_own_run_from_the_same_sources(
        pex_dir, tmp_path, monkeypatch):
    pex, mag, made = _fake_sources(tmp_path, pex_dir)
    rec = tmp_path / "regen"
    monkeypatch.setenv("ZUCAS_RUN_ID", "run-1")
    liberty.write_record(made, rec, pex, mag)
    got = liberty.recorded(rec, pex, mag, list(ALL))
    assert got == {k: rec / f"zucas12t__{k}.lib" for k in ALL}
    assert got[CORNER].read_text() == made[CORNER].read_text()
    # another run, or no run id: made again
    monkeypatch.setenv("ZUCAS_RUN_ID", "run-2")
    assert liberty.recorded(rec, pex, mag, list(ALL)) is None
    monkeypatch.delenv("ZUCAS_RUN_ID")
    assert liberty.recorded(rec, pex, mag, list(ALL)) is None
    monkeypatch.setenv("ZUCAS_RUN_ID", "run-1")
    # other corners or cells than kept
    assert liberty.recorded(rec, pex, mag, [CORNER]) is None
    assert liberty.recorded(rec, pex, mag, list(ALL), cells=CELLS[:2]) is None


@pytest.mark.parametrize("damage", ["netlist", "layout", "stamp garbled", "stamp missing",
                                    "file missing"])
def test_a_kept_regeneration_is_not_read_when_anything_differs(pex_dir, tmp_path, monkeypatch,
                                                               damage):
    pex, mag, made = _fake_sources(tmp_path, pex_dir)
    rec = tmp_path / "regen"
    monkeypatch.setenv("ZUCAS_RUN_ID", "run-1")
    liberty.write_record(made, rec, pex, mag)
    assert liberty.recorded(rec, pex, mag, list(ALL)) is not None
    maj = BY_SHORT["dcvs_maj3_1"].name
    if damage == "netlist":
        p = pex / f"{maj}.spice"
        p.write_text(p.read_text().replace("w=", "w=1", 1))
    elif damage == "layout":
        p = mag / f"{maj}.mag"
        p.write_text(p.read_text() + "\n")
    elif damage == "stamp garbled":
        (rec / "stamp.json").write_text("{ not json")
    elif damage == "stamp missing":
        (rec / "stamp.json").unlink()
    else:
        (rec / f"zucas12t__{CORNER}.lib").unlink()
    assert liberty.recorded(rec, pex, mag, list(ALL)) is None


def test_the_digest_covers_the_characterisation_code():
    from zucas.char import sessions, accuracy  # noqa: F401  (importable)
    for f in ("zucas/char/bench.py", "zucas/char/liberty.py", "zucas/char/sessions.py",
              "zucas/char/corners.py", "zucas/char/extrema.py", "zucas/cells.py"):
        assert f in liberty.CODE_FILES, f
        assert (ROOT / f).is_file(), f


# --- histories: every entry is the worst over the two ---------------------------------------------
def _inv_raw(dc_fall, after_fall, dc_rise=0.2, after_rise=0.2):
    """A made-up merged result of inv_1 (every point, both histories) whose Y falls in
    `dc_fall` ns from the DC point (history 0, edge 1) and in `after_fall` ns after the
    preceding rise (history 1, edge 2); transitions and energies follow the delays."""
    from zucas.char import bench
    cell = BY_SHORT["inv_1"]
    k = liberty.get_corner(CORNER)
    V = k.vdd
    raw = bench.RawResult(cell, k, event_ids=(0,), n_points=36)
    raw.leak = [{"ip": -1e-12, "ipb": 0.0, "v_y": V}, {"ip": -2e-12, "ipb": 0.0, "v_y": 0.0}]
    for h in bench.HISTORIES:
        for si in range(len(SLEWS_NS)):
            for li in range(len(LOADS_PF)):
                m = {}
                for e in (1, 2):
                    up = bench.edge_rises(False, h, e)        # Y falls in edge 1 of history 0
                    from_dc = e == 1
                    d = (dc_rise if from_dc else after_rise) if up else (dc_fall if from_dc else after_fall)
                    m[f"m_d_a_y_{e}"] = d * 1e-9
                    m[f"m_t_y_{e}"] = 2 * d * 1e-9
                    m[f"m_q_a_{e}"] = (-1 if bench.edge_rises(True, h, e) else 1) * 2e-15 * V
                    m[f"m_v_y_{e}"] = V if up else 0.0
                    m[f"m_e_vpwr_{e}"] = -d * 1e-12 / V - LOADS_PF[li] * 1e-12 * V
                    m[f"m_e_vpb_{e}"] = 0.0
                raw.points[(0, h, si, li)] = m
    return raw


@pytest.mark.parametrize("dc,after", [(0.30, 0.40), (0.40, 0.30)])
def test_every_entry_is_the_worst_history_both_orders(dc, after):
    """Unequal histories, in both orders: cell_fall, fall_transition and fall_power written
    are the greater history's; the lesser in their place fails this test."""
    fig = liberty.figures(_inv_raw(dc, after))
    arc = fig["arcs"][("A", "Y", "negative_unate")]
    worst = max(dc, after)
    assert all(v == pytest.approx(worst) for row in arc["cell_fall"] for v in row)
    assert all(v == pytest.approx(2 * worst) for row in arc["fall_transition"] for v in row)
    assert all(v == pytest.approx(0.2) for row in arc["cell_rise"] for v in row)
    pw = fig["power"][("A", "Y")]["fall_power"]
    assert all(v == pytest.approx(worst + 0.5 * LOADS_PF[li] * 1.8 ** 2, rel=1e-9)
               for row in pw for li, v in enumerate(row))
    assert not any(v == pytest.approx(min(dc, after)) for row in arc["cell_fall"] for v in row)


def test_a_history_missing_is_refused():
    from zucas.char import bench
    raw = _inv_raw(0.3, 0.4)
    del raw.points[(0, 1, 2, 3)]
    with pytest.raises(bench.BenchError, match="history 1"):
        liberty.figures(raw)


def test_history_1_starts_from_the_dc_point_with_the_true_pin_high():
    """The deck: in history 0 the switching pin's source starts low (the DC point has it low)
    and rises in edge 1; in history 1 it starts high and falls; held pins are the same."""
    from zucas.char import bench
    cell = BY_SHORT["dcvs_and2_1"]
    text = bench.deck(cell, liberty.get_corner(CORNER), "x.spice", points=[(0, 0)],
                      event_ids=(0,), leakage=False)
    blocks = text.split("destroy all")[:2]
    assert len(blocks) == 2 and "h=0" in blocks[0] and "h=1" in blocks[1]
    pulses = [dict(re.findall(r"alter @v(\w+)\[pulse\] = \[ (\S+) ", b)) for b in blocks]
    assert pulses[0]["a"] == "0" and pulses[1]["a"] == "1.8"
    assert pulses[0]["a_n"] == "1.8" and pulses[1]["a_n"] == "0"
    assert pulses[0]["b"] == pulses[1]["b"] == "1.8" and pulses[0]["b_n"] == pulses[1]["b_n"] == "0"
    assert bench.edge_rises(True, 0, 1) and not bench.edge_rises(True, 0, 2)
    assert not bench.edge_rises(True, 1, 1) and bench.edge_rises(True, 1, 2)


# --- sessions: a share of a cell's events each, merged back ------------------------------------------
def test_the_plan_shares_each_cells_events_and_keeps_corners_apart():
    from zucas.char import bench, sessions
    plan = sessions.plan(CELLS, list(ALL))
    for c in CELLS:
        for k in ALL:
            mine = [s for s in plan if s.cell == c.short and s.corner == k]
            n = len(bench.events(c)) if c.inputs else 0
            assert sorted(e for s in mine for e in s.event_ids) == list(range(n))
            assert sum(s.leakage for s in mine) == 1
            assert all(len(s.event_ids) <= sessions.EVENTS_PER_SESSION for s in mine)
    assert len({s.name for s in plan}) == len(plan)
    assert all(s.corner in ALL for s in plan)


@pytest.mark.parametrize("damage", ["event twice", "event missing", "leakage twice",
                                    "no leakage", "other corner"])
def test_merging_sessions_refuses_a_wrong_share(damage):
    from zucas.char import bench
    cell = BY_SHORT["dcvs_and2_1"]
    k = liberty.get_corner(CORNER)

    def part(ids, leak, corner=k):
        r = bench.RawResult(cell, corner, event_ids=ids, n_points=1)
        r.leak = [{"ip": 0.0}] * (4 if leak else 0)
        r.points = {(e, h, 0, 0): {} for e in ids for h in bench.HISTORIES}
        return r
    good = [part((0,), True), part((1,), False)]
    assert bench.merge(good).event_ids == (0, 1)
    bad = {"event twice": [part((0,), True), part((0,), False)],
           "event missing": [part((0,), True)],
           "leakage twice": [part((0,), True), part((1,), True)],
           "no leakage": [part((0,), False), part((1,), False)],
           "other corner": [part((0,), True), part((1,), False, liberty.get_corner("ss_100C_1v60"))]}
    with pytest.raises(bench.BenchError):
        bench.merge(bad[damage])


def test_a_session_that_never_ends_is_stopped_by_its_guard_and_fails(pex_dir, tmp_path):
    """tests/cases/patches/deck_never_ends.patch on a copy of zucas/char/bench.py: its decks
    loop for ever. One transient's session of inv_1 must stop at its hang guard (8 x the
    idle bound of its count of work) and fail with "could not run", naming the guard."""
    import shutil
    need("ngspice")
    need("patch")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "zucas", copy / "zucas", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "cases" / "patches" / "deck_never_ends.patch"
    assert patch.read_text().startswith("DELIBERATE TEST BUG")
    r = guard.run(["patch", "-p1", "--batch", "-F0", "-i", str(patch)],
                  guard.Guard("patch deck_never_ends.patch", 1, "patches", 5.0, 0.0), cwd=copy,
                  capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    code = ("import sys; from pathlib import Path; from zucas.cells import BY_SHORT\n"
            "from zucas.char import bench, corners\n"
            "c = BY_SHORT['inv_1']\n"
            "try:\n"
            "    bench.characterise(c, corners.corner('tt_025C_1v80'), Path(sys.argv[1]),\n"
            "                       Path(sys.argv[2]), points=[(0, 0)], histories=(0,), leakage=False)\n"
            "except bench.BenchError as e:\n"
            "    print('FAILED:', e); sys.exit(3)\n"
            "print('PASSED'); sys.exit(0)\n")
    # the outer run's guard, 160 s: above the session's own guard (8 x 12 s for one transient)
    outer = guard.Guard("patched characterisation", 1, "sessions", 20.0, 0.0)
    r = guard.run([sys.executable, "-c", code, str(pex_dir / "zucas12t__inv_1.spice"),
                   str(tmp_path / "run")], outer, cwd=copy, capture_output=True, text=True,
                  env=dict(os.environ, PYTHONPATH=str(copy)))
    out = r.stdout + r.stderr
    assert r.returncode == 3, out
    assert "could not run" in out and "hang guard" in out and "1 transients" in out, out


# --- the worst history, against the independent bench -----------------------------------------------
# dcvs_maj3_1 at ss, (0.1 ns, 0.05 pF): where its two histories differ (issue 12 saw X fall 3.7 %
# slower from the DC point than after the preceding transition), the Liberty holds the slower.
HIST_CELL, HIST_CORNER, HIST_POINT = "dcvs_maj3_1", "ss_100C_1v60", (0, 0)
HIST_TOL = 0.01          # the table within 1 % of the slower history
HIST_APART = 0.02        # cases whose histories differ by more than 2 % (so 1 % tells them apart)


def history_problem(table, dc, after):
    """None when `table` lies within HIST_TOL of the slower of the two histories' delays."""
    worst = extrema.largest([dc, after])
    if abs(table - worst) <= HIST_TOL * worst:
        return None
    return f"table {table:.5f} ns, slower history {worst:.5f} ns (dc {dc:.5f}, after {after:.5f})"


@pytest.fixture(scope="module")
def history_cases(pex_dir, tmp_path_factory):
    """{pin: (dc, after)}: each pair's X fall of HIST_CELL at HIST_CORNER and HIST_POINT by the
    independent bench, the greatest over the held sets of each history."""
    from zucas.char import bench
    cell = BY_SHORT[HIST_CELL]
    si, li = HIST_POINT
    futs = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as ex:
        for t, c in cell.pairs:
            held = [dict(ev.static) for ev in bench.events(cell) if ev.pins[0][0] == t]
            work = tmp_path_factory.mktemp(f"hist_{t}")
            for h in HISTORY_NAMES:
                futs[(t, h)] = ex.submit(independent_delay, HIST_CELL, t, "fall", c, "X", "fall",
                                         held, SLEWS_NS[si], LOADS_PF[li], work / h, HIST_CORNER, h)
        return {t: tuple(futs[(t, h)].result() for h in HISTORY_NAMES) for t, _ in cell.pairs}


def test_the_liberty_holds_the_slower_history(committed_all, history_cases):
    si, li = HIST_POINT
    apart = {}
    for pin, (dc, after) in history_cases.items():
        table = table_value(committed_all[HIST_CORNER], HIST_CELL, pin, "fall", "X", "fall", si, li)
        print(f"{HIST_CELL} {pin} -> X fall at {HIST_CORNER}: table {table:.5f} ns, from the DC "
              f"point {dc:.5f} ns, after the preceding transition {after:.5f} ns")
        if abs(dc - after) > HIST_APART * max(dc, after):
            apart[pin] = (table, dc, after)
    assert apart, "no pair's histories differ by more than 2 %: this check cannot tell them apart"
    for pin, (table, dc, after) in apart.items():
        assert history_problem(table, dc, after) is None, (pin, history_problem(table, dc, after))


def test_the_history_check_fails_on_the_faster_history_both_orders(history_cases):
    (pin, (dc, after)), = [(p, v) for p, v in history_cases.items()
                           if abs(v[0] - v[1]) > HIST_APART * max(v)][:1]
    slow, fast = max(dc, after), min(dc, after)
    for a, b in ((dc, after), (after, dc)):
        assert history_problem(slow, a, b) is None
        assert history_problem(fast, a, b) is not None
        assert history_problem(slow * 1.0101, a, b) is not None
        assert history_problem(slow * 0.9899, a, b) is not None
        assert history_problem(slow * 1.0099, a, b) is None
