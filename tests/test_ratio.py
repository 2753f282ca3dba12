"""Ratio check (the specification, sections 4.2 and 9.2): every DCVS cell, extracted with
parasitics, switches at ss, 1.60 V, -40 C and 100 C with its inputs slewed at 3.2 ns, with no
load and with 0.05 pF on both outputs, within the time the report states; its margin (the
largest load-width factor that still flips, to 0.01, the least over the loads and
temperatures) is at least 1.5, and every figure equals the committed report
docs/ratio_margin.txt.

Planted, per DCVS cell (tests/cases/patches/upsize_loads_past_margin.txt, on a copy of the
extracted netlist): the loads upsized to just past the recorded least margin fail the check, in
the least case; at the recorded margin every case passes. The least over the cases is tested on
made-up verdicts with each case alone the lowest. The report's figures are compared with this
file's own bench (own deck, own walk, own reading of the waveforms). The check's own levels (90 %
and 10 % of VPWR) get a value just past each, on each side; a hang guard hit, a missing
netlist, a garbled deck and a missing measurement fail."""
import bisect
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from zucas import guard
from zucas.cells import CELLS
from zucas.char import ratio
from tooling import views_guard

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PEX = os.path.join(ROOT, "build", "pex")
DCVS = [c for c in CELLS if c.pairs]
PATCH = os.path.join(ROOT, "tests", "cases", "patches", "upsize_loads_past_margin.txt")
RECORD = os.path.join(ROOT, "docs", "ratio_margin.txt")


@pytest.fixture(scope="module")
def pex_dir():
    need = [os.path.join(PEX, f"{c.name}.spice") for c in DCVS]
    if not all(os.path.isfile(p) for p in need):
        guard.run(["make", "-s", "views"], views_guard(), cwd=ROOT, check=True)
    return PEX


def netlist(pex_dir, cell):
    return open(os.path.join(pex_dir, f"{cell.name}.spice")).read()


# ---- the committed report, read by this file's own parser ----

_CELL = re.compile(r"^(zucas12t__\w+): ratio margin ([0-9]+\.[0-9]{2})x, least at (.+); "
                   r"at least 1\.5 required: (met|NOT MET)$")
_CASE = re.compile(r"^  load (none|[0-9.]+ pF), (-?[0-9]+) C: ([0-9]+\.[0-9]{2})x "
                   r"\(first factor tried that fails: [^)]+\)$")
_HEAD = {"command": re.compile(r"^command: python -m zucas\.char\.ratio .+$"),
         "commit": re.compile(r"^commit: [0-9a-f]{40}$"),
         "loads": re.compile(r"^loads, on both outputs \(X and X_N\): (.+)$"),
         "time": re.compile(r"^time allowed for a flip: ([0-9.]+) ns; a step flips when, "
                            r"\1 ns after the start of its input ramp, X and X_N are at the "
                            r"cell's function: at or above 90 % of VPWR for a 1, at or below "
                            r"10 % for a 0$"),
         "hold": re.compile(r"^inputs: .*; each vector held ([0-9.]+) ns$"),
         "corner": re.compile(r"^corner: ss models, VPWR 1\.60 V, at -40 C and 100 C$")}


def _load(text):
    return 0.0 if text == "none" else float(text.split()[0])


