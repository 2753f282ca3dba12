"""The routed block (issue 7): `zucas_block`, a 4-bit ripple-carry adder of the central cells
(zucas/block/netlist.py), placed and routed by OpenROAD with taps placed by the flow, timed
by OpenSTA under the SDC of the specification, section 8.1 (one run per corner: setup and hold
at every corner, max transition, fanout and capacitance at every corner), its merged GDS clean
in Magic drc(full) and the kit's KLayout deck, and LVS-clean against its powered Verilog.

The flow runs once (into a temp folder) and its outputs are then damaged on copies: each
damage must fail its gate. Planted single-corner violations re-time copies of the routed
block with one corner's Liberty patched (tests/cases/block/corner_patches.py).
"""
import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

from zucas import guard
from zucas.block import corners, drc, flow, liberty, lvs, netlist, sta, taps, tools

REPO = tools.REPO
CASES = REPO / "tests" / "cases" / "block"
TOP = "zucas_block"
OUTPUTS = list(netlist.block().outputs)
CORNERS = [c for c, _ in corners.CORNER_RC]
# the committed Liberty of the three corners
LIB_DIR = REPO / "library" / "lib"
# Hang guards of this file's own tool runs (zucas/guard.py). The planting script in KLayout, per
# shape of the block's GDS flattened: CPU time (user + system) measured at aab7be4 with
# /usr/bin/time -f "%U %S %e" on the adder's merged GDS (9692 shapes): 2.26 s. The flow with no
# kit stops at its inputs: 0.2 s (python3 -m zucas.block.flow, PDK_ROOT a missing folder).
PLANT_BASE_S = 3.0
PLANT_SHAPE_S = 1e-4
NOKIT_FLOW_S = 5.0


def plant_guard(gds):
    return guard.Guard(f"KLayout planting script on {Path(gds).name}", drc.flat_shapes(gds),
                       "shapes", PLANT_SHAPE_S, PLANT_BASE_S)


def _case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def run(block_run):
    """The flow's one run (tests/conftest.py, shared with tests/test_block_extsim.py)."""
    return block_run


def _step(run, name):
    steps = run["gate"].steps
    assert name in steps, f"step {name} did not run: {run['gate'].text()}"
    return steps[name]


# --- the netlist -----------------------------------------------------------------------------
def test_netlist_function_and_structure():
    b = netlist.block()
    netlist.check(b)
    netlist.truth_check(b)
    text = netlist.verilog(b)
    shorts = ("inv_1", "dcvs_xor2_1", "dcvs_maj3_1", "dcvs_mux2_1", "dcvs_ao21_1", "dcvs_and2_1")
    count = {s: text.count(f"zucas12t__{s} ") for s in shorts}
    assert count == {"inv_1": 22, "dcvs_xor2_1": 8, "dcvs_maj3_1": 4, "dcvs_mux2_1": 4,
                     "dcvs_ao21_1": 1, "dcvs_and2_1": 3}, count
    # every built logic cell is used (the tap and fill cells are placed by the flow)
    from zucas.cells import CELLS
    assert {c.short for c in CELLS if c.kind == "logic"} == set(count)
    assert {c.kind for c in CELLS} == {"logic", "tap", "fill"}
    assert "input [3:0] a;" in text and "output [3:0] s;" in text and "output [3:0] y;" in text
    assert b.inputs[-3:] == ("cin", "sel", "en")
    assert b.outputs == ("s[0]", "s[1]", "s[2]", "s[3]", "cout", "y[0]", "y[1]", "y[2]", "y[3]",
                         "z", "p")
    # the header states the function
    for line in ("{cout, s} = a + b + cin;", "y[i] = sel ? s[i] : a[i]", "z = (y[3] & cout) | en;"):
        assert line in text.split("module")[0], line


def test_reference_on_unequal_inputs():
    ref = netlist.block_reference

    def env(a, b, cin, sel, en):
        return ({f"a[{i}]": (a >> i) & 1 for i in range(4)} | {f"b[{i}]": (b >> i) & 1 for i in range(4)}
                | {"cin": cin, "sel": sel, "en": en})
    got = ref(env(0, 15, 1, 1, 0))      # 0 + 15 + 1 = 16: every carry ripples; y = s
    assert [got[f"s[{i}]"] for i in range(4)] == [0, 0, 0, 0] and got["cout"] == 1 and got["p"] == 1
    assert [got[f"y[{i}]"] for i in range(4)] == [0, 0, 0, 0] and got["z"] == 0
    got = ref(env(5, 6, 0, 1, 0))       # 5 + 6 = 11 = 0b1011, p = 0 (bit 2: 1 ^ 1)
    assert [got[f"s[{i}]"] for i in range(4)] == [1, 1, 0, 1] and got["cout"] == 0 and got["p"] == 0
    got = ref(env(5, 6, 0, 0, 0))       # sel = 0: y = a = 0b0101
    assert [got[f"y[{i}]"] for i in range(4)] == [1, 0, 1, 0] and got["z"] == 0
    got = ref(env(8, 15, 1, 1, 0))      # 8 + 15 + 1 = 24 = 0b11000: y[3] = 1, cout = 1
    assert got["y[3]"] == 1 and got["cout"] == 1 and got["z"] == 1
    got = ref(env(8, 15, 1, 0, 0))      # sel = 0: y[3] = a[3] = 1, cout = 1
    assert got["z"] == 1
    got = ref(env(0, 0, 0, 0, 1))       # en = 1 alone
    assert got["z"] == 1 and got["cout"] == 0 and got["y[3]"] == 0
    got = ref(env(7, 0, 0, 0, 0))       # sel = 0: y[3] = a[3] = 0 and cout = 0, en = 0
    assert got["z"] == 0


@pytest.mark.parametrize("inst,pin,new", [("u_maj1", "C", "c1_n"), ("u_sx2", "A", "p2_n"),
                                          ("u_andp", "B_N", "p01_n"), ("u_mux1", "A1", "s2"),
                                          ("u_ao", "A2", "c3")])
def test_netlist_wrong_wiring_fails(inst, pin, new):
    # deliberate test bug: one cell input reads the wrong net
    b = netlist.block()
    insts = [(n, s, tuple((p, new if (n, p) == (inst, pin) else x) for p, x in c))
             for n, s, c in b.instances]
    assert insts != list(b.instances)
    bad = netlist.Block(b.name, b.inputs, b.outputs, tuple(insts), b.reference)
    with pytest.raises(netlist.NetlistError):
        netlist.check(bad)
        netlist.truth_check(bad)


# The generated Verilog against the function on every input vector: Icarus Verilog on the
# generated text and the library's cell models (library/verilog/zucas12t.v), every one of the
# 2^11 input vectors, each output compared with netlist.block_reference.
MODELS = REPO / "library" / "verilog" / "zucas12t.v"


