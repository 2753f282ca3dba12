"""Inverter sizing (the specification, section 4.1; the thesis, section 3.1.3).

    python -m zucas.sizing.inverter --report R.txt --plot R.png --work DIR

W_T, the width the 12-track template leaves for both devices, comes from the thesis's equation
(4) with the project's rule values (zucas/tech.py). W_N is swept on the 0.005 um grid from
W_min (the least width the synthesiser draws with two licons a contact) to W_T - W_min, with
W_P = W_T - W_N. Bench (the thesis's FO4 bench, schematic level): an ideal ramp drives two
inverters of the swept size, then the device under test (DUT), which drives four copies, each
loaded by four more. One ngspice session per corner (tt ss ff sf fs), one thread, the widths
stepped inside it with `alterparam` / `reset`; at most two sessions at a time. t_r and t_f of
the DUT's output are read from its waveform at 10-90 % and 20-80 %; averaged over the five
corners; the crossing of the averages gives W_N. A measurement that fails is an error.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zucas import guard, kit, tech
from zucas.char.corners import SLEW_HI, SLEW_LO
from zucas.synth import contract, s1_parse, s5_place

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss", "ff", "sf", "fs")   # sections of the kit's combined model library
VDD = 1.8
TEMP_C = 25.0
L_UM = tech.RULES["poly.1a"]               # 0.15 um, the only gate length the layout draws
GRID = tech.GRID_UM
NFET, PFET = tech.NFET, tech.PFET
# thresholds as fractions of VDD; the library's slews are 20-80 % (the specification, section 7)
THRESHOLDS = {"10-90": (0.1, 0.9), "20-80": (SLEW_LO, SLEW_HI)}
LIBRARY_THRESHOLDS = "20-80"
THESIS_WN_WP = (0.88, 2.81)                # the thesis, section 5.1 (comparison only)
# the thesis, section 5.1, Tabla 6 (ps, its bench, at 0.88/2.81 um): corner -> (t_r, t_f)
THESIS_TABLE_6 = {"tt": (124.1033, 119.9666), "ff": (96.91158, 97.44748),
                  "ss": (168.8683, 154.2748), "fs": (107.6150, 124.7381),
                  "sf": (160.9117, 123.0885)}

# Bench timing. Edge 1: the source rises at T0 (the DUT's output falls); edge 2: the source
# falls at T0 + HALF (the DUT's output rises). Each edge is measured in its own window.
T0_NS = 0.1
RAMP_NS = 0.1              # 0-100 % ramp of the ideal source
HALF_NS = 1.5              # window per edge
TSTEP_PS = 2.0             # ngspice's largest time step (tran tstep; no tmax given)
SETTLE_TOL = 0.01          # a node must start and end each window within 1 % of VDD of its rail
MAX_PARALLEL = 2           # ngspice sessions at a time (at most two cores)
# Hang guard of a corner's session (zucas/guard.py), per transient (one a width pair). CPU time
# (user + system) measured at aab7be4 with scripts/guard_times.py on run_corner("tt", ...) with
# the first 1 and 8 widths of the sweep: 4.1 s and 7.0 s (0.41 s a transient above 3.7 s);
# the smallest ngspice sessions measured, mostly start-up with the kit's models: 3.6-5.9 s.
NGSPICE_BASE_S = 10.0
TRANSIENT_S = 0.8
# Hang guard of `ngspice -v` and of each git command: measured as above, 0.0 s each.
QUICK_S = 5.0
W_MIN_SEARCH_STEPS = 200   # grid steps searched above the kit's least width for W_min

# Source/drain length of a device's end diffusion in the synthesiser's layout: contact column
# pitch plus diffusion past the contact's centre, less half the gate (0.23 + 0.125 - 0.075).
SD_LEN_UM = tech.um(s5_place.COL + s5_place.END - s5_place.GATE_HALF)

WAVE_COLUMNS = ("time", "v(out)", "v(dut_in)")
PLOT_ZOOM_UM = 0.1


class SizingError(RuntimeError):
    pass


class MeasureError(SizingError):
    pass


class CrossingError(SizingError):
    pass


# --- W_T: the thesis's equation (4) ------------------------------------------------------

@dataclass(frozen=True)
class Term:
    symbol: str
    value: float      # um
    rule: str         # rule names (zucas/tech.py RULES) or template field it comes from
    note: str


def pd_sides():
    """Poly contact pad's poly edge to diffusion, per side: the kit's spacing from a licon on
    poly to the diffusion less the pad's poly enclosure of that licon (licon.8)."""
    R = tech.RULES
    return {"p": round(R["licon.9"] - R["licon.8"], 3), "n": round(R["licon.14"] - R["licon.8"], 3)}