def read_record(path=RECORD):
    """{"head": {key: match}, "cells": {cell name: {"margin", "least", "cases": {(load pF,
    temp C): margin}}}}. Fails (AssertionError) when the report is missing, a head line is
    missing, a line under a cell is not a case line, a cell lacks a case of ratio.CASES, or
    its margin and least cases are not the least of its case lines."""
    assert os.path.isfile(path), f"missing report {path}"
    lines = open(path).read().splitlines()
    head = {}
    for key, rx in _HEAD.items():
        hits = [rx.match(l) for l in lines if rx.match(l)]
        assert len(hits) == 1, f"{path}: no single {key} line"
        head[key] = hits[0]
    cells, cur = {}, None
    for l in lines:
        m = _CELL.match(l)
        if m:
            cur = cells.setdefault(m.group(1), {"margin": float(m.group(2)), "cases": {},
                                                "least": m.group(3), "met": m.group(4)})
            continue
        if l.startswith("  "):
            m = _CASE.match(l)
            assert m and cur is not None, f"{path}: unparsed line {l!r}"
            cur["cases"][(_load(m.group(1)), float(m.group(2)))] = float(m.group(3))
        elif l.startswith("zucas12t__"):
            raise AssertionError(f"{path}: unparsed line {l!r}")
        else:
            cur = None
    for name, c in cells.items():
        assert set(c["cases"]) == set(ratio.CASES), f"{path}: {name} cases {sorted(c['cases'])}"
        low = min(c["cases"].values())
        assert c["margin"] == low, f"{path}: {name} margin {c['margin']} is not the least {low}"
        want = "; ".join(ratio.case_name(k) for k in ratio.CASES if c["cases"][k] == low)
        assert c["least"] == want, f"{path}: {name} least at {c['least']!r}, cases say {want!r}"
        assert (c["met"] == "met") == (low >= 1.5), f"{path}: {name} verdict {c['met']}"
    return {"head": head, "cells": cells}


def differences(cell, by_case, record):
    """Where the computed margins and the record differ (empty: none)."""
    rec = record["cells"].get(cell.name)
    if rec is None:
        return [f"{cell.name} not in the record"]
    out = [f"{ratio.case_name(c)}: computed {r.margin:.2f}, recorded {rec['cases'][c]:.2f}"
           for c, r in by_case.items() if abs(r.margin - rec["cases"][c]) > 1e-6]
    low = min(r.margin for r in by_case.values())
    if abs(low - rec["margin"]) > 1e-6:
        out.append(f"least: computed {low:.2f}, recorded {rec['margin']:.2f}")
    return out


def least_case(record, cell):
    rec = record["cells"][cell.name]
    return next(c for c in ratio.CASES if rec["cases"][c] == rec["margin"])


def patch_step(path=PATCH):
    lines = open(path).read().splitlines()
    assert lines[0].startswith("# DELIBERATE TEST BUG")
    return float(next(l.split()[1] for l in lines if l.startswith("pfet_w_factor_past_margin")))


def upsize(text, k):
    """Copy of an extracted netlist with every pfet's w times k."""
    out, n = [], 0
    for line in text.splitlines():
        if "sky130_fd_pr__pfet_01v8" in line:
            line, c = re.subn(r"\bw=([0-9.]+)", lambda m: f"w={float(m.group(1)) * k:.6g}", line)
            n += c
        out.append(line)
    assert n == 2, "expected two pfet loads"
    return "\n".join(out) + "\n"


# ---- the check on every DCVS cell ----