def verilog_problems(text, work):
    from zucas.block import extsim
    b = netlist.block()
    v = Path(work) / f"{b.name}.v"
    v.parent.mkdir(parents=True, exist_ok=True)
    v.write_text(text)
    _, problems = extsim.expectation(b, v, MODELS, list(netlist.vectors(b)), Path(work) / "iv")
    return problems


def test_generated_verilog_computes_the_function_on_every_vector(tmp_path):
    assert len(list(netlist.vectors(netlist.block()))) == 2 ** 11
    assert verilog_problems(netlist.verilog(netlist.block()), tmp_path) == []


@pytest.mark.parametrize("old,new", [(".A1(s1)", ".A1(s2)"), (".A2(c4)", ".A2(c3)"),
                                     (".S(sel), .S_N(sel_n), .X(y3)", ".S(sel_n), .S_N(sel), .X(y3)")])
def test_generated_verilog_with_a_wrong_connection_fails(tmp_path, old, new):
    # deliberate test bug: one connection of a copy of the generated Verilog changed
    text = netlist.verilog(netlist.block())
    assert text.count(old) == 1, old
    assert verilog_problems(text.replace(old, new), tmp_path)


def test_makefile_block_target_runs_the_flow():
    mk = (REPO / "Makefile").read_text()
    assert re.search(r"^block:.*\n\t\$\(PY\) -m zucas\.block\.flow --out build/block\s*$", mk, re.M)


# --- the gates on the real run ---------------------------------------------------------------
def test_flow_ran_every_step(run):
    for name in ("inputs", "netlist", "liberty", "sdc", "openroad", "taps", "sta",
                 f"setup_{corners.SETUP_CORNER}", "gds", "drc_magic", "drc_klayout", "lvs",
                 "extsim"):
        if name == "inputs" and name not in run["gate"].steps:
            continue        # only recorded when it fails
        _step(run, name)
    assert (run["out"] / f"{TOP}.gds").is_file()


def test_sta_no_violation(run):
    s = _step(run, "sta")
    assert s["ok"], s["problems"]


def test_drc_magic_zero(run):
    s = _step(run, "drc_magic")
    assert s["ok"], s["problems"]
    assert s["summary"]["total"] == 0


def test_drc_klayout_zero(run):
    s = _step(run, "drc_klayout")
    assert s["ok"], s["problems"]
    assert s["summary"]["categories"] > 0 and s["summary"]["items"] == 0


def test_lvs_match(run):
    s = _step(run, "lvs")
    assert s["ok"], s["problems"]


def test_whole_flow_passes(run):
    assert run["gate"].ok, run["gate"].text()


# --- STA: every corner timed, the section 8.1 assignment ----------------------------------------
def _sta_expect(corner):
    from zucas.cells import CELLS
    return dict(corner=corner, outputs=OUTPUTS, power_ports=["VPWR", "VGND"],
                lef_macros=sorted(c.name for c in CELLS))


def _report(run, corner):
    p = run["out"] / f"sta_report_{corner}.txt"
    assert p.is_file(), f"no STA report for {corner}"
    return p.read_text()


def _new(bad, base):
    """Problems of a damaged report that the undamaged one does not have."""
    return set(bad) - set(base)


# problem texts that report a violation (not a parse failure)
VIOLATION = re.compile(r"^(limits: max (slew|fanout|capacitance) on \S+: .* \((MET|VIOLATED)\)"
                       r"|counts: \w+_violations = \d+"
                       r"|(setup|hold) \S+: \S+ -> \S+ slack \S+ \((MET|VIOLATED)\))$")


def test_sta_times_every_corner(run):
    s = _step(run, "sta")["summary"]
    assert set(s["corners"]) == set(CORNERS)
    assert s["setup_slack"]["corner"] == corners.SETUP_CORNER
    assert s["hold_slack"]["corner"] == corners.HOLD_CORNER
    assert isinstance(s["setup_slack"]["slack"], float)
    assert isinstance(s["hold_slack"]["slack"], float)
    assert s["setup_slack"]["slack"] == s["corners"][corners.SETUP_CORNER]["setup_wns"]
    assert s["hold_slack"]["slack"] == s["corners"][corners.HOLD_CORNER]["hold_wns"]
    for c in CORNERS:
        cs = s["corners"][c]
        assert set(cs["limits"]) == set(sta.LIMIT_BLOCKS), c
        # each corner read the SPEF extracted with its own RC rules
        assert cs["spef"] == {c: "SPEF"}, c
        assert f"SPEF {c} {run['out'] / f'{TOP}_{c}.spef'}\n" in _report(run, c)


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_report_parses_clean(run, corner):
    """Every problem of each corner's report is a violation, none a parse failure; a
    corner whose values pass has no problem at all."""
    problems, summary = sta.check(_report(run, corner), **_sta_expect(corner))
    assert [p for p in problems if not VIOLATION.match(p)] == []
    if not sta.failing(summary):
        assert problems == []
    assert set(summary["counts"]) == set(sta.COUNT_KIND)
    assert set(summary["limits"]) == set(sta.LIMIT_BLOCKS)


def test_spef_per_corner_from_its_rc_rules(run):
    cfg = (run["out"] / "pnr_config.tcl").read_text()
    m = re.search(r"^set rcx \{(.*)\}$", cfg, re.M)
    assert m, cfg
    pairs = re.findall(r"\{(\S+) (\S+)\}", m.group(1))
    assert pairs == [(c, str(corners.rc_rules(c))) for c in CORNERS]
    # the max rules give the most wire capacitance, the min rules the least
    total = {}
    for c in CORNERS:
        text = (run["out"] / f"{TOP}_{c}.spef").read_text()
        total[c] = sum(float(x) for x in re.findall(r"^\*D_NET \S+ (\S+)", text, re.M))
    rc = dict(corners.CORNER_RC)
    by_rule = {rc[c].split(".")[3]: total[c] for c in CORNERS}
    assert by_rule["max"] > by_rule["nom"] > by_rule["min"] > 0, by_rule


