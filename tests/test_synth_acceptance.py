"""The synthesiser's acceptance (the specification, section 5, "Reach"; issue 5, section 5):
the DCVS trees of tests/cases/synth/ checked at switch level against their headers, then each
synthesised in a fresh process and signed off by zucas.synth.acceptance (at most two at a
time); at least 18 must sign off, and the misses are printed. Then the ways the harness itself
must fail, and the benchmark's limit lines. Needs magic, netgen, klayout, ngspice, iverilog
and $PDK_ROOT: without them these tests fail."""
import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from zucas.char import boolexpr
from zucas.guard import Guard
from zucas.synth import acceptance, bench, contract, s1_parse, s2_merge, s3_fold, s4_euler
from zucas.tech import TEMPLATE as T

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases" / "synth"
CASES = sorted(CASES_DIR.glob("case_*.spice"))
ACCEPT_MIN = 18
# the forms issue 5, section 5 names, by file stem
REQUIRED = ("case_xor2", "case_xnor2", "case_maj3", "case_mux2", "case_ao21", "case_oa21",
            "case_ao22", "case_and3", "case_or3", "case_xor3", "case_mux4", "case_xor2_shared",
            "case_maj3_shared", "case_fold8", "case_and3_taper", "case_and2_unequal")
OUTS = ("X", "X_N")


def header(path):
    """{key: value} of the `* key: value` header lines."""
    return dict(re.findall(r"(?m)^\* (function|devices|after merge|about): (.*)$",
                           Path(path).read_text()))


def header_cell(path):
    """Inputs, pairs and the function X read from the netlist's ports and header alone."""
    nl = s1_parse.read(path)
    ins = tuple(p for p in nl.ports if p not in OUTS + acceptance.RAILS)
    pairs = tuple((p, p + "_N") for p in ins if p + "_N" in ins)
    m = re.fullmatch(r"X = (.+)", header(path)["function"])
    return nl, ins, pairs, m.group(1)


# --- the cases, at switch level -------------------------------------------------------------
def test_enough_cases_and_every_named_form():
    assert len(CASES) >= 22, f"{len(CASES)} tree netlists in {CASES_DIR}"
    missing = [n for n in REQUIRED if not (CASES_DIR / f"{n}.spice").is_file()]
    assert not missing, f"missing cases: {missing}"


