"""The routed block of issue 2 (section 5.7): `zucas_and4` placed and routed by OpenROAD, timed
by OpenSTA under the SDC of the specification, section 8.1, its merged GDS clean in Magic
drc(full) and the kit's KLayout deck, and LVS-clean against its powered Verilog.

The flow runs once (into a temp folder) and its outputs are then damaged on copies: each
damage must fail its gate.
"""
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zucas.block import drc, flow, liberty, lvs, netlist, sta, tools

REPO = tools.REPO
CASES = REPO / "tests" / "cases" / "block"
TOP = "zucas_and4"


def _case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    out = tmp_path_factory.mktemp("block")
    gate = flow.run(out)
    return {"gate": gate, "out": out}


def _step(run, name):
    steps = run["gate"].steps
    assert name in steps, f"step {name} did not run: {run['gate'].text()}"
    return steps[name]


# --- the netlist -----------------------------------------------------------------------------
def test_netlist_function_and_structure():
    b = netlist.and4()
    netlist.check(b)
    netlist.truth_check(b)
    text = netlist.verilog(b)
    assert text.count("zucas12t__inv_1 ") == 4
    assert text.count("zucas12t__dcvs_and2_1 ") == 3


def test_netlist_wrong_wiring_fails():
    # deliberate test bug: the top AND reads ab_n where it should read ab
    b = netlist.and4()
    insts = list(b.instances)
    name, short, conns = insts[-1]
    insts[-1] = (name, short, tuple((p, "ab_n" if n == "ab" else n) for p, n in conns))
    bad = netlist.Block(b.name, b.inputs, b.outputs, tuple(insts), b.functions)
    with pytest.raises(netlist.NetlistError):
        netlist.check(bad)
        netlist.truth_check(bad)


def test_makefile_block_target_runs_the_flow():
    mk = (REPO / "Makefile").read_text()
    assert re.search(r"^block:.*\n\t\$\(PY\) -m zucas\.block\.flow --out build/block\s*$", mk, re.M)


# --- the gates on the real run ---------------------------------------------------------------
def test_flow_ran_every_step(run):
    for name in ("inputs", "netlist", "liberty", "sdc", "openroad", "sta", "gds", "drc_magic",
                 "drc_klayout", "lvs"):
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


# --- STA must-fail cases ---------------------------------------------------------------------
def _sta_expect(run):
    from zucas.cells import CELLS
    return dict(corners=["tt_025C_1v80"], outputs=["y", "y_n"], power_ports=["VPWR", "VGND"],
                lef_macros=sorted(c.name for c in CELLS))


def _report(run):
    p = run["out"] / "sta_report.txt"
    assert p.is_file(), "no STA report"
    return p.read_text()


def test_sta_report_parses_clean(run):
    problems, summary = sta.check(_report(run), **_sta_expect(run))
    assert problems == []
    assert summary["counts"] and set(summary["limits"]) == set(sta.LIMIT_BLOCKS)


def test_missing_sdc_fails(run, tmp_path):
    cfg = (run["out"] / "sta_config.tcl").read_text()
    m = re.search(r"^set corners \{\{(\S+) (\S+) (\S*)\}\}$", cfg, re.M)
    assert m, cfg
    corners = [(m.group(1), m.group(2), m.group(3))]
    with pytest.raises(tools.ToolError, match="SDC"):
        sta.run(corners, run["out"] / f"{TOP}_routed.v", TOP, tmp_path / "none.sdc",
                ["x"], tmp_path)
    # the Tcl script refuses it on its own too (exit 1), without the Python check
    bad = re.sub(r"^set sdc .*$", f"set sdc {tmp_path / 'none.sdc'}", cfg, flags=re.M)
    (tmp_path / "cfg.tcl").write_text(bad)
    with pytest.raises(tools.ToolError):
        tools.run(["sta", "-no_init", "-no_splash", "-exit", sta.SCRIPT], tmp_path / "sta.log",
                  env={"ZUCAS_STA_CONFIG": str(tmp_path / "cfg.tcl")})


