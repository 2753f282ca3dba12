"""Inverter sizing (the specification, section 4.1; zucas/sizing/inverter.py).

- W_T from the thesis's equation (4): each term is the kit rule value in zucas/tech.py.
- The committed result (docs/sizing_inverter.txt) against a bench written here, apart from the
  module's deck builder and measurement: one ngspice session per corner holding one complete
  FO4 bench per width (no alterparam), t_r and t_f from ngspice's own `meas`, at W_N and
  W_N +/- 0.02 um. avg t_r - avg t_f must rise through zero across W_N, and the averages at W_N
  lie within 10 % of the report's.
- The crossing finder and the transition measurement on synthetic inputs, including inputs
  that must be refused.
"""
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from zucas import guard, kit, tech
from zucas.sizing import inverter as inv

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "docs" / "sizing_inverter.txt"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDD = 1.8
DELTA_UM = 0.02          # the check's widths: W_N - DELTA, W_N, W_N + DELTA
TOL = 0.10               # averages at W_N within 10 % of the report's
SD_UM = 0.28             # end diffusion length of the synthesiser's layout (drain/source area)
# Hang guard of the bench's session, per FO4 bench in it: CPU time (user + system) measured at
# aab7be4 with scripts/guard_times.py on this file's tests: 6.5-7.7 s a corner for 3 benches
# (1.3 s a bench above 3.7 s, the smallest ngspice sessions measured, mostly start-up with the
# kit's models, taking 3.6-5.9 s).
NGSPICE_BASE_S = 10.0
BENCH_S = 3.0


# --- W_T ---------------------------------------------------------------------------------

def test_wt_terms_are_the_kit_rules():
    t = inv.wt_terms()
    R = tech.RULES
    assert t["H"].value == tech.TEMPLATE.height == tech.ROW_HEIGHT == 4.8
    assert t["PP"].value == R["poly.2"] == 0.21
    assert t["HG"].value == R["poly.8"] == 0.13
    assert t["PD"].value == round(R["licon.9"] - R["licon.8"], 3) == 0.185
    assert inv.pd_sides() == {"p": 0.185, "n": round(R["licon.14"] - R["licon.8"], 3)}
    assert t["PD"].value == max(inv.pd_sides().values())
    assert t["PH"].value == round(R["licon.1"] + 2 * R["licon.8"], 3) == 0.27
    H, PP, HG, PD, PH = (t[k].value for k in ("H", "PP", "HG", "PD", "PH"))
    assert round(H - 2 * (PP / 2 + HG + PD) - PH, 3) == 3.69
    assert inv.w_total() == 3.69


def test_w_min_is_the_synthesisers_bound():
    assert inv.w_min("n") == inv.w_min("p") == 0.63
    for kind in ("n", "p"):
        assert inv.synth_refusal(kind, 0.625) is not None      # just below: one licon
        assert inv.synth_refusal(kind, 0.63) is None
    widths = inv.sweep_widths(3.69, 0.63, 0.63)
    assert widths[0] == (0.63, 3.06) and widths[-1] == (3.06, 0.63) and len(widths) == 487
    assert all(round(a + b, 3) == 3.69 for a, b in widths)


# --- the committed report ----------------------------------------------------------------

_RES = re.compile(r"^RESULT thresholds=(\S+) wn_um=(\S+) wp_um=(\S+) wn_cross_um=(\S+) "
                  r"avg_tr_ps=(\S+) avg_tf_ps=(\S+)\s*$", re.M)
_TOT = re.compile(r"^RESULT wt_um=(\S+) wmin_n_um=(\S+) wmin_p_um=(\S+) widths=(\d+) "
                  r"chosen=(\S+)\s*$", re.M)