def test_cases_are_what_the_generator_writes():
    spec = importlib.util.spec_from_file_location("make_cases", CASES_DIR / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    assert sorted(f"case_{n}.spice" for n in mod.CASES) == [p.name for p in CASES]
    for n in mod.CASES:
        assert mod.text(n) == (CASES_DIR / f"case_{n}.spice").read_text(), n


@pytest.mark.parametrize("path", CASES, ids=lambda p: p.stem)
def test_case_header_function_counts_and_complementarity(path):
    h = header(path)
    assert set(h) == {"function", "devices", "after merge", "about"}, h
    nl, ins, pairs, fn = header_cell(path)
    assert nl.name == path.stem
    assert nl.ports == tuple(p for t, c in pairs for p in (t, c)) + OUTS + acceptance.RAILS
    n_n = sum(d.kind == "n" for d in nl.devices)
    assert h["devices"] == f"{len(nl.devices)} ({n_n} tree nfets, 2 cross-coupled pfet loads)"
    loads = sorted((d.d, d.g, d.s, d.b, d.w, d.l) for d in nl.devices if d.kind == "p")
    assert loads == [("X", "X_N", "VPWR", "VPB", 0.64, 0.15), ("X_N", "X", "VPWR", "VPB", 0.64, 0.15)]
    assert all(d.b == "VNB" and d.l == 0.15 for d in nl.devices if d.kind == "n")
    tree = boolexpr.parse(fn)
    sig = s2_merge.signature(nl, ins, pairs, OUTS)
    for v, (x_low, xn_low, joined) in zip(s2_merge.input_vectors(ins, pairs), sig):
        f = boolexpr.evaluate(tree, v)
        assert x_low + xn_low == 1, f"{v}: {x_low + xn_low} of X, X_N pulled low"
        assert xn_low == (f == 1), f"{v}: X_N low {xn_low}, but X = {fn} is {f}"
        assert not joined
    nets = sorted(nl.nets())
    assert len({n.lower() for n in nets}) == len(nets), f"nets equal but for case: {nets}"
    merged = s2_merge.merge(nl, ins, pairs, OUTS)
    assert h["after merge"] == (f"{sum(d.kind == 'n' for d in merged.devices)} tree nfets "
                                "(zucas/synth/s2_merge.py)")


def test_width_cases_are_about_widths():
    """Only the width cases leave 0.88 um; the fold case folds into 8 fingers; the unequal
    cases keep unequal widths in one Euler trail."""
    for p in CASES:
        nl = s1_parse.read(p)
        widths = {d.w for d in nl.devices if d.kind == "n"}
        if p.stem in ("case_fold8", "case_and3_taper", "case_and2_unequal"):
            assert widths != {0.88}
        else:
            assert widths == {0.88}, p.stem
    fold = s3_fold.fold(s1_parse.read(CASES_DIR / "case_fold8.spice"), T.w_n_max, T.w_p_max)
    assert sum(1 for d in fold.devices if s3_fold.fold_base(d.name) == "XN2") == 8
    for stem in ("case_and3_taper", "case_and2_unequal"):
        nl = s1_parse.read(CASES_DIR / f"{stem}.spice")
        trails = s4_euler.order_row([d for d in nl.devices if d.kind == "n"])
        assert any(len({d.w for d in t[1::2]}) > 1 for t in trails), stem


@pytest.mark.parametrize("path", CASES, ids=lambda p: p.stem)
def test_contract_reads_the_header_function(path):
    cell, nl = contract.read_dcvs(path)
    _, ins, pairs, fn = header_cell(path)
    assert cell.name == path.stem and cell.ports == nl.ports
    assert tuple(cell.pairs) == pairs and set(cell.outputs) == set(OUTS)
    want = boolexpr.parse(fn)
    got = {o: boolexpr.parse(cell.functions[o]) for o in OUTS}
    for v in s2_merge.input_vectors(ins, pairs):
        assert boolexpr.evaluate(got["X"], v) == boolexpr.evaluate(want, v), v
        assert boolexpr.evaluate(got["X_N"], v) == 1 - boolexpr.evaluate(want, v), v


# --- acceptance: synthesise and sign off every tree -------------------------------------------
@pytest.fixture(scope="module")
def accepted(tmp_path_factory):
    run = tmp_path_factory.mktemp("synth_acceptance")
    return acceptance.check_many(CASES, run, workers=2), run


def test_at_least_18_trees_sign_off(accepted, capsys):
    results, _ = accepted
    assert len(results) == len(CASES)
    good = [r for r in results if r.ok]
    misses = [r for r in results if not r.ok]
    with capsys.disabled():
        print(f"\nsynthesiser acceptance: {len(good)} of {len(results)} signed off")
        for r in misses:
            print("  miss: " + r.verdict()[:1500])
    for r in good:                  # a pass ran every step
        assert tuple(s.name for s in r.steps) == acceptance.STEPS, r.summary()
    # a tree whose synthesis or sign-off step was stopped by its hang guard could not be
    # checked: that is a failure of this test, not a miss counted against the 18
    stopped = [f"{r.name}: {s.name}: {s.reason}" for r in results for s in r.steps
               if "could not run" in s.reason]
    assert not stopped, "could not run: " + " | ".join(stopped)
    assert len(good) >= ACCEPT_MIN, (f"{len(good)} of {len(results)} signed off, need "
                                     f"{ACCEPT_MIN}; misses: " + " | ".join(r.verdict() for r in misses))


# --- the harness must fail on damaged inputs ------------------------------------------------
@pytest.fixture(scope="module")
def and2(tmp_path_factory):
    """case_and2 synthesised in a fresh process and signed off undamaged (so that a failure
    below is the damage's doing)."""
    run = tmp_path_factory.mktemp("and2")
    res, syn = acceptance.check_tree(CASES_DIR / "case_and2.spice", run)
    assert res.ok, res.summary()
    return run / "case_and2" / "out"


def _copy(out, tmp):
    d = Path(tmp) / "out"
    shutil.copytree(out, d)
    return d


SWAP_LABELS = """# DELIBERATE TEST BUG: the label rectangles of the gate inputs A and B are exchanged in a
# COPY of the synthesised case_and2.mag (tests/test_synth_acceptance.py), so that A names B's net.
"""


def swap_label_rects(text, a, b):
    assert SWAP_LABELS.startswith("# DELIBERATE TEST BUG")
    pat = re.compile(r"^(flabel \S+ \S+) (-?\d+ -?\d+ -?\d+ -?\d+) (.* )(\S+)$")
    lines = text.splitlines()
    at = {}
    for i, l in enumerate(lines):
        m = pat.match(l)
        if m and m.group(4) in (a, b):
            at[m.group(4)] = (i, m)
    assert set(at) == {a, b}, f"labels found: {sorted(at)}"
    (ia, ma), (ib, mb) = at[a], at[b]
    lines[ia] = f"{ma.group(1)} {mb.group(2)} {ma.group(3)}{a}"
    lines[ib] = f"{mb.group(1)} {ma.group(2)} {mb.group(3)}{b}"
    return "\n".join(lines) + "\n"


def test_swapped_gate_labels_fail_lvs(and2, tmp_path):
    d = _copy(and2, tmp_path)
    mag = d / "case_and2.mag"
    mag.write_text(swap_label_rects(mag.read_text(), "A", "B"))
    r = acceptance.signoff(CASES_DIR / "case_and2.spice", d, tmp_path / "run")
    assert not r.ok
    assert "lvs" in [s.name for s in r.failed], r.summary()


NWELL_IN = """# DELIBERATE TEST BUG: the nwell of a COPY of case_and2.mag pulled 0.01 um in from the cell's
# left edge: the cell abutted to itself (left edge to left edge) must fail nwell spacing.
"""


def test_nwell_pulled_in_fails_the_abutment_array(and2, tmp_path):
    assert NWELL_IN.startswith("# DELIBERATE TEST BUG")
    d = _copy(and2, tmp_path)
    mag = d / "case_and2.mag"
    lines = mag.read_text().splitlines()
    i = lines.index("<< nwell >>")
    f = lines[i + 1].split()
    assert f[0] == "rect" and f[1] == "0", lines[i + 1]
    lines[i + 1] = " ".join(["rect", "2"] + f[2:])
    lines = [re.sub(r"^flabel nwell s 0 ", "flabel nwell s 2 ", l) for l in lines]
    mag.write_text("\n".join(lines) + "\n")
    r = acceptance.signoff(CASES_DIR / "case_and2.spice", d, tmp_path / "run")
    drc = [s for s in r.steps if s.name == "drc"][0]
    assert not drc.ok and "__abut" in drc.reason, drc
    assert "__taps" not in drc.reason, "the tap array alone was to hide this edge"


def test_missing_mag_fails(and2, tmp_path):
    d = _copy(and2, tmp_path)
    (d / "case_and2.mag").unlink()
    r = acceptance.signoff(CASES_DIR / "case_and2.spice", d, tmp_path / "run")
    assert not r.ok
    failed = {s.name for s in r.failed}
    assert {"views", "drc", "lvs", "tt", "ss"} <= failed, r.summary()


SWAP_A_AN = """* DELIBERATE TEST BUG: one tree device of a COPY of the reference netlist has its gate A
* exchanged for A_N (tests/test_synth_acceptance.py).
"""


def test_reference_with_a_and_a_n_exchanged_fails_switch_level(and2, tmp_path):
    d = _copy(and2, tmp_path)
    ref = d / "case_and2.spice"
    lines = ref.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l[:1] in "XM" and l.split()[2] == "A")
    f = lines[k].split()
    f[2] = "A_N"
    lines[k] = " ".join(f)
    ref.write_text(SWAP_A_AN + "\n".join(lines) + "\n")
    r = acceptance.signoff(CASES_DIR / "case_and2.spice", d, tmp_path / "run")
    sw = [s for s in r.steps if s.name == "switch"][0]
    assert not sw.ok and "reference" in sw.reason, sw