def wt_terms():
    R = tech.RULES
    pd = pd_sides()
    return {
        "H": Term("H", tech.TEMPLATE.height, "TEMPLATE.height",
                  f"row height, {tech.N_TRACKS} tracks x {tech.TRACK_PITCH_Y} um"),
        "PP": Term("PP", R["poly.2"], "poly.2", "poly spacing (half of it at each row edge)"),
        "HG": Term("HG", R["poly.8"], "poly.8", "poly extension past diffusion (gate end cap)"),
        "PD": Term("PD", max(pd.values()), "licon.9 - licon.8",
                   f"poly contact pad to p diffusion: {R['licon.9']} - {R['licon.8']} = {pd['p']}; "
                   f"on the n side licon.14 - licon.8 = {R['licon.14']} - {R['licon.8']} = "
                   f"{pd['n']} would do; the equation applies the larger on both sides, as the "
                   f"thesis does"),
        "PH": Term("PH", round(R["licon.1"] + 2 * R["licon.8"], 3), "licon.1 + 2 licon.8",
                   f"poly contact pad height: a {R['licon.1']} um licon with {R['licon.8']} um of "
                   f"poly above and below (the specification, section 3.3)"),
    }


def w_total(terms=None):
    t = terms or wt_terms()
    H, PP, HG, PD, PH = (t[k].value for k in ("H", "PP", "HG", "PD", "PH"))
    return round(H - 2 * (PP / 2 + HG + PD) - PH, 3)


# --- W_min: the synthesiser's bound ------------------------------------------------------

DRAW_STEPS = 10            # grid steps tried each side of the crossing for a drawable inv_1


def drawn_widths(wn, wt, steps=DRAW_STEPS):
    """(W_N, reason): the grid W_N nearest `wn` (then the narrower of two equally near) for
    which the synthesiser lays out inv_1 with W_P = wt - W_N, and why the widths nearer the
    crossing were not laid out ("" when wn itself is). Raises SizingError when none within
    `steps` grid steps is."""
    from zucas.cells import BY_SHORT
    from zucas.synth import build
    import tempfile
    cell = BY_SHORT["inv_1"]
    src = (ROOT / "cells" / "inv_1.spice").read_text()
    why = []
    for k in [0] + [d for i in range(1, steps + 1) for d in (-i, i)]:
        w_n = round(wn + k * GRID, 3)
        w_p = round(wt - w_n, 3)
        text = re.sub(r"(XN0 .*? w=)[0-9.]+", rf"\g<1>{w_n:g}", src)
        text = re.sub(r"(XP0 .*? w=)[0-9.]+", rf"\g<1>{w_p:g}", text)
        with tempfile.TemporaryDirectory() as d:
            Path(d, "inv_1.spice").write_text(text)
            try:
                build.mag_text("inv_1", d)
            except (build.SynthesisError, ValueError) as e:
                why.append(f"{w_n:g}/{w_p:g} um: {str(e).splitlines()[0][:160]}")
                continue
        return w_n, "; ".join(why)
    raise SizingError(f"no inv_1 within {steps} grid steps of W_N = {wn} um is laid out: {why}")

def synth_refusal(kind, w):
    """None if the synthesiser's input contract (zucas/synth/contract.py) takes a lone `kind`
    ("n"/"p") device of width w um at L = 0.15 um, else its reason."""
    d = s1_parse.Device("M1", kind, "X", "A", "VGND" if kind == "n" else "VPWR",
                        contract.BODY[kind], w, L_UM)

    def fail(problem, device=None):
        raise contract.InputError("probe", problem)
    try:
        contract._devices(s1_parse.Netlist("probe", (), (d,)), fail)
    except contract.InputError as e:
        return e.problem
    except ValueError as e:          # seen at n 0.945 and 0.975 um (three narrow fingers)
        return f"the contract's checks raise ValueError ({e}) instead of refusing it by name"
    return None


def on_grid(w):
    return abs(w / GRID - round(w / GRID)) < 1e-6


def w_min(kind):
    """The least width on the grid, at or above the kit's least width, that the synthesiser
    draws (two licons on each contact)."""
    k0 = math.ceil(round(contract.kit_limits()["w_min"] / GRID, 6))
    for k in range(k0, k0 + W_MIN_SEARCH_STEPS + 1):
        w = round(k * GRID, 3)
        if synth_refusal(kind, w) is None:
            return w
    raise SizingError(f"no {kind} width from {k0 * GRID:.3f} um in {W_MIN_SEARCH_STEPS} grid steps "
                      "is taken by the synthesiser")


def sweep_widths(wt, wmin_n, wmin_p):
    """[(W_N, W_P)] on the grid, W_N from wmin_n to wt - wmin_p."""
    for w in (wt, wmin_n, wmin_p):
        if not on_grid(w):
            raise SizingError(f"{w} um is off the {GRID} um grid")
    k0, k1 = round(wmin_n / GRID), round((wt - wmin_p) / GRID)
    if k1 < k0 + 1:
        raise SizingError(f"W_T = {wt} um leaves no sweep: W_N from {wmin_n} to {wt - wmin_p} um")
    return [(round(k * GRID, 3), round(wt - k * GRID, 3)) for k in range(k0, k1 + 1)]