@pytest.fixture(scope="module")
def margins(pex_dir, tmp_path_factory):
    out, lines = {}, ratio.report_head("pytest tests/test_ratio.py (its own run)",
                                        ratio.git_commit())
    for cell in DCVS:
        m, by_case = ratio.margin(cell, netlist(pex_dir, cell),
                                  str(tmp_path_factory.mktemp(cell.short)))
        out[cell.short] = (m, by_case)
        lines += ratio.report_cell(cell, by_case)
    os.makedirs(os.path.join(ROOT, "build", "reports"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "reports", "ratio_margin.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return out


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_dcvs_cell_flips_with_margin_at_least_1_5(cell, margins):
    m, by_case = margins[cell.short]
    assert m >= 1, f"{cell.name} does not flip at ss with 3.2 ns slews: {by_case}"
    assert ratio.meets_min_margin(m), f"{cell.name}: ratio margin {m} < {ratio.MIN_MARGIN}"


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_margin_equals_the_recorded_one(cell, margins):
    assert not differences(cell, margins[cell.short][1], read_record())


def test_record_states_the_loads_and_the_time():
    head = read_record()["head"]
    loads = [_load(x.strip().split(" (")[0]) for x in head["loads"].group(1).split(",")]
    assert loads == list(ratio.LOADS_PF) and {0.0, 0.05} <= set(loads)
    assert float(head["time"].group(1)) == ratio.FLIP_NS
    assert float(head["hold"].group(1)) > ratio.FLIP_NS


def test_cases_cover_both_loads_at_both_temperatures():
    assert set(ratio.CASES) == {(l, t) for l in (0.0, 0.05) for t in (-40.0, 100.0)}


def _garble(text, how):
    lines = text.splitlines()
    case = next(i for i, l in enumerate(lines) if l.startswith("  load "))
    if how == "case line dropped":
        del lines[case]
    elif how == "figure unreadable":
        lines[case] = re.sub(r": [0-9.]+x", ": x.yzx", lines[case])
    elif how == "least not the least":
        i = next(i for i, l in enumerate(lines) if _CELL.match(l))
        lines[i] = re.sub(r"margin [0-9.]+x", "margin 9.99x", lines[i])
    elif how == "time line dropped":
        lines = [l for l in lines if not l.startswith("time allowed")]
    elif how == "loads line dropped":
        lines = [l for l in lines if not l.startswith("loads, on both")]
    elif how == "stray line":
        lines.insert(case, "  something else")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["missing", "case line dropped", "figure unreadable",
                                 "least not the least", "time line dropped",
                                 "loads line dropped", "stray line"])
def test_record_missing_or_garbled_fails(how, tmp_path):
    p = tmp_path / "ratio_margin.txt"
    if how != "missing":
        p.write_text(_garble(open(RECORD).read(), how))
    with pytest.raises(AssertionError):
        read_record(str(p))


def test_record_that_differs_fails():
    """One case's figure 0.01 off (each case in turn), and the least 0.01 off: a difference."""
    rec = read_record()
    for cell in DCVS:
        same = {c: ratio.CaseResult(margin=v) for c, v in rec["cells"][cell.name]["cases"].items()}
        assert not differences(cell, same, rec)
        for c in ratio.CASES:
            off = dict(same)
            off[c] = ratio.CaseResult(margin=same[c].margin + 0.01)
            assert differences(cell, off, rec), (cell.name, c)
        assert differences(cell, same, {"cells": {}})


# ---- planted: loads just past the least margin ----

@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_loads_just_past_the_margin_fail_and_at_it_pass(cell, pex_dir, tmp_path):
    rec = read_record()
    m = rec["cells"][cell.name]["margin"]
    worst = least_case(rec, cell)
    text = netlist(pex_dir, cell)
    k = round(m + patch_step(), 2)
    past = ratio.verdicts(cell, upsize(text, k), str(tmp_path / "past"), (1,), cases=(worst,))
    assert ratio.combine(past, (1,)) == 0, f"loads x{k:.2f} still flip in the least case: {past}"
    inside = ratio.verdicts(cell, upsize(text, m), str(tmp_path / "inside"), (1,))
    assert ratio.combine(inside, (1,)) == 1, f"loads x{m:.2f} do not flip: {inside}"


# ---- the report's figures against this file's own bench ----

SPEC_VDD, SPEC_SLEW_NS = 1.60, 3.2          # the specification, section 4.2 (ss)
TRUTH = {"dcvs_and2_1": lambda v: v["A"] & v["B"],
         "dcvs_xor2_1": lambda v: v["A"] ^ v["B"],
         "dcvs_maj3_1": lambda v: int(v["A"] + v["B"] + v["C"] >= 2),
         "dcvs_mux2_1": lambda v: v["A1"] if v["S"] else v["A0"],
         "dcvs_ao21_1": lambda v: (v["A1"] & v["A2"]) | v["B1"]}
NEAR = 0.03       # the own bench must flip at the recorded figure - NEAR and fail at + NEAR


def own_walk(cell):
    """True-rail vectors in Gray-code order; from each, each pair flipped and back."""
    names = [t for t, _ in cell.pairs]
    n, seq = len(names), []
    for i in range(2 ** n):
        g = i ^ (i >> 1)
        seq.append(g)
        for j in range(n):
            seq += [g ^ (1 << j), g]
    return [{p: (g >> j) & 1 for j, p in enumerate(names)} for g in seq]


def own_bench(cell, text, temp_c, runs, hold_ns, read_ns, work):
    """{(load pF, k): every step's outputs at level read_ns after its ramp starts} at one
    temperature, from a deck written here: each run a copy of the netlist with the pfets' w
    times k and the load on both outputs, through the walk own_walk."""
    from zucas import kit
    walk = own_walk(cell)
    ramp = SPEC_SLEW_NS / 0.6
    ports = next(l.split()[2:] for l in text.splitlines() if l.lower().startswith(".subckt"))
    d = [f"* own ratio bench {cell.name}", f'.lib "{kit.model_lib()}" ss', f".temp {temp_c}",
         ".options method=gear reltol=1e-4", f"vdd vdd 0 {SPEC_VDD}"]
    for t, c in cell.pairs:
        for pin, inv in ((t, 0), (c, 1)):
            lvl = [SPEC_VDD * (v[t] ^ inv) for v in walk]
            pts = [f"0 {lvl[0]}"]
            for i in range(1, len(walk)):
                pts += [f"{i * hold_ns}n {lvl[i - 1]}", f"{i * hold_ns + ramp:.4f}n {lvl[i]}"]
            d.append(f"v_{pin} n_{pin} 0 pwl({' '.join(pts)})")
    outs = []
    for j, (load_pf, k) in enumerate(runs):
        d.append(upsize(text, k).replace(f".subckt {cell.name} ", f".subckt own{j} ", 1))
        nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0",
                 "X": f"x{j}", "X_N": f"xn{j}"}
        d.append(f"xc{j} " + " ".join(nodes.get(p, f"n_{p}") for p in ports) + f" own{j}")
        if load_pf:
            d += [f"cx{j} x{j} 0 {load_pf}p", f"cxn{j} xn{j} 0 {load_pf}p"]
        outs += [f"x{j}", f"xn{j}"]
    t_end = len(walk) * hold_ns
    d += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.05n {t_end}n",
          "wrdata own.txt " + " ".join(f"v({o})" for o in outs), "quit", ".endc", ".end"]
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (work / "own.sp").write_text("\n".join(d) + "\n")
    # hang guard: the same kind of work as the check's sessions (cells through 20 ns steps)
    g = guard.Guard(f"own ratio bench {cell.name} {temp_c} C", len(runs) * len(walk),
                    "cell-steps", ratio.GUARD_UNIT_S, ratio.GUARD_BASE_S)
    guard.run(["ngspice", "-b", "own.sp"], g, cwd=work, capture_output=True,
              stdin=subprocess.DEVNULL)
    assert (work / "own.txt").is_file(), "own bench wrote no waveform"
    rows = [list(map(float, l.split())) for l in (work / "own.txt").read_text().splitlines()[1:]]
    assert rows and len(rows[0]) == 1 + len(outs), "own bench wrote no waveform"
    times = [r[0] for r in rows]

    def at(t, col):
        lo = max(bisect.bisect_right(times, t) - 1, 0)
        a, b = rows[lo], rows[min(lo + 1, len(rows) - 1)]
        f = 0 if b[0] == a[0] else (t - a[0]) / (b[0] - a[0])
        return a[col] + f * (b[col] - a[col])

    got = {}
    for j, run in enumerate(runs):
        ok = True
        for i, v in enumerate(walk):
            t = (i * hold_ns + read_ns) * 1e-9
            x = TRUTH[cell.short](v)
            for col, want in ((1 + 2 * j, x), (2 + 2 * j, 1 - x)):
                val = at(t, col)
                ok &= val >= 0.9 * SPEC_VDD if want else val <= 0.1 * SPEC_VDD
        got[run] = ok
    return got


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_recorded_margins_against_an_own_bench(cell, pex_dir, tmp_path):
    """Every load and temperature: the own bench flips at the recorded figure - NEAR and not
    at + NEAR. A figure off by a factor of 2 fails, and so do two cases' figures exchanged
    (two loads, or two temperatures) when they differ by more than 2 NEAR."""
    rec = read_record()
    hold = float(rec["head"]["hold"].group(1))
    read = float(rec["head"]["time"].group(1))
    cases = rec["cells"][cell.name]["cases"]
    want = {t: {} for t in ratio.TEMPS_C}
    for (load, temp), m in cases.items():
        assert m < ratio.MAX_FACTOR, f"{cell.name} {load} pF {temp} C: no margin below the cap"
        want[temp][(load, round(m - NEAR, 2))] = True
        want[temp][(load, round(m + NEAR, 2))] = False
    with ThreadPoolExecutor(max_workers=2) as ex:      # one session per temperature
        got = {t: ex.submit(own_bench, cell, netlist(pex_dir, cell), t, list(w), hold, read,
                            tmp_path / f"T{t:g}") for t, w in want.items()}
        got = {t: f.result() for t, f in got.items()}
    bad = [f"{load} pF, {t:g} C, x{k}: own bench {'flips' if got[t][(load, k)] else 'fails'}"
           for t, w in want.items() for (load, k), ok in w.items() if got[t][(load, k)] != ok]
    assert not bad, f"{cell.name}: " + "; ".join(bad)