def committed(text):
    """{thresholds: {wn, wp, cross, tr, tf}} and {wt, chosen} from a report's RESULT lines;
    a missing, repeated or unreadable line raises AssertionError."""
    assert re.search(r"^command: python -m zucas\.sizing\.inverter ", text, re.M), "no command line"
    assert re.search(r"^commit: \S", text, re.M), "no commit line"
    out = {}
    for m in _RES.finditer(text):
        try:
            vals = [float(x) for x in m.groups()[1:]]
        except ValueError:
            raise AssertionError(f"unreadable result line {m.group(0)!r}") from None
        assert m.group(1) not in out, f"two result lines for {m.group(1)}"
        out[m.group(1)] = dict(zip(("wn", "wp", "cross", "tr", "tf"), vals))
    assert set(out) == {"10-90", "20-80"}, f"result lines for {sorted(out)}, want 10-90 and 20-80"
    tot = _TOT.findall(text)
    assert len(tot) == 1, f"{len(tot)} W_T result lines"
    try:
        head = {"wt": float(tot[0][0]), "widths": int(tot[0][3]), "chosen": tot[0][4]}
    except ValueError:
        raise AssertionError(f"unreadable W_T result line {tot[0]!r}") from None
    assert head["chosen"] == "20-80"
    for th, r in out.items():
        assert abs(r["wn"] + r["wp"] - head["wt"]) < 1e-9, f"{th}: W_N + W_P != W_T"
        assert inv.on_grid(r["wn"]), f"{th}: W_N {r['wn']} off the grid"
        assert abs(r["wn"] - r["cross"]) <= inv.GRID / 2 + 1e-9, f"{th}: W_N not the nearest grid width"
    return out, head


def check_against_report(sim, ref):
    """sim: {wn: (avg t_r ps, avg t_f ps)} at W_N - d, W_N, W_N + d (sorted keys); ref: the
    report's 20-80 entry. Raises AssertionError when the check fails."""
    lo, mid, hi = sorted(sim)
    d_lo = sim[lo][0] - sim[lo][1]
    d_hi = sim[hi][0] - sim[hi][1]
    assert d_lo < 0 < d_hi, (f"avg t_r - avg t_f is {d_lo:.3f} ps at W_N = {lo} and {d_hi:.3f} ps "
                             f"at {hi}: it must rise through zero (a wider nfet falls faster)")
    tr, tf = sim[mid]
    for name, got, want in (("avg t_r", tr, ref["tr"]), ("avg t_f", tf, ref["tf"])):
        assert abs(got - want) <= TOL * want, (f"{name} at W_N = {mid}: {got:.3f} ps here, "
                                               f"{want:.3f} ps in the report (> {TOL:.0%} apart)")


def bench_deck(section, pairs):
    """One bench per (W_N, W_P), each with its own supply; written apart from the module."""
    lines = [f"* independent FO4 inverter bench, {section}",
             f".lib {kit.model_lib(AssertionError)} {section}",
             ".temp 25"]
    meas = []
    for k, (wn, wp) in enumerate(pairs):
        lines += [f".subckt inv{k} a y p g",
                  f"xn y a g g sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn * SD_UM:.6f} "
                  f"as={wn * SD_UM:.6f} pd={2 * (wn + SD_UM):.6f} ps={2 * (wn + SD_UM):.6f}",
                  f"xp y a p p sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp * SD_UM:.6f} "
                  f"as={wp * SD_UM:.6f} pd={2 * (wp + SD_UM):.6f} ps={2 * (wp + SD_UM):.6f}",
                  f".ends inv{k}",
                  f"vp{k} p{k} 0 {VDD}",
                  f"vs{k} s{k} 0 pwl(0 0 0.1n 0 0.2n {VDD} 1.6n {VDD} 1.7n 0)",
                  f"xa{k} s{k} a{k} p{k} 0 inv{k}",
                  f"xb{k} a{k} b{k} p{k} 0 inv{k}",
                  f"xd{k} b{k} o{k} p{k} 0 inv{k}"]
        for i in range(4):
            lines.append(f"xf{k}_{i} o{k} f{k}_{i} p{k} 0 inv{k}")
            for j in range(4):
                lines.append(f"xg{k}_{i}_{j} f{k}_{i} g{k}_{i}_{j} p{k} 0 inv{k}")
        lo, hi = 0.2 * VDD, 0.8 * VDD
        meas += [f"meas tran tf{k} trig v(o{k}) val={hi} fall=1 targ v(o{k}) val={lo} fall=1",
                 f"meas tran tr{k} trig v(o{k}) val={lo} rise=1 targ v(o{k}) val={hi} rise=1",
                 f"meas tran vl{k} find v(o{k}) at=1.59n",
                 f"meas tran vh{k} find v(o{k}) at=3.09n"]
    keys = [f"{x}{k}" for k in range(len(pairs)) for x in ("tf", "tr", "vl", "vh")]
    lines += [".control", "tran 1p 3.1n"] + meas
    lines += ['echo "IND ' + " ".join(f"{x}=$&{x}" for x in keys) + '"', ".endc", ".end", ""]
    return "\n".join(lines)