def test_a_crashing_step_is_a_miss(and2, tmp_path, monkeypatch):
    def boom(*a, **k):
        raise RuntimeError("planted crash")
    monkeypatch.setattr(acceptance, "switch_check", boom)
    monkeypatch.setattr(acceptance.funcgate, "check", boom)
    r = acceptance.signoff(CASES_DIR / "case_and2.spice", and2, tmp_path / "run")
    assert not r.ok
    bad = {s.name: s.reason for s in r.failed}
    assert set(bad) == {"switch", "tt", "ss"} and all("crash" in v for v in bad.values()), bad


def test_refused_netlist_is_a_miss_not_a_crash(tmp_path):
    bad = tmp_path / "case_bad.spice"
    bad.write_text((CASES_DIR / "case_and2.spice").read_text()
                   .replace("sky130_fd_pr__nfet_01v8", "nokit_nfet", 1))
    res, syn = acceptance.check_tree(bad, tmp_path / "run")
    assert not res.ok and not syn.ok
    assert [s.name for s in res.steps] == ["synth"] and "nokit_nfet" in res.steps[0].reason


def test_synthesis_past_its_guard_could_not_run(tmp_path):
    tiny = Guard("synthesis of case_and2.spice", 6, "devices", 1e-4, 0)
    syn = acceptance.synthesise(CASES_DIR / "case_and2.spice", tmp_path / "out", hang=tiny)
    assert not syn.ok and syn.stopped and syn.seconds == 0.0
    assert syn.reason.startswith("could not run: synthesis of case_and2.spice: stopped by its "
                                 "hang guard") and tiny.text() in syn.reason