def _damages(text):
    """Deliberate test damage to copies of a real STA report: (label, damaged text)."""
    lines = text.splitlines()
    out = [("truncated at half", "\n".join(lines[:len(lines) // 2])),
           ("last line cut", "\n".join(lines[:-1])),
           ("empty", ""),
           ("garbled number", re.sub(r"(\d+\.\d+)(\s+slack \(MET\))", r"\1x\2", text, count=1)),
           ("garbled section line", text.replace("FOUND ", "FUOND ", 1))]
    for sec in ("lib_cells", "link", "parasitics", "check_setup", "setup tt_025C_1v80",
                "hold tt_025C_1v80", "limits", "counts"):
        pat = rf"^ZUCAS_SECTION {re.escape(sec)}\n.*?^ZUCAS_END {re.escape(sec)}\n"
        new, n = re.subn(pat, "", text, count=1, flags=re.M | re.S)
        assert n == 1, sec
        out.append((f"section {sec} removed", new))
    out.append(("section end removed", text.replace("ZUCAS_END limits\n", "", 1)))
    return out


def test_damaged_sta_report_fails(run):
    text = _report(run)
    for label, bad in _damages(text):
        problems, _ = sta.check(bad, **_sta_expect(run))
        assert problems, label


def _set_slack(text, section, new_slack, state):
    """Deliberate test damage: the first path of a section gets the given slack; its
    required time is moved with it so that the report stays self-consistent."""
    pat = rf"(^ZUCAS_SECTION {re.escape(section)}\n)(.*?)(^ZUCAS_END {re.escape(section)}\n)"
    m = re.search(pat, text, re.M | re.S)
    body = m.group(2)
    arr = float(re.search(r"^\s+(-?[\d.]+)\s+data arrival time", body, re.M).group(1))
    req = arr + new_slack if section.startswith("setup") else arr - new_slack

    def fix(mm):
        return mm.group(0).replace(mm.group(1), f"{req:.4f}")
    body2 = re.sub(r"^\s+(-?[\d.]+)\s+data required time", fix, body, count=2, flags=re.M)
    body2 = re.sub(r"^(\s+)(-?[\d.]+)(\s+)slack \((MET|VIOLATED)\)",
                   lambda mm: f"{mm.group(1)}{new_slack:.4f}{mm.group(3)}slack ({state})",
                   body2, count=1, flags=re.M)
    return text[:m.start(2)] + body2 + text[m.end(2):]


@pytest.mark.parametrize("section", ["setup tt_025C_1v80", "hold tt_025C_1v80"])
def test_slack_just_past_zero_fails(run, section):
    text = _report(run)
    ok, _ = sta.check(_set_slack(text, section, 0.0, "MET"), **_sta_expect(run))
    assert ok == [], "a slack of exactly 0 meets timing"
    bad, _ = sta.check(_set_slack(text, section, -0.0001, "VIOLATED"), **_sta_expect(run))
    assert bad
    # a negative slack mislabelled MET still fails
    bad, _ = sta.check(_set_slack(text, section, -0.0001, "MET"), **_sta_expect(run))
    assert bad


@pytest.mark.parametrize("block,word", [("max slew", "slew"), ("max fanout", "fanout"),
                                        ("max capacitance", "capacitance")])
def test_limit_just_past_fails(run, block, word):
    text = _report(run)
    m = re.search(rf"^{block}\n\n(Pin .*)\n{block}\s+(-?[\d.]+)\n{word}\s+(-?[\d.]+)\n-+\n"
                  rf"Slack\s+(-?[\d.]+) \(MET\)\n", text, re.M)
    assert m, block
    pin, limit = m.group(1), float(m.group(2))

    def with_actual(actual, state):
        # deliberate test damage: the worst pin of this check gets the given value
        new = (f"{block}\n\n{pin}\n{block}    {limit:.4f}\n{word}    {actual:.4f}\n"
               f"----------\nSlack    {limit - actual:.4f} ({state})\n")
        return text.replace(m.group(0), new, 1)
    ok, _ = sta.check(with_actual(limit, "MET"), **_sta_expect(run))
    assert ok == [], "a value equal to its limit passes"
    step = 1 if block == "max fanout" else 0.0001
    bad, _ = sta.check(with_actual(limit + step, "VIOLATED"), **_sta_expect(run))
    assert bad
    bad, _ = sta.check(with_actual(limit + step, "MET"), **_sta_expect(run))
    assert bad


@pytest.mark.parametrize("name", ["max_slew_violations", "max_capacitance_violations",
                                  "max_fanout_violations", "setup_violations",
                                  "hold_violations"])
def test_violation_count_fails(run, name):
    bad = re.sub(rf"^{name} 0$", f"{name} 1", _report(run), count=1, flags=re.M)
    assert sta.check(bad, **_sta_expect(run))[0]


def test_missing_lib_cell_and_unlinked_instance_fail(run):
    text = _report(run)
    bad = re.sub(r"^FOUND (\S+)$", r"MISSING \1", text, count=1, flags=re.M)
    assert sta.check(bad, **_sta_expect(run))[0]
    bad = re.sub(r"^LINKED (\S+) (\S+)$", r"UNLINKED \1 \2", text, count=1, flags=re.M)
    assert sta.check(bad, **_sta_expect(run))[0]
    bad = text.replace("ZUCAS_SECTION link\n",
                       "Warning: x.v line 1, module y not found. Creating black box for z.\n"
                       "ZUCAS_SECTION link\n", 1)
    assert sta.check(bad, **_sta_expect(run))[0]
    exp = _sta_expect(run)
    exp["lef_macros"] = exp["lef_macros"] + ["zucas12t__nokit_1"]
    assert sta.check(text, **exp)[0]


@pytest.mark.parametrize("section", ["setup tt_025C_1v80", "hold tt_025C_1v80"])
def test_one_endpoint_missing_fails(run, section):
    # deliberate test damage: the section loses the path to one output; the other stays
    text = _report(run)
    m = re.search(rf"^ZUCAS_SECTION {re.escape(section)}\n(Startpoint: .*?)(?=^Startpoint: )",
                  text, re.M | re.S)
    assert m
    bad = text.replace(m.group(1), "", 1)
    assert sta.check(bad, **_sta_expect(run))[0]


def test_unconstrained_signal_endpoint_fails(run):
    text = _report(run)
    bad = text.replace("ZUCAS_SECTION check_setup\n", "ZUCAS_SECTION check_setup\n"
                       "Warning: There is 1 unconstrained endpoint.\n  y\n", 1)
    assert sta.check(bad, **_sta_expect(run))[0]


def test_spef_not_read_fails(run):
    bad = re.sub(r"^SPEF (\S+) \S+$", r"NONE \1", _report(run), count=1, flags=re.M)
    assert sta.check(bad, **_sta_expect(run))[0]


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
                      "-r", CASES / "plant_met1_spacing.py"], d / "plant.log")
    assert "ZUCAS_PLANTED" in text
    return bad


def test_spacing_at_the_rule_is_not_a_spacing_error(run, tmp_path):
    # the same two squares 0.14 um apart (= m1.2): no spacing error in either tool (the
    # KLayout deck still flags them as floating metal, m1.x, which is not what is tested here)
    gds = run["out"] / f"{TOP}.gds"
    ok = tmp_path / f"{TOP}.gds"
    tools.run(["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"out_gds={ok}", "-rd",
               "gap=0.14", "-r", CASES / "plant_met1_spacing.py"], tmp_path / "plant.log")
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
    with pytest.raises(tools.ToolError):
        drc.run_magic(run["out"] / f"{TOP}.gds", "nokit", tmp_path / "m.log")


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
def test_swapped_nets_fail_lvs(run, tmp_path):
    src = run["out"] / f"{TOP}_pwr.v"
    bad_v = tmp_path / f"{TOP}_pwr.v"
    bad_v.write_text(_case("swap_nets").apply(src.read_text()))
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
    # deliberate test damage: the layout's top cell loses its `y` port, or gains one
    lost = re.sub(rf"^(\.subckt {TOP}\b.*?) y(\s)", r"\1\2", spice, count=1, flags=re.M | re.I)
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
    p = subprocess.run(["python3", "-m", "zucas.block.flow", "--out", str(tmp_path / "o")],
                       cwd=REPO, capture_output=True, text=True,
                       env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert p.returncode != 0