def refused_runs(kind, widths):
    """Runs of consecutive widths (sorted) the synthesiser refuses: [(first, last)]."""
    runs, cur = [], None
    for w in sorted(widths):
        if synth_refusal(kind, w) is not None:
            cur = [w, w] if cur is None else [cur[0], w]
        elif cur is not None:
            runs.append(tuple(cur))
            cur = None
    if cur is not None:
        runs.append(tuple(cur))
    return runs


# --- the bench ---------------------------------------------------------------------------

def _dev(name, kind_model, d, g, s, b, w):
    return (f"{name} {d} {g} {s} {b} {kind_model} w={{{w}}} l={L_UM} ad={{{w}*{SD_LEN_UM}}} "
            f"as={{{w}*{SD_LEN_UM}}} pd={{2*({w}+{SD_LEN_UM})}} ps={{2*({w}+{SD_LEN_UM})}}")


def load_names():
    """Instance names of the DUT's four loads and their sixteen loads."""
    return [f"XL{i}" for i in range(1, 5)], [f"XM{i}{j}" for i in range(1, 5) for j in range(1, 5)]


def wave_name(i):
    return f"waves/w{i:04d}.txt"


def tstop_ns():
    return T0_NS + 2 * HALF_NS


def windows_ns():
    """(edge 1 window, edge 2 window) in ns."""
    return (T0_NS, T0_NS + HALF_NS), (T0_NS + HALF_NS, T0_NS + 2 * HALF_NS)


def deck(section, widths, model_lib):
    """Text of one corner's session: every (W_N, W_P) of `widths` in turn."""
    wn0, wp0 = widths[0]
    first, second = load_names()
    L = [f"* zucas inverter sizing bench, corner {section} (generated by zucas.sizing.inverter)",
         f'.lib "{model_lib}" {section}',
         f".temp {TEMP_C:g}",
         f".param wn={wn0:.3f} wp={wp0:.3f}",
         ".subckt zinv a y vpwr vgnd",
         _dev("XMN", NFET, "y", "a", "vgnd", "vgnd", "wn"),
         _dev("XMP", PFET, "y", "a", "vpwr", "vpwr", "wp"),
         ".ends zinv",
         f"VDD vdd 0 {VDD:g}",
         f"VIN in 0 PULSE(0 {VDD:g} {T0_NS:g}n {RAMP_NS:g}n {RAMP_NS:g}n "
         f"{HALF_NS - RAMP_NS:g}n {2 * HALF_NS:g}n)",
         "XC1 in c1 vdd 0 zinv",
         "XC2 c1 dut_in vdd 0 zinv",
         "XDUT dut_in out vdd 0 zinv"]
    for i, x in enumerate(first, 1):
        L.append(f"{x} out l{i} vdd 0 zinv")
    for x in second:
        L.append(f"{x} l{x[2]} m{x[2:]} vdd 0 zinv")
    L += [".save v(out) v(dut_in)",
          ".control",
          "set wr_singlescale",
          "set wr_vecnames"]
    probe = {"n_dut": f"@m.xdut.xmn.m{NFET}[w]", "p_dut": f"@m.xdut.xmp.m{PFET}[w]",
             "n_c1": f"@m.xc1.xmn.m{NFET}[w]", "p_c2": f"@m.xc2.xmp.m{PFET}[w]",
             "n_l1": f"@m.xl1.xmn.m{NFET}[w]", "p_m44": f"@m.xm44.xmp.m{PFET}[w]"}
    for i, (wn, wp) in enumerate(widths):
        L += [f"alterparam wn={wn:.3f}",
              f"alterparam wp={wp:.3f}",
              "reset",
              f"tran {TSTEP_PS:g}p {tstop_ns():g}n",
              f'echo "ZW i={i} ' + " ".join(f"{k}=$&{v}" for k, v in probe.items()) + '"',
              f"wrdata {wave_name(i)} v(out) v(dut_in)",
              "destroy all"]
    L += [".endc", ".end", ""]
    return "\n".join(L)


# --- measurement -------------------------------------------------------------------------

def _crossings(t, v, level):
    """Times where v crosses `level` going up and going down (linear between samples)."""
    above = v >= level
    up = np.nonzero(~above[:-1] & above[1:])[0]
    down = np.nonzero(above[:-1] & ~above[1:])[0]

    def at(k):
        return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return [at(k) for k in up], [at(k) for k in down]