def test_synthesis_guard_hit_fails_check_tree(tmp_path, monkeypatch):
    monkeypatch.setattr(acceptance, "SYNTH_BASE_S", 0.0)
    monkeypatch.setattr(acceptance, "SYNTH_DEVICE_S", 1e-5)
    res, syn = acceptance.check_tree(CASES_DIR / "case_and2.spice", tmp_path / "run")
    assert syn.stopped and not res.ok
    assert [s.name for s in res.steps] == ["synth"]
    assert res.steps[0].reason.startswith("could not run: synthesis of case_and2.spice")


def test_synthesis_guard_is_sized_by_devices():
    g = acceptance.synth_guard(CASES_DIR / "case_mux4.spice")
    assert g.unit == "devices" and g.units == 16
    assert g.limit_s == 8 * (acceptance.SYNTH_BASE_S + 16 * acceptance.SYNTH_DEVICE_S)
    lib = acceptance.synth_guard(None, "dcvs_maj3_1")
    assert lib.units == 10 and "dcvs_maj3_1.spice" in lib.what


def test_switch_check_sees_other_loads_and_widths():
    src = s1_parse.read(CASES_DIR / "case_and2.spice")
    cell, _ = contract.read_dcvs(CASES_DIR / "case_and2.spice")
    assert acceptance.switch_check(cell, src, src) == []
    wide = s1_parse.Netlist(src.name, src.ports, tuple(
        d.with_(w=1.0) if d.name == "XN1" else d for d in src.devices))
    assert any("none of the input's" in p for p in acceptance.switch_check(cell, src, wide))
    noload = s1_parse.Netlist(src.name, src.ports, tuple(d for d in src.devices if d.name != "XPX"))
    assert any("pfets" in p for p in acceptance.switch_check(cell, src, noload))