# ---- the verdict logic on made-up verdicts ----

def test_margin_limit_just_past_each_side():
    assert ratio.meets_min_margin(1.5)
    assert not ratio.meets_min_margin(1.49)
    assert ratio.meets_min_margin(1.51)


@pytest.mark.parametrize("want,frac,ok", [
    (1, 0.9, True), (1, 0.899, False), (1, 0.901, True),
    (0, 0.1, True), (0, 0.101, False), (0, 0.099, True)])
def test_levels_just_past_each_side(want, frac, ok):
    assert ratio.judge(want, frac * ratio.VDD) is ok


@pytest.mark.parametrize("bad", ratio.CASES, ids=ratio.case_name)
def test_one_case_failing_fails_the_verdict(bad):
    """Each case (each load, each temperature) alone failing a factor while the others pass."""
    f = (1, 2)
    every = {c: {1: True, 2: True} for c in ratio.CASES}
    assert ratio.combine(every, f) == 2
    assert ratio.combine({**every, bad: {1: False, 2: True}}, f) == 0
    assert ratio.combine({**every, bad: {1: True, 2: False}}, f) == 1


def test_a_factor_passing_after_one_that_fails_does_not_count():
    c = ratio.CASES[0]
    assert ratio.combine({c: {1: False, 2: True}}, (1, 2)) == 0