def transition_time(t, v, t0, t1, vdd, lo, hi, rising, tol=SETTLE_TOL):
    """lo-hi transition time (fractions of vdd) of the one edge of v in the window [t0, t1]:
    v must start and end the window on its rails (within tol * vdd) and cross each threshold
    exactly once, in the edge's direction. Anything else raises MeasureError."""
    if not (0.0 < lo < hi < 1.0):
        raise MeasureError(f"thresholds {lo}-{hi}: the low threshold must lie below the high "
                           "one, both strictly between 0 and 1 of VDD")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and voltage differ in length")
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 3:
        raise MeasureError(f"fewer than 3 samples in the window {t0:.4g}..{t1:.4g} s")
    tt, vv = t[sel], v[sel]
    if not (np.all(np.isfinite(tt)) and np.all(np.isfinite(vv))):
        raise MeasureError("non-finite sample in the window")
    if np.any(np.diff(tt) <= 0):
        raise MeasureError("time does not increase in the window")
    a, b = (0.0, vdd) if rising else (vdd, 0.0)
    edge = "rising" if rising else "falling"
    if abs(vv[0] - a) > tol * vdd:
        raise MeasureError(f"{edge} edge: starts the window at {vv[0]:.4g} V, not at {a:g} V")
    if abs(vv[-1] - b) > tol * vdd:
        raise MeasureError(f"{edge} edge: ends the window at {vv[-1]:.4g} V, not settled at {b:g} V")
    times = {}
    for name, f in (("low", lo), ("high", hi)):
        up, down = _crossings(tt, vv, f * vdd)
        want, other = (up, down) if rising else (down, up)
        if len(want) != 1 or other:
            raise MeasureError(f"{edge} edge: {len(up)} upward and {len(down)} downward crossings "
                               f"of the {name} threshold ({f:g} VDD); a clean edge has one")
        times[name] = want[0]
    d = times["high"] - times["low"] if rising else times["low"] - times["high"]
    if not d > 0:
        raise MeasureError(f"{edge} edge: transition time {d:.4g} s is not positive")
    return float(d)


def read_wave(path):
    """(time, v(out), v(dut_in)) arrays of one wrdata file; any unparsed line raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing waveform {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(WAVE_COLUMNS):
        raise MeasureError(f"{path}: header {lines[0] if lines else ''!r}, expected "
                           f"{' '.join(WAVE_COLUMNS)}")
    rows = []
    for no, line in enumerate(lines[1:], 2):
        f = line.split()
        try:
            if len(f) != 3:
                raise ValueError
            rows.append([float(x) for x in f])
        except ValueError:
            raise MeasureError(f"{path}:{no}: unparsed line {line!r}") from None
    if len(rows) < 10:
        raise MeasureError(f"{path}: {len(rows)} samples")
    a = np.array(rows)
    if abs(a[-1, 0] - tstop_ns() * 1e-9) > 1e-15 + 1e-6 * tstop_ns() * 1e-9:
        raise MeasureError(f"{path}: ends at {a[-1, 0]:.6g} s, not at tstop {tstop_ns()} ns")
    return a[:, 0], a[:, 1], a[:, 2]


def measure_wave(path):
    """{thresholds: {"tr", "tf", "in_r", "in_f"}} in s for one width: t_r and t_f of the DUT's
    output and of its input (the chain's output)."""
    t, out, din = read_wave(path)
    (a0, a1), (b0, b1) = ((x * 1e-9 for x in w) for w in windows_ns())
    res = {}
    for th, (lo, hi) in THRESHOLDS.items():
        res[th] = {"tf": transition_time(t, out, a0, a1, VDD, lo, hi, rising=False),
                   "tr": transition_time(t, out, b0, b1, VDD, lo, hi, rising=True),
                   "in_r": transition_time(t, din, a0, a1, VDD, lo, hi, rising=True),
                   "in_f": transition_time(t, din, b0, b1, VDD, lo, hi, rising=False)}
    return res


# --- sessions ----------------------------------------------------------------------------

@dataclass
class CornerResult:
    section: str
    widths: list
    seconds: float
    meas: list = field(default_factory=list)   # per width: measure_wave() result

    def series(self, th, key):
        return np.array([m[th][key] for m in self.meas])


_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror\s*:|can't find|could not find|unable to "
                         r"find|not found|unknown|no such", re.I)


def _check_log(log, section, workdir):
    bad = [l for l in log.splitlines() if _ERROR_LINE.search(l)]
    if bad:
        raise SizingError(f"{section}: ngspice reported: {bad[0].strip()!r} "
                          f"({len(bad)} such lines; see {workdir / 'deck.sp.log'})")


_ZW = re.compile(r"^ZW i=(\d+)((?: \w+=\S+)+)\s*$")


def _check_widths(log, widths, section):
    """Every width's echo line is there, in order, and the DUT, the chain and the loads carry
    the widths asked for."""
    seen = []
    for line in log.splitlines():
        if not line.startswith("ZW"):
            continue
        m = _ZW.match(line)
        if not m:
            raise SizingError(f"{section}: unparsed width line {line!r}")
        i = int(m.group(1))
        if i != len(seen) or i >= len(widths):
            raise SizingError(f"{section}: width line {i} out of order")
        wn, wp = widths[i]
        for kv in m.group(2).split():
            k, v = kv.split("=", 1)
            want = wn if k.startswith("n_") else wp
            try:
                got = float(v) * 1e6
            except ValueError:
                raise SizingError(f"{section}: width {k} unreadable ({v!r}) in {line!r}") from None
            if abs(got - want) > 1e-6:
                raise SizingError(f"{section}: {k} is {got:.6g} um, asked for {want} um")
        seen.append(i)
    if len(seen) != len(widths):
        raise SizingError(f"{section}: {len(seen)} of {len(widths)} widths came back")