def run_bench(section, pairs, work):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: this test cannot run, and that is a failure"
    wd = Path(work) / section
    wd.mkdir(parents=True)
    (wd / ".spiceinit").write_text("set num_threads=1\n")
    (wd / "b.sp").write_text(bench_deck(section, pairs))
    r = guard.run([exe, "-b", "b.sp"], guard.Guard(f"ngspice FO4 benches at {section}", len(pairs),
                                                   "benches", BENCH_S, NGSPICE_BASE_S),
                  cwd=wd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    lines = [l for l in log.splitlines() if l.startswith("IND ")]
    assert len(lines) == 1, f"{section}: {len(lines)} result lines; log tail:\n{log[-2000:]}"
    vals = {}
    for tok in lines[0].split()[1:]:
        k, _, v = tok.partition("=")
        try:
            vals[k] = float(v)
        except ValueError:
            raise AssertionError(f"{section}: measurement {k} failed ({v!r})") from None
    out = []
    for k in range(len(pairs)):
        assert vals[f"vl{k}"] < 0.01 * VDD and vals[f"vh{k}"] > 0.99 * VDD, f"{section}: not settled"
        assert vals[f"tr{k}"] > 0 and vals[f"tf{k}"] > 0
        out.append((vals[f"tr{k}"] * 1e12, vals[f"tf{k}"] * 1e12))
    return out


def test_committed_result_on_an_independent_bench(tmp_path):
    assert REPORT.is_file(), f"missing {REPORT}"
    res, head = committed(REPORT.read_text())
    assert head["wt"] == inv.w_total() == 3.69
    ref = res["20-80"]
    wns = [round(ref["wn"] + s * DELTA_UM, 3) for s in (-1, 0, 1)]
    pairs = [(w, round(head["wt"] - w, 3)) for w in wns]
    with ThreadPoolExecutor(max_workers=2) as ex:
        per = dict(zip(CORNERS, ex.map(lambda c: run_bench(c, pairs, tmp_path), CORNERS)))
    sim = {w: tuple(float(np.mean([per[c][i][e] for c in CORNERS])) for e in (0, 1))
           for i, w in enumerate(wns)}
    check_against_report(sim, ref)


def test_report_gate_refuses_bad_input():
    text = REPORT.read_text()
    committed(text)
    line = next(l for l in text.splitlines() if l.startswith("RESULT thresholds=20-80"))
    with pytest.raises(AssertionError):                      # removed
        committed(text.replace(line + "\n", ""))
    with pytest.raises(AssertionError):                      # garbled
        committed(text.replace(line, re.sub(r"avg_tr_ps=\S+", "avg_tr_ps=nan?", line)))
    with pytest.raises(AssertionError):                      # repeated
        committed(text.replace(line, line + "\n" + line))
    with pytest.raises(AssertionError):                      # W_N not the nearest grid width
        committed(text.replace(line, re.sub(r"wn_cross_um=\S+", "wn_cross_um=0.5", line)))


def test_report_check_limits():
    ref = {"tr": 100.0, "tf": 100.0}
    ok = {0.88: (95.0, 105.0), 0.9: (100.0, 100.0), 0.92: (105.0, 95.0)}
    check_against_report(ok, ref)
    for f in (1.099, 0.901):                                 # just inside 10 %
        check_against_report({**ok, 0.9: (100 * f, 100.0)}, ref)
        check_against_report({**ok, 0.9: (100.0, 100 * f)}, ref)
    for f in (1.101, 0.899, 2.0, 0.5):                       # just past 10 %, a factor 2
        with pytest.raises(AssertionError):
            check_against_report({**ok, 0.9: (100 * f, 100.0)}, ref)
        with pytest.raises(AssertionError):
            check_against_report({**ok, 0.9: (100.0, 100 * f)}, ref)
    swapped = {w: (b, a) for w, (a, b) in ok.items()}        # t_r and t_f swapped
    with pytest.raises(AssertionError):
        check_against_report(swapped, ref)
    with pytest.raises(AssertionError):                      # no sign change
        check_against_report({**ok, 0.92: (99.0, 100.0)}, ref)


# --- crossing finder ---------------------------------------------------------------------

W = [round(0.63 + 0.005 * k, 3) for k in range(487)]


def test_crossing_rise_below_then_above():
    w = np.array(W)
    rise, fall = 40 + 30 * w ** 2, 90 / w               # unequal curves; root of 30w^3+40w-90
    root = [r.real for r in np.roots([30, 0, 40, -90]) if abs(r.imag) < 1e-12][0]
    x = inv.find_crossing(W, rise, fall)
    assert x.direction == 1
    assert abs(x.w - root) < 0.005 / 10
    assert W[x.index] == min(W, key=lambda v: abs(v - root))


def test_crossing_rise_above_then_below():
    w = np.array(W)
    x = inv.find_crossing(W, 200 - 50 * w, 60 + 20 * w)   # cross at w = 2
    assert x.direction == -1 and abs(x.w - 2.0) < 1e-9 and W[x.index] == 2.0


def test_crossing_on_a_grid_point():
    d = [-2.0, -1.0, 0.0, 1.0]
    x = inv.find_crossing([1.0, 1.005, 1.01, 1.015], d, [0.0] * 4)
    assert x.w == 1.01 and x.index == 2 and x.direction == 1


@pytest.mark.parametrize("rise,fall", [
    ([50, 51, 52, 53], [40, 41, 42, 43]),              # never cross, rise above
    ([40, 41, 42, 43], [50, 49, 48, 47]),              # never cross, rise below
    ([-1.0, 0.0, -1.0, -2.0], [0, 0, 0, 0]),           # touch, no sign change
    ([-1.0, 1.0, -1.0, 1.0], [0, 0, 0, 0]),            # three crossings
])
def test_crossing_refused(rise, fall):
    with pytest.raises(inv.CrossingError):
        inv.find_crossing([1.0, 1.005, 1.01, 1.015], rise, fall)


def test_crossing_outside_the_range_is_refused():
    w = np.array(W)
    # the curves would cross at W_N = 0.6, just below the sweep: never an end point
    with pytest.raises(inv.CrossingError):
        inv.find_crossing(W, 50 + 10 * (w - 0.6), 50 - 10 * (w - 0.6))
    # and just above the sweep's end
    with pytest.raises(inv.CrossingError):
        inv.find_crossing(W, 50 + 10 * (w - 3.065), 50 - 10 * (w - 3.065))


@pytest.mark.parametrize("rise", [
    [1.0, None, 3.0, 4.0], [1.0, float("nan"), 3.0, 4.0], [1.0, "abc", 3.0, 4.0],
    [1.0, 2.0, 3.0], [1.0, float("inf"), 3.0, 4.0]])
def test_crossing_garbled_or_missing(rise):
    with pytest.raises(inv.CrossingError):
        inv.find_crossing([1.0, 1.005, 1.01, 1.015], rise, [2.5] * 4)


def test_crossing_widths_must_increase():
    with pytest.raises(inv.CrossingError):
        inv.find_crossing([1.0, 1.01, 1.005, 1.015], [1, 2, 3, 4], [2.5] * 4)


def _fake_results(rise, fall):
    widths = [(w, round(3.69 - w, 3)) for w in (1.0, 1.005, 1.01, 1.015)]
    out = {}
    for c in CORNERS:
        r = inv.CornerResult(c, widths, 0.0)
        for a, b in zip(rise, fall):
            m = {"tr": a * 1e-12, "tf": b * 1e-12, "in_r": 1e-11, "in_f": 1e-11}
            r.meas.append({th: dict(m) for th in inv.THRESHOLDS})
        out[c] = r
    return out


def test_analyse_takes_the_nearest_grid_width():
    res = inv.analyse(_fake_results([50, 51, 52, 53], [52.4, 51.6, 50.8, 50.0]), 3.69)
    r = res["20-80"]
    assert r.wn == 1.005 and r.wp == 2.685 and 1.005 < r.crossing.w < 1.0075


def test_analyse_refuses_the_wrong_direction():
    # t_r - t_f falling as W_N grows: a wider nfet would fall slower (swapped edges)
    with pytest.raises(inv.SizingError):
        inv.analyse(_fake_results([53, 52, 51, 50], [50.0, 50.8, 51.6, 52.4]), 3.69)


# --- transition measurement --------------------------------------------------------------

def _ramp(t0, t1, rising, v=VDD, n=2001, end=3e-9):
    t = np.linspace(0, end, n)
    x = np.clip((t - t0) / (t1 - t0), 0, 1) * v
    return t, (x if rising else v - x)


def test_transition_on_a_ramp():
    t, v = _ramp(1e-9, 2e-9, True)
    assert abs(inv.transition_time(t, v, 0, 3e-9, VDD, 0.1, 0.9, True) - 0.8e-9) < 1e-15
    assert abs(inv.transition_time(t, v, 0, 3e-9, VDD, 0.2, 0.8, True) - 0.6e-9) < 1e-15
    t, v = _ramp(1e-9, 2e-9, False)
    assert abs(inv.transition_time(t, v, 0, 3e-9, VDD, 0.2, 0.8, False) - 0.6e-9) < 1e-15


def test_transition_swapped_thresholds_fail():
    t, v = _ramp(1e-9, 2e-9, True)
    for lo, hi in ((0.9, 0.1), (0.8, 0.2), (0.5, 0.5), (0.0, 0.8), (0.2, 1.0)):
        with pytest.raises(inv.MeasureError):
            inv.transition_time(t, v, 0, 3e-9, VDD, lo, hi, True)


def test_transition_wrong_edge_fails():
    t, v = _ramp(1e-9, 2e-9, False)
    with pytest.raises(inv.MeasureError):
        inv.transition_time(t, v, 0, 3e-9, VDD, 0.2, 0.8, True)


def test_transition_settling_limit():
    t, v = _ramp(1e-9, 2e-9, True)
    for f, ok in ((0.991, True), (0.989, False)):            # 1 % of VDD: just inside, just past
        w = np.where(t > 2e-9, VDD * f, v)
        if ok:
            inv.transition_time(t, w, 0, 3e-9, VDD, 0.2, 0.8, True)
        else:
            with pytest.raises(inv.MeasureError):
                inv.transition_time(t, w, 0, 3e-9, VDD, 0.2, 0.8, True)
    for f, ok in ((0.009, True), (0.011, False)):            # the start, likewise
        w = np.where(t < 1e-9, VDD * f, v)
        if ok:
            inv.transition_time(t, w, 0, 3e-9, VDD, 0.2, 0.8, True)
        else:
            with pytest.raises(inv.MeasureError):
                inv.transition_time(t, w, 0, 3e-9, VDD, 0.2, 0.8, True)


def test_transition_glitch_fails():
    t, v = _ramp(1e-9, 2e-9, True)
    v = v.copy()
    v[(t > 1.5e-9) & (t < 1.55e-9)] = 0.1 * VDD           # dips back below 20 % mid-edge
    with pytest.raises(inv.MeasureError):
        inv.transition_time(t, v, 0, 3e-9, VDD, 0.2, 0.8, True)


def test_transition_garbled_samples_fail():
    t, v = _ramp(1e-9, 2e-9, True)
    v = v.copy()
    v[1500] = np.nan
    with pytest.raises(inv.MeasureError):
        inv.transition_time(t, v, 0, 3e-9, VDD, 0.2, 0.8, True)
    with pytest.raises(inv.MeasureError):                      # empty window
        inv.transition_time(t, v, 4e-9, 5e-9, VDD, 0.2, 0.8, True)


def _wave_text():
    t = np.linspace(0, inv.tstop_ns() * 1e-9, 50)
    rows = [" ".join(inv.WAVE_COLUMNS)] + [f"{x:.6e} 0.0 1.8" for x in t]
    return "\n".join(rows) + "\n"


def test_read_wave_refuses_bad_files(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(_wave_text())
    t, a, b = inv.read_wave(p)
    assert len(t) == 50
    with pytest.raises(inv.MeasureError):
        inv.read_wave(tmp_path / "missing.txt")
    lines = _wave_text().splitlines()
    for bad in (["time v(dut_in) v(out)"] + lines[1:],          # columns swapped
                lines[:10] + ["1e-10 0.0 garbled"] + lines[11:],
                lines[:10] + ["1e-10 0.0"] + lines[11:],
                lines[:-5]):                                     # cut short of tstop
        p.write_text("\n".join(bad) + "\n")
        with pytest.raises(inv.MeasureError):
            inv.read_wave(p)


# --- the session log ---------------------------------------------------------------------

def _zw(i, wn, wp):
    return (f"ZW i={i} n_dut={wn * 1e-6:.6E} p_dut={wp * 1e-6:.6E} n_c1={wn * 1e-6:.6E} "
            f"p_c2={wp * 1e-6:.6E} n_l1={wn * 1e-6:.6E} p_m44={wp * 1e-6:.6E}")


def test_session_log_widths_checked():
    widths = [(0.9, 2.79), (0.905, 2.785)]
    good = "\n".join(_zw(i, a, b) for i, (a, b) in enumerate(widths))
    inv._check_widths(good, widths, "tt")
    bad_logs = [
        _zw(0, 0.9, 2.79),                                          # a width missing
        _zw(1, 0.905, 2.785) + "\n" + _zw(0, 0.9, 2.79),            # out of order
        good.replace("p_m44=2.785000E-06", "p_m44=2.790000E-06"),   # a load not resized
        good.replace("n_dut=9.050000E-07", "n_dut=9.050000E-07?"),  # garbled
        good.replace("n_dut=9.050000E-07", "n_dut=$&@m.xdut"),      # probe not expanded
    ]
    for log in bad_logs:
        with pytest.raises(inv.SizingError):
            inv._check_widths(log, widths, "tt")


def test_session_log_errors_refused(tmp_path):
    inv._check_log("Note: Simulation executed from .control section", "tt", tmp_path)
    for line in ("Error: no such vector out", "Error on line 12 :", "ERROR: unknown model",
                 "could not find a valid modelname", "Unable to find definition of model",
                 "vector v(out) not found"):
        with pytest.raises(inv.SizingError):
            inv._check_log(line, "tt", tmp_path)


def test_inv_1_is_drawn_at_the_reported_widths():
    """cells/inv_1.spice holds the widths the report names as drawn (the grid width nearest
    the 20-80 % crossing that the synthesiser lays out)."""
    m = re.search(r"^\s*drawn: W_N = ([0-9.]+) um, W_P = ([0-9.]+) um", REPORT.read_text(), re.M)
    assert m, "no drawn line in the report"
    src = (ROOT / "cells" / "inv_1.spice").read_text()
    wn = float(re.search(r"^XN0 .*?\bw=([0-9.]+)", src, re.M).group(1))
    wp = float(re.search(r"^XP0 .*?\bw=([0-9.]+)", src, re.M).group(1))
    assert (wn, wp) == (float(m.group(1)), float(m.group(2)))