def _fake_runs(monkeypatch, limits):
    def fake(cell_, text, case, factors, workdir):
        return {k: k <= limits[case] + 1e-9 for k in factors}
    monkeypatch.setattr(ratio, "run", fake)


@pytest.mark.parametrize("low", ratio.CASES, ids=ratio.case_name)
def test_the_margin_is_the_least_over_the_cases(low, monkeypatch, tmp_path):
    """Each case alone the lowest (2.37) while the others flip up to 3.05, and the other way
    round (each case alone the highest): the margin is the least and names its case; the
    report's line says so."""
    cell = DCVS[0]
    for lo_, hi_ in ((2.37, 3.05), (3.05, 2.37)):
        limits = {c: (lo_ if c == low else hi_) for c in ratio.CASES}
        _fake_runs(monkeypatch, limits)
        m, by_case = ratio.margin(cell, "", str(tmp_path))
        assert m == 2.37, (limits, m)
        assert {c: r.margin for c, r in by_case.items()} == limits
        cases = ratio.least(by_case)[1]
        assert cases == ([low] if lo_ < hi_ else [c for c in ratio.CASES if c != low])
        line = ratio.report_cell(cell, by_case)[0]
        assert f"ratio margin 2.37x, least at {'; '.join(map(ratio.case_name, cases))};" in line


def test_margin_search_ends(monkeypatch, tmp_path):
    cell = DCVS[0]
    monkeypatch.setattr(ratio, "run", lambda c, x, case, fs, w: {k: k <= 0.5 for k in fs})
    assert ratio.margin(cell, "", str(tmp_path))[0] == 0
    monkeypatch.setattr(ratio, "run", lambda c, x, case, fs, w: {k: True for k in fs})
    assert ratio.margin(cell, "", str(tmp_path))[0] == ratio.MAX_FACTOR


# ---- what cannot run fails ----