def _git(args):
    """stdout of `git ARGS` in ROOT; a git stopped by its hang guard raises SizingError."""
    return guard.run(["git"] + args, guard.Guard("git " + " ".join(args), 1, "git commands",
                                                 QUICK_S, 0),
                     error=SizingError, cwd=ROOT, capture_output=True, text=True).stdout


def git_commit():
    if shutil.which("git") is None:
        return "unknown (git is not on PATH)"
    try:
        head = _git(["rev-parse", "HEAD"]).strip()
        dirty = _git(["status", "--porcelain"])
    except OSError as e:
        return f"unknown ({e})"
    if not head:
        return "unknown (git rev-parse gave nothing)"
    files = [l[3:] for l in dirty.splitlines() if l.strip()]
    return f"{head}, with uncommitted changes to: {' '.join(files)}" if files else head


def ngspice_version():
    exe = shutil.which("ngspice")
    if not exe:
        raise SizingError("ngspice is not on PATH")
    r = guard.run([exe, "-v"], guard.Guard("ngspice -v", 1, "runs", QUICK_S, 0),
                  error=SizingError, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    m = re.search(r"ngspice-\S+", r.stdout + r.stderr)
    if not m:
        raise SizingError("ngspice -v printed no version")
    return m.group(0)


def run_corner(section, widths, work, model_lib):
    """One ngspice session for one corner; returns its CornerResult."""
    if section not in CORNERS:
        raise SizingError(f"unknown corner {section!r}; known: {' '.join(CORNERS)}")
    exe = shutil.which("ngspice")
    if not exe:
        raise SizingError("ngspice is not on PATH")
    wd = Path(work) / section
    if wd.exists():
        shutil.rmtree(wd)             # no waveform of an earlier run may be read
    (wd / "waves").mkdir(parents=True)
    (wd / ".spiceinit").write_text("set num_threads=1\n")
    (wd / "deck.sp").write_text(deck(section, widths, model_lib))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    hang = guard.Guard(f"ngspice inverter sweep at {section}", len(widths), "transients",
                       TRANSIENT_S, NGSPICE_BASE_S)
    t = time.monotonic()
    r = guard.run([exe, "-b", "deck.sp"], hang, error=SizingError, cwd=wd, capture_output=True,
                  text=True, env=env, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - t
    log = r.stdout + r.stderr
    (wd / "deck.sp.log").write_text(log)
    if r.returncode != 0:
        raise SizingError(f"{section}: ngspice exited {r.returncode}; see {wd / 'deck.sp.log'}")
    _check_log(log, section, wd)
    _check_widths(log, widths, section)
    res = CornerResult(section, list(widths), seconds)
    for i, (wn, _) in enumerate(widths):
        try:
            res.meas.append(measure_wave(wd / wave_name(i)))
        except MeasureError as e:
            raise MeasureError(f"{section}, W_N = {wn} um: {e}") from None
    return res


def run_all(widths, work, corners=CORNERS, parallel=MAX_PARALLEL):
    model_lib = kit.model_lib()
    with ThreadPoolExecutor(max_workers=parallel) as ex:
        futs = {c: ex.submit(run_corner, c, widths, work, model_lib) for c in corners}
        return {c: f.result() for c, f in futs.items()}


# --- the crossing ------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    w: float           # interpolated crossing
    index: int         # index of the grid width nearest the crossing
    direction: int     # +1: rise - fall goes from below zero to above it as w grows


def find_crossing(widths, rise, fall):
    """Where rise - fall changes sign over increasing `widths`. Exactly one sign change is a
    crossing; none, or more than one, or a missing or non-finite value raises CrossingError."""
    n = len(widths)
    if n < 2 or len(rise) != n or len(fall) != n:
        raise CrossingError(f"{n} widths, {len(rise)} rise and {len(fall)} fall values")
    try:
        w = np.array(widths, dtype=float)
        d = np.array(rise, dtype=float) - np.array(fall, dtype=float)
    except (TypeError, ValueError) as e:
        raise CrossingError(f"unreadable value: {e}") from None
    if not (np.all(np.isfinite(w)) and np.all(np.isfinite(d))):
        bad = [i for i in range(n) if not (np.isfinite(w[i]) and np.isfinite(d[i]))]
        raise CrossingError(f"missing or non-finite value at width index {bad[0]}")
    if np.any(np.diff(w) <= 0):
        raise CrossingError("widths do not increase")
    nz = [i for i in range(n) if d[i] != 0]
    changes = [(i, j) for i, j in zip(nz, nz[1:]) if (d[i] < 0) != (d[j] < 0)]
    if not changes:
        raise CrossingError(f"the curves do not cross between {w[0]:g} and {w[-1]:g}: "
                            f"rise - fall runs from {d[0]:.4g} to {d[-1]:.4g}")
    if len(changes) > 1:
        raise CrossingError(f"the curves cross {len(changes)} times, near "
                            + ", ".join(f"{w[i]:g}" for i, _ in changes))
    i, j = changes[0]
    if j == i + 1:
        x = w[i] + (0 - d[i]) * (w[j] - w[i]) / (d[j] - d[i])
    else:                               # zeros in between: their middle
        x = (w[i + 1] + w[j - 1]) / 2
    k = min(range(i, j + 1), key=lambda m: (abs(w[m] - x), abs(d[m]), m))
    return Crossing(float(x), k, 1 if d[i] < 0 else -1)


@dataclass
class Result:
    th: str
    crossing: Crossing
    wn: float
    wp: float
    avg_tr: np.ndarray
    avg_tf: np.ndarray


def analyse(results, wt):
    """Per thresholds: the crossing of the five-corner averages."""
    cs = list(results.values())
    widths = cs[0].widths
    for c in cs:
        if c.widths != widths:
            raise SizingError(f"{c.section}: widths differ from {cs[0].section}'s")
    wn = [a for a, _ in widths]
    out = {}
    for th in THRESHOLDS:
        tr = np.mean([c.series(th, "tr") for c in cs], axis=0)
        tf = np.mean([c.series(th, "tf") for c in cs], axis=0)
        x = find_crossing(wn, tr, tf)
        if x.direction != 1:
            raise SizingError(f"{th}: avg t_r - avg t_f falls as W_N grows; a wider nfet must "
                              "make the fall faster (edges swapped?)")
        w = wn[x.index]
        out[th] = Result(th, x, w, round(wt - w, 3), tr, tf)
    return out


# --- report and plot ---------------------------------------------------------------------

def _ps(s):
    return s * 1e12


def synth_notes(widths):
    """Report lines on the swept widths the synthesiser refuses (computed before the sessions)."""
    L = []
    for kind, ws in (("n", [a for a, _ in widths]), ("p", [b for _, b in widths])):
        runs = refused_runs(kind, ws)
        txt = ", ".join(f"{a:.3f}-{b:.3f} um" if a != b else f"{a:.3f} um" for a, b in runs[:2])
        if len(runs) > 2:
            rest = [w for w in ws if runs[2][0] - 1e-9 <= w <= runs[-1][1] + 1e-9
                    and synth_refusal(kind, w) is not None]
            txt += (f"; then {len(rest)} more widths between {runs[2][0]:.3f} and "
                    f"{runs[-1][1]:.3f} um (in {len(runs) - 2} runs)")
        L.append(f"     {kind}: {txt or 'none'}")
        crash = [w for w in ws if (synth_refusal(kind, w) or "").startswith("the contract's")]
        if crash:
            L.append(f"     ({kind} {', '.join(f'{w:.3f}' for w in crash)} um among them: "
                     "zucas/synth/contract.py raises ValueError there instead of refusing by name)")
    return L


def report_text(command, commit, version, terms, wt, wmins, kit_wmin, widths, notes, results,
                res):
    R = tech.RULES
    wn_all = [a for a, _ in widths]
    L = ["Inverter sizing (the specification, section 4.1; the thesis, section 3.1.3; issue 6, part 1)",
         f"command: {command}",
         f"commit: {commit}",
         f"ngspice: {version}, one session per corner, one thread (.spiceinit: set num_threads=1), "
         f"at most {MAX_PARALLEL} sessions at a time",
         "",
         "1. W_T, the width the template leaves for both devices (the thesis's equation (4))",
         "   W_T = H - 2 (PP/2 + HG + PD) - PH"]
    for k in ("H", "PP", "HG", "PD", "PH"):
        t = terms[k]
        L.append(f"   {k:2s} = {t.value:.3f} um  [{t.rule}] {t.note}")
    H, PP, HG, PD, PH = (terms[k].value for k in ("H", "PP", "HG", "PD", "PH"))
    L += [f"   W_T = {H:g} - 2 ({PP / 2:g} + {HG:g} + {PD:g}) - {PH:g} = {wt:.3f} um (the thesis: 3.69 um)",
          f"   For comparison, the template's device rows (zucas/tech.py TEMPLATE) hold "
          f"w_n_max + w_p_max = {tech.TEMPLATE.w_n_max} + {tech.TEMPLATE.w_p_max} = "
          f"{round(tech.TEMPLATE.w_n_max + tech.TEMPLATE.w_p_max, 3)} um: its n row keeps only "
          f"licon.14 - licon.8 = {pd_sides()['n']} um to the gate pad.",
          "",
          "2. Width bounds",
          f"   kit's least transistor width: {kit_wmin} um (diff/tap.2, read from the Magic tech "
          "file; the thesis's W_min = 0.42 um)",
          f"   W_min = {wmins['n']} um (n), {wmins['p']} um (p): the least width on the {GRID} um "
          "grid, from the kit's least width up, that the synthesiser's input contract "
          "(zucas/synth/contract.py) takes for a lone device, i.e. draws with two licons on each "
          "contact",
          f"   W_N swept from {wn_all[0]:.3f} to {wn_all[-1]:.3f} um on the {GRID} um grid, "
          f"W_P = W_T - W_N ({widths[0][1]:.3f} to {widths[-1][1]:.3f} um): {len(widths)} widths "
          f"per corner, every one simulated in each corner's session (one pass)",
          f"   The template's rows hold n up to {tech.TEMPLATE.w_n_max} um and p up to "
          f"{tech.TEMPLATE.w_p_max} um unfolded; wider devices fold into fingers. The synthesiser "
          "refuses these swept widths (no two licons on the narrowest finger):"]
    L += notes
    L += ["   The sweep is schematic-level and simulates every swept width as one device.",
          "",
          "3. Bench (the thesis's FO4 bench, schematic level: no layout, no wiring parasitics)",
          f"   ideal ramp source (0 -> {VDD:g} V in {RAMP_NS:g} ns at {T0_NS:g} ns, back at "
          f"{T0_NS + HALF_NS:g} ns) -> two inverters of the swept size -> the DUT (the same size)"
          " -> four copies, each loaded by four copies (so that the four copies' input "
          "capacitance is realistic)",
          f"   every inverter: {NFET} W_N / {PFET} W_P, L = {L_UM} um; drain and source areas "
          f"W x {SD_LEN_UM} um and perimeters 2 (W + {SD_LEN_UM}) um (the synthesiser's end "
          "diffusion: column pitch 0.23 + 0.125 past the contact centre - half the gate)",
          f"   models: .lib $PDK_ROOT/{kit.KIT}/libs.tech/combined/sky130.lib.spice <section>, sections {' '.join(CORNERS)}; "
          f"VDD {VDD:g} V, {TEMP_C:g} C; ngspice defaults (reltol 1e-3), "
          f"tran step {TSTEP_PS:g} ps (largest step), stop {tstop_ns():g} ns",
          "   each session: `ngspice -b deck.sp` in <work>/<corner>/, beside a .spiceinit holding "
          "`set num_threads=1`; widths stepped inside it: alterparam wn, alterparam wp, reset, "
          "tran, wrdata; each "
          "device's width read back from ngspice (DUT, chain, loads) and checked",
          f"   t_f: the DUT's output falling in {windows_ns()[0][0]:g}..{windows_ns()[0][1]:g} ns; "
          f"t_r: rising in {windows_ns()[1][0]:g}..{windows_ns()[1][1]:g} ns; read from the "
          "waveform (linear between samples); the node must start and end each window within "
          f"{SETTLE_TOL:.0%} of VDD of its rails and cross each threshold once, else the run fails",
          f"   thresholds: 10-90 % and 20-80 % of VDD; the library's inverter takes the "
          f"{LIBRARY_THRESHOLDS} % result (the library's slew thresholds, the specification, "
          "section 7)",
          "",
          "4. Sessions",
          f"   {'corner':6s} {'widths':>6s} {'session s':>10s}"]
    for c in results.values():
        L.append(f"   {c.section:6s} {len(c.widths):6d} {c.seconds:10.1f}")
    L += ["",
          "5. Crossing of the five-corner averages (avg t_r - avg t_f changes sign, rising with W_N)",
          f"   {'thresholds':10s} {'W_N cross':>9s} {'W_N grid':>8s} {'W_P':>6s} "
          f"{'avg t_r ps':>10s} {'avg t_f ps':>10s}"]
    for th, r in res.items():
        k = r.crossing.index
        L.append(f"   {th:10s} {r.crossing.w:9.4f} {r.wn:8.3f} {r.wp:6.3f} "
                 f"{_ps(r.avg_tr[k]):10.3f} {_ps(r.avg_tf[k]):10.3f}")
    L.append(f"   the thesis (comparison only; its bench): W_N = {THESIS_WN_WP[0]} um, "
             f"W_P = {THESIS_WN_WP[1]} um")
    if THESIS_WN_WP[0] in wn_all:
        k = wn_all.index(THESIS_WN_WP[0])
        L.append(f"   this bench at the thesis's {THESIS_WN_WP[0]}/{round(wt - THESIS_WN_WP[0], 3)}"
                 " um: " + "; ".join(f"{th} avg t_r {_ps(r.avg_tr[k]):.3f} ps, avg t_f "
                                     f"{_ps(r.avg_tf[k]):.3f} ps" for th, r in res.items()))
    lib = res[LIBRARY_THRESHOLDS]
    L.append(f"   the library's inverter takes the {LIBRARY_THRESHOLDS} % result: "
             f"W_N = {lib.wn:.3f} um, W_P = {lib.wp:.3f} um")
    for kind, w in (("n", lib.wn), ("p", lib.wp)):
        why = synth_refusal(kind, w)
        row = tech.TEMPLATE.w_n_max if kind == "n" else tech.TEMPLATE.w_p_max
        fold = "unfolded" if w <= row + 1e-9 else f"wider than the {row} um row: folds"
        L.append(f"     {kind} {w:.3f} um: {fold}; synthesiser: "
                 + ("takes it" if why is None else f"REFUSES it ({why})"))
    wn_d, why_not = drawn_widths(lib.wn, wt)
    L.append(f"   drawn: W_N = {wn_d:.3f} um, W_P = {round(wt - wn_d, 3):.3f} um (the grid width "
             f"nearest the crossing that the synthesiser lays out as inv_1"
             + ("" if not why_not else f"; {why_not}") + ")")
    L += ["",
          "6. Per corner at the chosen widths (as the thesis's Tabla 6)"]
    for th, r in res.items():
        k = r.crossing.index
        L.append(f"   {th} %, W_N = {r.wn:.3f} um, W_P = {r.wp:.3f} um")
        L.append(f"   {'corner':6s} {'t_r ps':>9s} {'t_f ps':>9s} {'|t_r-t_f| ps':>12s} "
                 f"{'DUT in rise ps':>14s} {'DUT in fall ps':>14s}")
        for c in results.values():
            m = c.meas[k][th]
            L.append(f"   {c.section:6s} {_ps(m['tr']):9.3f} {_ps(m['tf']):9.3f} "
                     f"{abs(_ps(m['tr'] - m['tf'])):12.3f} {_ps(m['in_r']):14.3f} "
                     f"{_ps(m['in_f']):14.3f}")
    L.append("   the thesis's Tabla 6 (section 5.1; its bench and thresholds, at 0.88/2.81 um), "
             "comparison only:")
    for c, (a, b) in THESIS_TABLE_6.items():
        L.append(f"   {c:6s} {a:9.3f} {b:9.3f} {abs(a - b):12.3f}")
    L += ["",
          "7. Result lines (read by tests/test_sizing_inverter.py)"]
    for th, r in res.items():
        k = r.crossing.index
        L.append(f"RESULT thresholds={th} wn_um={r.wn:.3f} wp_um={r.wp:.3f} "
                 f"wn_cross_um={r.crossing.w:.4f} avg_tr_ps={_ps(r.avg_tr[k]):.3f} "
                 f"avg_tf_ps={_ps(r.avg_tf[k]):.3f}")
    L.append(f"RESULT wt_um={wt:.3f} wmin_n_um={wmins['n']} wmin_p_um={wmins['p']} "
             f"widths={len(widths)} chosen={LIBRARY_THRESHOLDS}")
    return "\n".join(L) + "\n"


def plot(path, widths, res):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    wn = np.array([a for a, _ in widths])
    order = [LIBRARY_THRESHOLDS] + [t for t in res if t != LIBRARY_THRESHOLDS]
    # top row: the whole sweep; bottom row: PLOT_ZOOM_UM either side of the crossing
    fig, axes = plt.subplots(2, len(order), figsize=(6 * len(order), 8.5), squeeze=False)
    for col, th in enumerate(order):
        r = res[th]
        y = float(np.interp(r.crossing.w, wn, _ps(r.avg_tr)))
        for row, ax in enumerate(axes[:, col]):
            sel = (np.ones(len(wn), bool) if row == 0
                   else np.abs(wn - r.crossing.w) <= PLOT_ZOOM_UM + 1e-9)
            ax.plot(wn[sel], _ps(r.avg_tr[sel]), ".-" if row else "-", label="avg t_r (five corners)")
            ax.plot(wn[sel], _ps(r.avg_tf[sel]), ".-" if row else "-", label="avg t_f (five corners)")
            ax.axvline(r.wn, color="black", ls="--", lw=1, label="W_N on the grid")
            ax.plot([r.crossing.w], [y], "ko", label="crossing")
            ax.annotate(f"crossing at W_N = {r.crossing.w:.4f} um\nW_N = {r.wn:.3f} um, "
                        f"W_P = {r.wp:.3f} um", (r.crossing.w, y),
                        xytext=(10, 20), textcoords="offset points")
            ax.set_xlabel("W_N (um), W_P = W_T - W_N")
            ax.set_ylabel(f"{th} % transition time (ps)")
            ax.set_title(f"FO4 inverter, {th} %" + (" (library)" if th == LIBRARY_THRESHOLDS else "")
                         + ("" if row == 0 else f", +/- {PLOT_ZOOM_UM} um of the crossing"))
            ax.grid(True, alpha=0.3)
            ax.legend()
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", required=True)
    ap.add_argument("--plot", required=True)
    ap.add_argument("--work", required=True)
    a = ap.parse_args(argv)
    command = "python -m zucas.sizing.inverter " + " ".join(
        sys.argv[1:] if argv is None else argv)
    terms = wt_terms()
    wt = w_total(terms)
    wmins = {k: w_min(k) for k in ("n", "p")}
    widths = sweep_widths(wt, wmins["n"], wmins["p"])
    version = ngspice_version()
    notes = synth_notes(widths)       # everything that needs no simulation, before the sessions
    commit = git_commit()
    results = run_all(widths, a.work)
    res = analyse(results, wt)
    text = report_text(command, commit, version, terms, wt, wmins,
                       contract.kit_limits()["w_min"], widths, notes, results, res)
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(text)
    plot(a.plot, widths, res)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as e:
        sys.exit(f"sizing: {e}")