def test_missing_corner_liberty_fails_sta(run, tmp_path):
    """A corner of corners.CORNER_RC without its Liberty fails the STA gate (named)."""
    setup = run["setup"]
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    for c, p in setup.libs:
        if c != corners.HOLD_CORNER:
            shutil.copy(p, lib_dir / p.name)
    s2 = flow.project_setup(tmp_path, lib_dir=lib_dir)
    assert [c for c, _ in s2.missing_corners] == [corners.HOLD_CORNER]
    spefs = {c: run["out"] / f"{TOP}_{c}.spef" for c in CORNERS}
    problems, summary = flow.time_block(s2, run["out"] / f"{TOP}_routed.v", spefs, tmp_path)
    assert f"{corners.HOLD_CORNER}: not timed (no Liberty for this corner)" in problems
    assert summary["hold_slack"]["slack"] is None
    # garbled: the hold corner's Liberty cut in half fails too
    half = tmp_path / "half.lib"
    text = dict(setup.libs)[corners.HOLD_CORNER].read_text()
    half.write_text(text[:len(text) // 2])
    libs = [(c, half if c == corners.HOLD_CORNER else p) for c, p in setup.libs]
    with pytest.raises(tools.ToolError):
        flow.time_block(setup, run["out"] / f"{TOP}_routed.v", spefs, tmp_path, libs=libs)
    # and a corner's SPEF missing
    spefs2 = dict(spefs, **{corners.SETUP_CORNER: tmp_path / "none.spef"})
    with pytest.raises(tools.ToolError, match="SPEF"):
        flow.time_block(setup, run["out"] / f"{TOP}_routed.v", spefs2, tmp_path)


def test_missing_sdc_fails(run, tmp_path):
    c = corners.SETUP_CORNER
    cfg = (run["out"] / f"sta_config_{c}.tcl").read_text()
    m = re.search(r"^set corners \{\{(\S+) (\S+) (\S*)\}\}$", cfg, re.M)
    assert m, cfg
    corner = (m.group(1), m.group(2), m.group(3))
    with pytest.raises(tools.ToolError, match="SDC"):
        sta.run(corner, run["out"] / f"{TOP}_routed.v", TOP, tmp_path / "none.sdc",
                ["x"], tmp_path)
    # the Tcl script refuses it on its own too (exit 1), without the Python check
    bad = re.sub(r"^set sdc .*$", f"set sdc {tmp_path / 'none.sdc'}", cfg, flags=re.M)
    (tmp_path / "cfg.tcl").write_text(bad)
    with pytest.raises(tools.ToolError, match="exited"):
        tools.run(["sta", "-no_init", "-no_splash", "-exit", sta.SCRIPT], tmp_path / "sta.log",
                  env={"ZUCAS_STA_CONFIG": str(tmp_path / "cfg.tcl")},
                  guard=sta.guard("OpenSTA on a config without its SDC", corner[1:]))


def test_sta_script_refuses_two_corners(run, tmp_path):
    cfg = (run["out"] / f"sta_config_{CORNERS[0]}.tcl").read_text()
    m = re.search(r"^set corners \{(\{.*\})\}$", cfg, re.M)
    two = cfg.replace(m.group(0), f"set corners {{{m.group(1)} {m.group(1)}}}")
    (tmp_path / "cfg.tcl").write_text(two)
    files = re.search(r"^set corners \{\{\S+ (\S+) (\S*)\}\}$", cfg, re.M).groups()
    with pytest.raises(tools.ToolError, match="one corner per run"):
        tools.run(["sta", "-no_init", "-no_splash", "-exit", sta.SCRIPT], tmp_path / "sta.log",
                  env={"ZUCAS_STA_CONFIG": str(tmp_path / "cfg.tcl")},
                  guard=sta.guard("OpenSTA on a config with two corners", files))


# --- STA report damage (parser must-fail cases, every corner) -----------------------------------
def _damages(text, corner):
    """Deliberate test damage to copies of a real STA report: (label, damaged text)."""
    lines = text.splitlines()
    out = [("truncated at half", "\n".join(lines[:len(lines) // 2])),
           ("last line cut", "\n".join(lines[:-1])),
           ("empty", ""),
           ("garbled number", re.sub(r"(\d+\.\d+)(\s+slack \((MET|VIOLATED)\))", r"\1x\2", text,
                                     count=1)),
           ("garbled section line", text.replace("FOUND ", "FUOND ", 1))]
    for sec in ("lib_cells", "link", "parasitics", "check_setup", f"setup {corner}",
                f"hold {corner}", f"limits {corner}", f"counts {corner}"):
        pat = rf"^ZUCAS_SECTION {re.escape(sec)}\n.*?^ZUCAS_END {re.escape(sec)}\n"
        new, n = re.subn(pat, "", text, count=1, flags=re.M | re.S)
        assert n == 1, sec
        out.append((f"section {sec} removed", new))
    out.append(("section end removed", text.replace(f"ZUCAS_END limits {corner}\n", "", 1)))
    out.append(("another corner's name", text.replace(f"ZUCAS_SECTION hold {corner}\n",
                                                      "ZUCAS_SECTION hold nokit\n", 1)
                .replace(f"ZUCAS_END hold {corner}\n", "ZUCAS_END hold nokit\n", 1)))
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_sta_report_fails(run, corner):
    text = _report(run, corner)
    base, _ = sta.check(text, **_sta_expect(corner))
    for label, bad in _damages(text, corner):
        assert bad != text, label
        problems, _ = sta.check(bad, **_sta_expect(corner))
        assert _new(problems, base), label


def _path_spans(text, section):
    pat = rf"(^ZUCAS_SECTION {re.escape(section)}\n)(.*?)(^ZUCAS_END {re.escape(section)}\n)"
    m = re.search(pat, text, re.M | re.S)
    assert m, section
    body = m.group(2)
    starts = [x.start() for x in re.finditer(r"^Startpoint: ", body, re.M)] + [len(body)]
    return m.start(2), body, [(a, b) for a, b in zip(starts, starts[1:])]


def _set_slack(text, section, new_slack, state, index=0):
    """Deliberate test damage: path `index` of a section gets the given slack; its required
    time is moved with it so that the report stays self-consistent."""
    off, body, spans = _path_spans(text, section)
    a, b = spans[index]
    path = body[a:b]
    arr = float(re.search(r"^\s+(-?[\d.]+)\s+data arrival time", path, re.M).group(1))
    req = arr + new_slack if section.startswith("setup") else arr - new_slack

    def fix(mm):
        return mm.group(0).replace(mm.group(1), f"{req:.4f}")
    path2 = re.sub(r"^\s+(-?[\d.]+)\s+data required time", fix, path, count=2, flags=re.M)
    path2 = re.sub(r"^(\s+)(-?[\d.]+)(\s+)slack \((MET|VIOLATED)\)",
                   lambda mm: f"{mm.group(1)}{new_slack:.4f}{mm.group(3)}slack ({state})",
                   path2, count=1, flags=re.M)
    return text[:off + a] + path2 + text[off + b:]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", ["setup", "hold"])
def test_slack_just_past_zero_fails(run, corner, key):
    text = _report(run, corner)
    section = f"{key} {corner}"
    base, base_s = sta.check(text, **_sta_expect(corner))
    ok, s = sta.check(_set_slack(text, section, 0.0, "MET"), **_sta_expect(corner))
    assert not _new(ok, base), "a slack of exactly 0 meets timing"
    assert (key in sta.failing(s)) == (key in sta.failing(base_s))
    bad, _ = sta.check(_set_slack(text, section, -0.0001, "VIOLATED"), **_sta_expect(corner))
    assert _new(bad, base)
    # a negative slack mislabelled MET still fails
    bad, _ = sta.check(_set_slack(text, section, -0.0001, "MET"), **_sta_expect(corner))
    assert _new(bad, base)


@pytest.mark.parametrize("corner", [corners.SETUP_CORNER, corners.HOLD_CORNER, "tt_025C_1v80"])
@pytest.mark.parametrize("key", ["setup", "hold"])
def test_worst_slack_is_the_least_in_either_order(run, corner, key):
    """Two paths with slacks 1.0 and 2.0, in both orders (the other outputs' paths at 3.0):
    the worst slack is 1.0, and so is the slack the summary names for the section 8.1 corner."""
    assert sta.worst_slack([1.0, 2.0]) == 1.0 and sta.worst_slack([2.0, 1.0]) == 1.0
    assert sta.worst_slack([]) is None
    text = _report(run, corner)
    section = f"{key} {corner}"
    n = len(_path_spans(text, section)[2])
    assert n == len(OUTPUTS)
    for k in range(2, n):
        text = _set_slack(text, section, 3.0, "MET", k)
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        t = _set_slack(_set_slack(text, section, first, "MET", 0), section, second, "MET", 1)
        problems, s = sta.check(t, **_sta_expect(corner))
        assert s[f"{key}_wns"] == 1.0, (first, second)
        others = {c: _report(run, c) for c in CORNERS if c != corner}
        _, total = sta.check_corners(
            {corner: t, **others}, required=CORNERS, setup_corner=corner, hold_corner=corner,
            outputs=OUTPUTS, power_ports=["VPWR", "VGND"],
            lef_macros=_sta_expect(corner)["lef_macros"])
        assert total[f"{key}_slack"] == {"corner": corner, "slack": 1.0}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("block,word", [("max slew", "slew"), ("max fanout", "fanout"),
                                        ("max capacitance", "capacitance")])
def test_limit_just_past_fails(run, corner, block, word):
    text = _report(run, corner)
    base, _ = sta.check(text, **_sta_expect(corner))
    m = re.search(rf"^{block}\n\n(Pin .*)\n{block}\s+(-?[\d.]+)\n{word}\s+(-?[\d.]+)\n-+\n"
                  rf"Slack\s+(-?[\d.]+) \((MET|VIOLATED)\)\n", text, re.M)
    assert m, block
    pin, limit = m.group(1), float(m.group(2))

    def with_actual(actual, state):
        # deliberate test damage: the worst pin of this check gets the given value
        new = (f"{block}\n\n{pin}\n{block}    {limit:.6f}\n{word}    {actual:.6f}\n"
               f"----------\nSlack    {limit - actual:.6f} ({state})\n")
        return text.replace(m.group(0), new, 1)
    ok, _ = sta.check(with_actual(limit, "MET"), **_sta_expect(corner))
    assert not _new(ok, base) and not any(p.startswith(f"limits: {block} on") for p in ok), \
        "a value equal to its limit passes"
    step = 1 if block == "max fanout" else 0.000001
    for state in ("VIOLATED", "MET"):     # MET: a value past the limit mislabelled
        bad, _ = sta.check(with_actual(limit + step, state), **_sta_expect(corner))
        assert any(p.startswith(f"limits: {block} on") for p in bad), state


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", sorted(sta.COUNT_KIND))
def test_violation_count_fails(run, corner, name):
    text = _report(run, corner)
    base, _ = sta.check(text, **_sta_expect(corner))
    bad, n = re.subn(rf"^{name} (\d+)$", lambda m: f"{name} {int(m.group(1)) + 1}", text,
                     count=1, flags=re.M)
    assert n == 1
    assert _new(sta.check(bad, **_sta_expect(corner))[0], base)


def test_missing_lib_cell_and_unlinked_instance_fail(run):
    c = CORNERS[0]
    text = _report(run, c)
    bad = re.sub(r"^FOUND (\S+)$", r"MISSING \1", text, count=1, flags=re.M)
    assert sta.check(bad, **_sta_expect(c))[0]
    bad = re.sub(r"^LINKED (\S+) (\S+)$", r"UNLINKED \1 \2", text, count=1, flags=re.M)
    assert sta.check(bad, **_sta_expect(c))[0]
    bad = text.replace("ZUCAS_SECTION link\n",
                       "Warning: x.v line 1, module y not found. Creating black box for z.\n"
                       "ZUCAS_SECTION link\n", 1)
    assert sta.check(bad, **_sta_expect(c))[0]
    exp = _sta_expect(c)
    exp["lef_macros"] = exp["lef_macros"] + ["zucas12t__nokit_1"]
    assert sta.check(text, **exp)[0]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", ["setup", "hold"])
def test_one_endpoint_missing_fails(run, corner, key):
    # deliberate test damage: the section loses the path to one output; the other stays
    text = _report(run, corner)
    base, _ = sta.check(text, **_sta_expect(corner))
    off, body, spans = _path_spans(text, f"{key} {corner}")
    a, b = spans[0]
    bad = text[:off + a] + text[off + b:]
    assert _new(sta.check(bad, **_sta_expect(corner))[0], base)
    # the same path twice instead of the other
    a2, b2 = spans[1]
    dup = text[:off + a2] + body[a:b] + text[off + b2:]
    assert _new(sta.check(dup, **_sta_expect(corner))[0], base)


@pytest.mark.parametrize("corner", CORNERS)
def test_unconstrained_signal_endpoint_fails(run, corner):
    text = _report(run, corner)
    base, _ = sta.check(text, **_sta_expect(corner))
    bad = text.replace("ZUCAS_SECTION check_setup\n", "ZUCAS_SECTION check_setup\n"
                       "Warning: There is 1 unconstrained endpoint.\n  y\n", 1)
    assert _new(sta.check(bad, **_sta_expect(corner))[0], base)


@pytest.mark.parametrize("corner", CORNERS)
def test_spef_not_read_fails(run, corner):
    text = _report(run, corner)
    base, _ = sta.check(text, **_sta_expect(corner))
    bad = re.sub(r"^SPEF (\S+) \S+$", r"NONE \1", text, count=1, flags=re.M)
    assert bad != text
    assert _new(sta.check(bad, **_sta_expect(corner))[0], base)
    other = [c for c in CORNERS if c != corner][0]
    bad = re.sub(r"^SPEF (\S+) (\S+)$", rf"SPEF {other} \2", text, count=1, flags=re.M)
    assert _new(sta.check(bad, **_sta_expect(corner))[0], base)


# --- STA: planted single-corner violations (real OpenSTA runs) ---------------------------------
# One corner's Liberty is patched on a copy (tests/cases/block/corner_patches.py) and the
# routed block (copies of its Verilog and SPEF files) is timed again at all three corners by
# the flow's own STA gate (flow.time_block). The patch's size is found by re-timing the
# patched corner until its worst value lands just past (or just inside) the limit:
#   limits: relative margin 1 - value/limit = -0.5 % (past) or +0.5 % (inside), within 0.2 %
#   setup/hold: slack -5 ps (past) or +5 ps (inside), within 2 ps
# The verdicts are compared with the unpatched run's: past fails the planted (corner, kind),
# inside passes it, neither fails anything the unpatched run passes, and the other two
# corners' results are unchanged. With no failure in the unpatched run, inside passes the gate.
TARGET = {"past": -0.005, "inside": 0.005}
LAND_TOL = 0.002
MAX_RUNS = 12


@pytest.fixture(scope="module")
def copies(run, tmp_path_factory):
    """Copies of the routed block's Verilog and SPEF files, and the unpatched verdicts."""
    d = tmp_path_factory.mktemp("sta_copies")
    v = d / f"{TOP}_routed.v"
    shutil.copy(run["out"] / f"{TOP}_routed.v", v)
    spefs = {}
    for c in CORNERS:
        spefs[c] = d / f"{TOP}_{c}.spef"
        shutil.copy(run["out"] / f"{TOP}_{c}.spef", spefs[c])
    (d / "base").mkdir()
    problems, summary = flow.time_block(run["setup"], v, spefs, d / "base")
    return {"dir": d, "verilog": v, "spefs": spefs, "problems": problems, "summary": summary}


def _pairs(summary):
    return {(c, k) for c, s in summary["corners"].items() for k in s["failing"]}


def _patched_libs(run, corner, text, d):
    libs = []
    for c, p in run["setup"].libs:
        if c == corner:
            q = d / p.name
            q.write_text(text)
            libs.append((c, q))
        else:
            libs.append((c, p))
    return libs


def _margin(corner_summary, kind):
    """Margin of one kind at one corner: negative = violated."""
    if kind in ("setup", "hold"):
        return corner_summary[f"{kind}_wns"]
    v = corner_summary["limits"][kind]
    return 1.0 - v["actual"] / v["limit"]


def _land(measure, x0, m0, x1, target):
    """Find x with |measure(x) - target| <= LAND_TOL, at most MAX_RUNS runs: secant steps
    until the target is bracketed, then false position on the bracket (Illinois rule)."""
    pts = [(x0, m0 - target)]
    xa, fa = x0, m0 - target
    xb = x1
    bracket, kept = None, None
    for _ in range(MAX_RUNS):
        fb = measure(xb) - target
        pts.append((xb, fb))
        if abs(fb) <= LAND_TOL:
            return xb, fb + target
        if bracket is None:
            if fa * fb < 0:
                bracket = [(xa, fa), (xb, fb)]
        else:
            # replace the end on the new point's side; halve the other end's value when the
            # same end is kept twice (Illinois)
            side = 0 if (bracket[0][1] < 0) == (fb < 0) else 1
            other = 1 - side
            bracket[side] = (xb, fb)
            if kept == other:
                bracket[other] = (bracket[other][0], bracket[other][1] / 2)
            kept = other
        if bracket is None:
            xn = xb - fb * (xb - xa) / (fb - fa)
        else:
            (x_l, f_l), (x_h, f_h) = bracket
            xn = x_l - f_l * (x_h - x_l) / (f_h - f_l)
        xa, fa, xb = xb, fb, xn
    raise AssertionError(f"did not land within {LAND_TOL} of {target} in {MAX_RUNS} runs: {pts}")


# (kind, patch(text, x), x of the unpatched file, first guess from the unpatched margin m0)
def _kinds():
    cp = _case("corner_patches")
    return {
        # the library's default_max_transition (the limit of every pin, which OpenSTA holds
        # with the SDC's 1.5 ns, the tighter counting) scaled: value/limit rises in
        # proportion. (Scaling the delay and transition tables instead, as issue 6 did on the
        # small AND block, takes the adder's tt and ff setup past zero before the slew.)
        "max slew": (lambda t, x: cp.scale_attr(t, "default_max_transition", x),
                     1.0, lambda m0, tgt: (1 - m0) / (1 - tgt)),
        # every max_capacitance scaled: value/limit falls in proportion
        "max capacitance": (lambda t, x: cp.scale_attr(t, "max_capacitance", x),
                            1.0, lambda m0, tgt: (1 - m0) / (1 - tgt)),
        # delay tables scaled: the setup slack falls as the delays grow
        "setup": (lambda t, x: cp.scale_tables(t, ("cell_rise", "cell_fall"), x),
                  1.0, lambda m0, tgt: 2.0),
        # delay tables shifted (ns). With 0.5 ns input and output delays the hold slack at
        # an output is 1.0 ns plus the (derated) path delay, so it fails only below -1.0 ns
        # of path delay: the shift takes the cells' delays negative.
        "hold": (lambda t, x: cp.shift_tables(t, ("cell_rise", "cell_fall"), x),
                 0.0, lambda m0, tgt: -0.3),
    }


def _planted_case(run, copies, tmp_path, corner, kind, side):
    lib = dict(run["setup"].libs)[corner]
    text = lib.read_text()
    base = copies["summary"]["corners"][corner]
    target = TARGET[side]
    work = tmp_path / "search"
    work.mkdir()
    if kind == "max fanout":
        # every input pin's fanout_load scaled: each pin's fanout scales exactly
        base_fo = base["limits"][kind]["actual"]
        limit = base["limits"][kind]["limit"]
        x = limit * (1 - target) / base_fo
        patched = _case("corner_patches").scale_fanout_load(text, x)
    else:
        patch, x0, guess = _kinds()[kind]
        m0 = _margin(base, kind)
        n = [0]

        def measure(x):
            n[0] += 1
            d = work / str(n[0])
            d.mkdir()
            q = d / lib.name
            q.write_text(patch(text, x))
            # the patched corner alone while searching; all three in the final run below
            rep = sta.run((corner, q, copies["spefs"][corner]), copies["verilog"], TOP,
                          run["setup"].sdc, sorted(run["setup"].lef["macros"]), d)
            _, s = sta.check(rep, **_sta_expect(corner))
            return _margin(s, kind)
        x, _ = _land(measure, x0, m0, guess(m0, target), target)
        patched = patch(text, x)
    d = tmp_path / "final"
    d.mkdir()
    libs = _patched_libs(run, corner, patched, d)
    problems, summary = flow.time_block(run["setup"], copies["verilog"], copies["spefs"], d,
                                        libs=libs)
    return x, problems, summary


PLANTED = ([(c, k) for k in sta.LIMIT_BLOCKS for c in CORNERS]
           + [(corners.SETUP_CORNER, "setup"), (corners.HOLD_CORNER, "hold")])


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("corner,kind", PLANTED)
def test_planted_single_corner_violation(run, copies, tmp_path, corner, kind, side):
    x, problems, summary = _planted_case(run, copies, tmp_path, corner, kind, side)
    base = copies["summary"]
    got = summary["corners"][corner]
    m = _margin(got, kind)
    print(f"{corner} {kind} {side}: patch {x:.6g}, margin {m:.6g}, failing {_pairs(summary)}")
    if kind == "max fanout":
        # printed as a whole number: judge by the verdict OpenSTA prints
        v = got["limits"][kind]
        assert v["state"] == ("VIOLATED" if side == "past" else "MET"), (x, v)
        assert v["actual"] == round(base["corners"][corner]["limits"][kind]["actual"] * x)
    else:
        assert abs(m - TARGET[side]) <= LAND_TOL, (x, m)
    # the other two corners are untouched: same values as the unpatched run
    for c in CORNERS:
        if c != corner:
            assert summary["corners"][c] == base["corners"][c], c
    # the patch adds no failure but the planted one (at the patched corner it may clear
    # another: with SPEF parasitics OpenSTA's output slews depend on the delay tables too)
    if side == "past":
        assert (corner, kind) in _pairs(summary), (x, summary["headline"])
        assert _pairs(summary) <= _pairs(base) | {(corner, kind)}, (x, summary["headline"])
    else:
        assert _pairs(summary) <= _pairs(base) - {(corner, kind)}, (x, summary["headline"])
    if side == "past":
        assert problems, "the gate passed a planted violation"
        assert any(p.startswith(f"{corner}: ") and kind in p for p in problems), problems
    else:
        assert not any(p.startswith(f"{corner}: ") and kind in p.replace("_", " ")
                       for p in problems), problems
        if _pairs(base) <= {(corner, kind)}:
            assert problems == [], problems


def test_planted_cases_change_one_corner_file(run, tmp_path):
    """Each patch changes its corner's Liberty text, and factor 1 (shift 0) leaves the
    tables' values as they are."""
    cp = _case("corner_patches")
    text = dict(run["setup"].libs)[corners.HOLD_CORNER].read_text()
    for kind, (patch, x0, _) in _kinds().items():
        assert patch(text, x0 * 1.1 if x0 else -0.1) != text, kind
    assert cp.scale_fanout_load(text, 2.0) != text
    nums = re.findall(r"values \(.*?\);", text, re.S)
    same = re.findall(r"values \(.*?\);", cp.scale_tables(text, ("cell_rise",), 1.0), re.S)
    as_float = [[float(v) for v in re.findall(r"-?\d+\.?\d*(?:e-?\d+)?", t)] for t in nums]
    as_float2 = [[float(v) for v in re.findall(r"-?\d+\.?\d*(?:e-?\d+)?", t)] for t in same]
    assert as_float == as_float2


# --- Liberty pre-checks ------------------------------------------------------------------------
def _lib_path():
    return REPO / "library" / "lib" / "zucas12t__tt_025C_1v80.lib"


def test_liberty_damage_fails(tmp_path):
    from zucas.cells import CELLS
    names = [c.name for c in CELLS]
    text = _lib_path().read_text()
    p = tmp_path / "x.lib"
    p.write_text(text)
    assert liberty.check_for_block(liberty.read(p), names) == []
    damages = [  # deliberate test damage to copies
        re.sub(r"^\s*max_capacitance\s*:[^;]*;\s*$", "", text, count=1, flags=re.M),
        re.sub(r"^\s*default_fanout_load\s*:[^;]*;\s*$", "", text, count=1, flags=re.M),
        re.sub(r'time_unit\s*:\s*"1ns"', 'time_unit : "1ps"', text, count=1),
        re.sub(r"capacitive_load_unit\s*\(\s*1\s*,", "capacitive_load_unit (1000,", text, count=1),
        re.sub(r"cell\s*\(\s*\"?zucas12t__tap_1\"?\s*\)", "cell (zucas12t__nokit_1)", text, count=1),
    ]
    for i, bad in enumerate(damages):
        assert bad != text, i
        p.write_text(bad)
        assert liberty.check_for_block(liberty.read(p), names), i


# --- DRC must-fail cases -----------------------------------------------------------------------
@pytest.fixture(scope="module")
def planted(run, tmp_path_factory):
    gds = run["out"] / f"{TOP}.gds"
    assert gds.is_file()
    d = tmp_path_factory.mktemp("planted")
    bad = d / f"{TOP}.gds"
    text = tools.run(["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"out_gds={bad}",
                      "-r", CASES / "plant_met1_spacing.py"], d / "plant.log",
                     guard=plant_guard(gds))
    assert "ZUCAS_PLANTED" in text
    return bad


def test_spacing_at_the_rule_is_not_a_spacing_error(run, tmp_path):
    # the same two squares 0.14 um apart (= m1.2): no spacing error in either tool (the
    # KLayout deck still flags them as floating metal, m1.x, which is not what is tested here)
    gds = run["out"] / f"{TOP}.gds"
    ok = tmp_path / f"{TOP}.gds"
    tools.run(["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"out_gds={ok}", "-rd",
               "gap=0.14", "-r", CASES / "plant_met1_spacing.py"], tmp_path / "plant.log",
              guard=plant_guard(gds))
    problems, s = drc.parse_magic(drc.run_magic(ok, TOP, tmp_path / "magic.log"))
    assert problems == [] and s["total"] == 0, s
    rep = tmp_path / "kl.lyrdb"
    drc.run_klayout(ok, TOP, rep, tmp_path / "kl.log")
    _, s = drc.parse_lyrdb(rep)
    assert s["by_category"].get("m1.2", 0) == 0, s


def test_planted_spacing_fails_magic(planted):
    problems, s = drc.parse_magic(drc.run_magic(planted, TOP, planted.parent / "magic.log"))
    assert problems and s["total"] > 0
    assert any("met1.2" in w for _, w in s["why"]), s["why"]


def test_planted_spacing_fails_klayout(planted):
    rep = planted.parent / "kl.lyrdb"
    drc.run_klayout(planted, TOP, rep, planted.parent / "kl.log")
    problems, s = drc.parse_lyrdb(rep)
    assert problems and s["by_category"].get("m1.2", 0) >= 1, s


def test_drc_missing_gds_fails(tmp_path):
    with pytest.raises(tools.ToolError):
        drc.run_magic(tmp_path / "none.gds", TOP, tmp_path / "m.log")
    with pytest.raises(tools.ToolError):
        drc.run_klayout(tmp_path / "none.gds", TOP, tmp_path / "k.lyrdb", tmp_path / "k.log")


def test_magic_wrong_top_cell_fails(run, tmp_path):
    with pytest.raises(tools.ToolError) as e:
        drc.run_magic(run["out"] / f"{TOP}.gds", "nokit", tmp_path / "m.log")
    assert "could not run" not in str(e.value)       # a run its hang guard stopped is no pass


def test_magic_output_damage_fails(run):
    text = (run["out"] / "magic_drc.log").read_text()
    assert drc.parse_magic(text)[0] == []
    for bad in (text.replace("ZUCAS_DRC_DONE", ""),                  # did not finish
                re.sub(r"^ZUCAS_DRC_TOTAL.*\n", "", text, flags=re.M),   # no count
                re.sub(r"^ZUCAS_DRC_TOTAL 0", "ZUCAS_DRC_TOTAL ", text, flags=re.M),
                re.sub(r"^ZUCAS_DRC_TOTAL 0", "ZUCAS_DRC_TOTAL 1", text, flags=re.M),
                text.split("ZUCAS_DRC_TOTAL")[0], ""):
        assert drc.parse_magic(bad)[0]


def test_lyrdb_damage_fails(run, tmp_path):
    text = (run["out"] / f"{TOP}_klayout.lyrdb").read_text()
    p = tmp_path / "x.lyrdb"
    no_cats = re.sub(r"<categories>.*</categories>", "<categories/>", text, count=1, flags=re.S)
    assert no_cats != text
    for bad in (no_cats, text[: len(text) // 2], ""):
        p.write_text(bad)
        assert drc.parse_lyrdb(p)[0]
    assert drc.parse_lyrdb(tmp_path / "none.lyrdb")[0]


# --- LVS must-fail cases -----------------------------------------------------------------------
@pytest.mark.parametrize("inst,pin1,pin2", [("u_maj1", "A", "A_N"), ("u_and01", "X", "X_N"),
                                            ("u_mux2", "S", "S_N")])
def test_swapped_nets_fail_lvs(run, tmp_path, inst, pin1, pin2):
    """After routing, two pins of one instance exchanged in a copy of the powered Verilog
    (the A and A_N inputs of a carry cell, as issue 7 asks; a cell's two outputs; one mux
    cell's S and S_N, as issue 13 asks): LVS
    of the unchanged layout against it must fail."""
    src = run["out"] / f"{TOP}_pwr.v"
    bad_v = tmp_path / f"{TOP}_pwr.v"
    bad_v.write_text(_case("swap_nets").apply(src.read_text(), inst, pin1, pin2))
    assert bad_v.read_text() != src.read_text()
    spice = run["out"] / "lvs" / f"{TOP}_extracted.spice"
    from zucas.cells import CELLS
    schem = [REPO / "cells" / f"{c.short}.spice" for c in CELLS]
    report = lvs.run_netgen(spice, TOP, bad_v, schem, tmp_path)
    problems = lvs.verdict(report.read_text())
    assert any("final result" in p for p in problems), problems
    # the unswapped netlist, same extraction, same call, matches
    (tmp_path / "good").mkdir()
    good = lvs.run_netgen(spice, TOP, src, schem, tmp_path / "good")
    assert lvs.verdict(good.read_text()) == []


def test_netgen_report_damage_fails(run):
    text = (run["out"] / "lvs" / "lvs_report.txt").read_text()
    assert lvs.verdict(text) == []
    i = text.rindex("Final result:")
    for bad in (text[:i],                                       # truncated before the verdict
                text[:len(text) // 2], "",
                text[:i] + "Final result: Netlists do not match.\n",
                text + "\nProperty errors were found.\n",
                text + "\nThe following cells had property errors:\n zucas12t__inv_1\n",
                text.replace("Final result:", "Netlists match uniquely with port errors.\n"
                                              "Final result:", 1)):
        assert lvs.verdict(bad)


def test_lvs_top_ports_compared(run):
    spice = (run["out"] / "lvs" / f"{TOP}_extracted.spice").read_text()
    ver = (run["out"] / f"{TOP}_pwr.v").read_text()
    assert lvs.port_problems(spice, ver, TOP) == []
    # deliberate test damage: the layout's top cell loses its `cout` port, or gains one
    head = re.search(rf"^\.subckt {TOP}\b.*?\n(?:\+.*\n)*", spice, re.M | re.I)
    lost = (spice[:head.start()] + re.sub(r" cout(?=\s)", "", head.group(0), count=1)
            + spice[head.end():])
    assert lost != spice
    assert lvs.port_problems(lost, ver, TOP)
    extra = re.sub(rf"^(\.subckt {TOP}\b)", r"\1 nokit", spice, count=1, flags=re.M | re.I)
    assert lvs.port_problems(extra, ver, TOP)
    assert lvs.port_problems(spice, ver.replace(f"module {TOP}", "module nokit"), TOP)


def test_lvs_port_lists():
    sp = ".subckt top a b\n+ VPWR VGND\nX1 a b c\n.ends\n"
    assert lvs.subckt_ports(sp, "top") == ["a", "b", "VPWR", "VGND"]
    assert lvs.subckt_ports(sp, "nokit") is None
    assert lvs.verilog_ports("module top (a,\n b);\nendmodule", "top") == ["a", "b"]


def test_extraction_missing_gds_fails(tmp_path):
    with pytest.raises(tools.ToolError):
        lvs.extract(tmp_path / "none.gds", TOP, tmp_path)


# --- inputs ------------------------------------------------------------------------------------
def test_wrong_site_size_fails(tmp_path):
    lef_dir = tmp_path / "lef"
    shutil.copytree(REPO / "library" / "lef", lef_dir)
    site = lef_dir / "zucas12t__site.lef"
    # deliberate test damage: site height 4.8 -> 4.4
    text = site.read_text()
    bad = re.sub(r"SIZE\s+0\.46\d*\s+BY\s+4\.80*", "SIZE 0.46 BY 4.40", text)
    assert bad != text
    site.write_text(bad)
    with pytest.raises(tools.ToolError):
        flow.project_setup(tmp_path, lef_dir=lef_dir)


def test_missing_input_fails_the_flow(tmp_path):
    with pytest.raises(tools.ToolError):
        flow.project_setup(tmp_path, gds_dir=tmp_path / "nogds")
    p = guard.run(["python3", "-m", "zucas.block.flow", "--out", str(tmp_path / "o")],
                  guard.Guard("the block flow with no kit", 1, "runs", NOKIT_FLOW_S, 0),
                  cwd=REPO, capture_output=True, text=True,
                  env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert p.returncode != 0


# --- taps placed by the flow (zucas/block/taps.py) ----------------------------------------------
def test_taps_stand_inside_rows_within_reach(run):
    s = _step(run, "taps")
    assert s["ok"], s["problems"]
    assert s["summary"]["rows_with_inside_tap"], s["summary"]
    assert 0 < s["summary"]["worst_reach_um"] <= 15.0


def _def(rows, comps, dbu=1000):
    """A small DEF text: rows [(name, x0, y, sites)], comps [(name, master, x, y)] (DEF units)."""
    L = ["VERSION 5.8 ;", f"UNITS DISTANCE MICRONS {dbu} ;"]
    L += [f"ROW {n} zucas12t_site {x0} {y} N DO {k} BY 1 STEP 460 0 ;" for n, x0, y, k in rows]
    L.append(f"COMPONENTS {len(comps)} ;")
    L += [f"    - {n} {m} + PLACED ( {x} {y} ) N ;" for n, m, x, y in comps]
    L += ["END COMPONENTS", "END DESIGN"]
    return "\n".join(L) + "\n"


TAP, LOGIC_CELL = "zucas12t__tap_1", "zucas12t__inv_1"
WIDTHS = {TAP: 0.46, LOGIC_CELL: 0.46}


@pytest.mark.parametrize("gap_sites,ok", [(32, True), (33, False)])
def test_tap_reach_just_inside_and_just_past(gap_sites, ok):
    """A row of tap | logic ... logic | tap where the middle cell's far edge is 14.72 um
    (32 sites) from the left tap, or 15.18 um (33 sites), with the right tap as far again."""
    n = 2 * gap_sites + 2
    comps = [("PHY_EDGE_L", TAP, 0, 0), ("PHY_EDGE_R", TAP, (n - 1) * 460, 0)]
    comps += [(f"u{k}", LOGIC_CELL, k * 460, 0) for k in range(1, n - 1)]
    # a tapcell tap inside another row, so that only the reach is judged here
    comps += [("PHY_EDGE_L2", TAP, 0, 4800), ("TAP_IN", TAP, 920, 4800), ("PHY_EDGE_R2", TAP, 1840, 4800)]
    text = _def([("ROW_0", 0, 0, n), ("ROW_1", 0, 4800, 5)], comps)
    problems, s = taps.check(text, TAP, WIDTHS)
    assert (problems == []) is ok, problems
    if not ok:
        assert len(problems) == 2 and all("reaches" in p for p in problems), problems


def test_tap_fillers_do_not_count_and_a_row_without_inside_tap_fails():
    comps = [("PHY_EDGE_L", TAP, 0, 0), ("FILLER_1", TAP, 460, 0), ("u1", LOGIC_CELL, 920, 0),
             ("PHY_EDGE_R", TAP, 1380, 0)]
    problems, _ = taps.check(_def([("ROW_0", 0, 0, 4)], comps), TAP, WIDTHS)
    assert problems == ["no row holds a tapcell tap inside it (rows too short to exercise the "
                        "tap spacing)"], problems
    # a row whose only taps are fillers has no tap at all
    comps = [("FILLER_0", TAP, 0, 0), ("u1", LOGIC_CELL, 460, 0), ("TAP_X", TAP, 920, 4800)]
    problems, _ = taps.check(_def([("ROW_0", 0, 0, 2), ("ROW_1", 0, 4800, 3)], comps), TAP, WIDTHS)
    assert "row ROW_0: no tap" in problems


def test_routed_block_fills_its_gaps(run):
    """The routed DEF: the gaps hold the fill cells; every tap cell is a tapcell tap or end cap.
    Taps may meet other cells at a corner across a row edge: the row-boundary gate
    (tests/test_row_boundaries.py) checks every such meeting of the row cells."""
    text = (run["out"] / f"{TOP}.def").read_text()
    setup = run["setup"]
    from zucas.cells import CELLS
    assert setup.fillers == sorted(c.name for c in CELLS if c.kind == "fill")
    _, _, comps = taps.read_def(text)
    masters = {m for _, m, _, _ in comps}
    assert set(setup.fillers) <= masters, masters
    assert all(n.startswith(taps.PREFIXES) for n, m, _, _ in comps if m == setup.tap)


def test_tap_check_on_a_damaged_def(run, tmp_path):
    text = (run["out"] / f"{TOP}.def").read_text()
    widths = {m: v["size"][0] for m, v in run["setup"].lef["macros"].items()}
    assert taps.check(text, run["setup"].tap, widths)[0] == []
    # deliberate test damage: every tap inside a row renamed as a filler
    bad = re.sub(r"^(\s*- )TAP_(\S+)", r"\1FILLER_T\2", text, flags=re.M)
    assert bad != text
    assert taps.check(bad, run["setup"].tap, widths)[0]
    a, b = text.index("\nCOMPONENTS "), text.index("\nEND COMPONENTS")
    cut = text[:(a + b) // 2]                                   # cut inside COMPONENTS
    for garbled in (cut, text.replace("UNITS DISTANCE MICRONS", "UNITS X"), ""):
        with pytest.raises(taps.TapError):
            taps.check(garbled, run["setup"].tap, widths)


# --- setup at ss: a figure of section 8.1 that may not be met yet (issue 7) ---------------------
UNMET = REPO / "UNMET.md"


def listed_setup_miss(unmet_text, corner, slack, tol=0.02):
    """True if UNMET.md lists the block's setup slack at `corner` with the measured value
    (a line naming 'setup slack at <corner>' and '<slack> ns', to tol)."""
    for line in unmet_text.splitlines():
        if f"setup slack at {corner}" in line:
            for v in re.findall(r"(-?\d+\.\d+) ns", line):
                if abs(float(v) - slack) <= tol:
                    return True
    return False


def test_setup_at_ss_is_met_or_listed_on_unmet(run):
    """The setup check at ss runs on every run and prints its slack; a miss is a figure not yet
    met, which UNMET.md must list with the measured slack (issue 7, section 2)."""
    c = corners.SETUP_CORNER
    s = _step(run, f"setup_{c}")
    slack = s["summary"]["slack"]
    assert isinstance(slack, float), s
    print(f"block setup slack at {c}: {slack:.4f} ns ({'met' if slack >= 0 else 'MISSED'})")
    if slack >= 0:
        assert s["ok"] and s["problems"] == []
    else:
        assert not s["ok"] and s["problems"], s
        assert listed_setup_miss(UNMET.read_text(), c, slack), \
            f"the setup miss at {c} ({slack:.3f} ns) is not on UNMET.md with its slack"


def test_setup_miss_listing_must_fail_cases():
    c = corners.SETUP_CORNER
    row = f"- the block's setup slack at {c} is -1.234 ns (a figure not yet met)\n"
    assert listed_setup_miss(row, c, -1.234)
    assert listed_setup_miss(row, c, -1.25)              # within 0.02 ns
    assert not listed_setup_miss(row, c, -1.26)          # stale value
    assert not listed_setup_miss("", c, -1.234)          # row removed
    assert not listed_setup_miss(row.replace(c, "tt_025C_1v80"), c, -1.234)


def test_only_a_violated_setup_at_the_setup_corner_is_a_figure():
    c = corners.SETUP_CORNER
    probs = [f"{c}: setup {c}: a[0] -> cout slack -1.2 (VIOLATED)",
             f"{c}: counts: setup_violations = 3",
             f"tt_025C_1v80: setup tt_025C_1v80: a[0] -> cout slack -0.1 (VIOLATED)",
             f"{c}: hold {c}: a[0] -> cout slack -0.1 (VIOLATED)",
             f"{c}: limits: max slew on cout: 1.6 > 1.5 (VIOLATED)",
             f"{c}: setup {c}: path from a[0] not understood",
             f"{c}: counts: setup_violations missing",
             f"{c}: no setup slack (the setup corner of section 8.1)"]
    miss, rest = flow.setup_miss(probs)
    assert miss == probs[:2] and rest == probs[2:]