def test_netlist_without_loads_is_refused():
    cell = DCVS[0]
    with pytest.raises(ratio.RatioError):
        ratio.scale_loads(f".subckt {cell.name} A\n.ends\n", cell.name, 2, "x")
    with pytest.raises(ratio.RatioError):
        ratio.scale_loads(".subckt other A\n.ends\n", cell.name, 2, "x")
    with pytest.raises(ratio.RatioError):
        ratio.scale_loads("", cell.name, 2, "x")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ratio.RatioError, match="missing netlist"):
        ratio.main(["--pex", str(tmp_path), "--work", str(tmp_path / "w"),
                    "--report", str(tmp_path / "r.txt"), DCVS[0].short])
    assert not (tmp_path / "r.txt").exists()


def test_garbled_netlist_fails(tmp_path):
    cell = DCVS[0]
    # a garbled deck gives no value at all and must raise, not pass
    garbled = (f".subckt {cell.name} {' '.join(cell.ports)}\nXP1 X X_N VPWR VPB "
               f"sky130_fd_pr__pfet_01v8 w=0.64 l=0.15\nthis is not spice\n.ends\n")
    with pytest.raises(ratio.RatioError):
        ratio.run(cell, garbled, ratio.CASES[0], (1,), str(tmp_path))


def test_one_missing_measurement_fails():
    cell = DCVS[0]
    vecs = ratio.flip_walk(cell)
    vals = {f"s{i}_{o}_k1p00".lower(): 0.0 for i in range(len(vecs) + 1) for o in cell.outputs}
    ratio.judge_session(cell, vecs, (1,), vals)
    for key in list(vals):
        less = {k: v for k, v in vals.items() if k != key}
        with pytest.raises(ratio.RatioError, match=key):
            ratio.judge_session(cell, vecs, (1,), less)


def test_guard_is_sized_from_the_count_of_work():
    cell = DCVS[-1]
    vecs = ratio.flip_walk(cell)
    g = ratio.session_guard(cell, ratio.CASES[0], (1, 2, 3), vecs)
    assert g.units == 3 * (len(vecs) + 1)
    assert g.limit_s == 8 * (ratio.GUARD_BASE_S + g.units * ratio.GUARD_UNIT_S)


def test_guard_hit_fails(monkeypatch, tmp_path, pex_dir):
    """A guard of a few milliseconds stops a real session: "could not run", naming it."""
    monkeypatch.setattr(ratio, "GUARD_BASE_S", 0.001)
    monkeypatch.setattr(ratio, "GUARD_UNIT_S", 0.0)
    cell = DCVS[0]
    with pytest.raises(ratio.RatioError, match="could not run: ngspice ratio session .*hang guard"):
        ratio.run(cell, netlist(pex_dir, cell), ratio.CASES[0], (1,), str(tmp_path))


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(ratio.RatioError):
        ratio.deck(DCVS[0], "", 25.0, 0.05, (1,))


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_the_walk_takes_every_single_pair_flip_once(cell):
    """Every complementary vector, and from each every flip of one pair, exactly once; each
    step flips one pair only (so that each tree path pulls down from every vector that
    leads to it)."""
    w = ratio.flip_walk(cell)
    n = len(cell.pairs)
    key = [tuple(v[t] for t, _ in cell.pairs) for v in w]
    assert all(v[c] == 1 - v[t] for v in w for t, c in cell.pairs)
    steps = [(key[i], key[(i + 1) % len(key)]) for i in range(len(key))]
    assert all(sum(a != b for a, b in zip(x, y)) == 1 for x, y in steps)
    assert len(steps) == n * 2 ** n == len(set(steps))


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_the_own_walk_takes_every_single_pair_flip(cell):
    w = own_walk(cell)
    key = [tuple(sorted(v.items())) for v in w]
    steps = {(key[i], key[i + 1]) for i in range(len(key) - 1)}
    assert all(sum(a != b for a, b in zip(x, y)) == 1 for x, y in steps)
    assert len(steps) == len(cell.pairs) * 2 ** len(cell.pairs)


def test_deck_reads_each_step_the_stated_time_after_its_ramp():
    cell = DCVS[0]
    vecs = ratio.flip_walk(cell)
    assert ratio.read_times(vecs)[1:] == [i * ratio.STEP_NS + ratio.FLIP_NS
                                          for i in range(1, len(vecs) + 1)]
    assert ratio.STEP_NS > ratio.FLIP_NS > ratio.RAMP_NS