def test_verilog_model_reads_pairs_and_function():
    cell, _ = contract.read_dcvs(CASES_DIR / "case_xor2.spice")
    v = acceptance.verilog_model(cell)
    assert "module case_xor2 (A, A_N, B, B_N, X, X_N);" in v
    assert "wire pairs_ok = (A ^ A_N) & (B ^ B_N);" in v
    assert re.search(r"assign X = pairs_ok \? .* : 1'bx;", v)


# --- the benchmark's figures ----------------------------------------------------------------
@pytest.mark.parametrize("value,limit,met", [(1.0, 1.0, True), (1.001, 1.0, False),
                                             (10.0, 10.0, True), (10.001, 10.0, False),
                                             (500.0, 500.0, True), (500.1, 500.0, False),
                                             (None, 1.0, False)])
def test_bench_limit_lines(value, limit, met):
    line = bench.limit_line("x", value, limit, "s")
    assert line.endswith(": met") == met and ("NOT MET" in line) == (not met)


def test_bench_report_counts_and_misses():
    def entry(label, ok, secs, mb, src="tree"):
        e = bench.Entry(label, src, Path(f"{label}.spice"))
        e.synth = acceptance.SynthRun(True, "", secs, mb, 0, 6, label)
        e.result = acceptance.TreeResult(label, e.netlist, [acceptance.Step("synth", True)])
        if not ok:
            e.result.steps.append(acceptance.Step("lvs", False, "netgen: mismatch"))
        return e
    ents = [entry("inv_1", True, 0.2, 30, "library"), entry("case_a", True, 0.5, 40),
            entry("case_b", False, 12.0, 600), entry("case_c", True, 0.9, 50)]
    text = bench.report_text(ents, "abc123")
    assert "commit: abc123" in text and bench.COMMAND in text
    assert "Acceptance (tests/cases/synth): 2 of 3 signed off" in text
    assert "case_b: lvs: netgen: mismatch" in text
    assert "median synthesis time 0.700 s <= 1 s: met" in text
    assert "largest synthesis time 12.000 s (case_b) <= 10 s: NOT MET" in text
    assert "largest peak memory 600.000 MB (case_b) <= 500 MB: NOT MET" in text
    assert "(start-up not measured" in text
    assert "start-up: a fresh" in bench.report_text(ents, "abc123", (0.4, 36.0))


def test_bench_report_a_synthesis_stopped_by_its_guard_could_not_run():
    def entry(label, secs, stopped=False):
        e = bench.Entry(label, "tree", Path(f"{label}.spice"))
        e.synth = (acceptance.SynthRun(False, f"could not run: synthesis of {label}.spice: "
                                       "stopped by its hang guard of 56 s", 0.0, 12.0,
                                       stopped=True) if stopped
                   else acceptance.SynthRun(True, "", secs, 40, 0, 6, label))
        e.result = acceptance.TreeResult(label, e.netlist,
                                         [acceptance.Step("synth", e.synth.ok, e.synth.reason)])
        return e
    ents = [entry("case_a", 0.5), entry("case_b", 0, stopped=True), entry("case_c", 0.9)]
    assert [e.label for e in bench.stopped(ents)] == ["case_b"]
    assert bench.figures(ents)[1] == (0.9, "case_c")          # no figure from the stopped run
    text = bench.report_text(ents, "abc123", (0.4, 36.0))
    why = "could not run (1 stopped by their hang guard: case_b): NOT MET"
    for what in ("median synthesis time", "largest synthesis time", "largest peak memory"):
        assert f"{what}: {why}" in text
    assert ": met" not in text
    assert "case_b: synth: could not run: synthesis of case_b.spice" in text
    row = next(l for l in text.splitlines() if l.startswith("case_b "))
    assert row.split()[2:4] == ["-", "-"], row           # no time, no memory
    text = bench.report_text(ents[:1], "abc123", startup_stopped="could not run: import")
    assert "(start-up not measured: could not run: import)" in text
