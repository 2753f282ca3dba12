"""Hang guards (zucas/guard.py; issue 12, section 2): the limit is 8 x (base_s + units x unit_s);
a run that outlasts its guard is stopped within seconds and fails with "could not run" and the
guard's text, never passes; a program that is not on PATH fails the same way.

For zucas.block.tools.run and each runner that starts a tool under a guard, one case: the tool
is a stub on PATH (a temporary folder put first) that sleeps 30 s, the guard is made tiny (by
argument, or by the runner's module figures set small with monkeypatch), and the run must fail
naming its guard in well under the stub's 30 s."""
import os
import re
import stat
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from zucas import guard
from zucas.guard import Guard

ROOT = Path(__file__).resolve().parents[1]
FAST_S = 5.0             # a stopped run must come back well before the stub's 30 s
TINY = Guard("a stub that sleeps", 1, "units", 0.005, 0.005)     # limit 0.08 s


# --- the guard itself ----------------------------------------------------------------------
def test_limit_is_load_room_times_base_plus_units_times_unit():
    g = Guard("x", 7, "cells", 3.0, 2.0)
    assert guard.LOAD_ROOM == 8
    assert g.limit_s == pytest.approx(8 * (2.0 + 7 * 3.0)) == pytest.approx(184.0)
    # unequal inputs: exchanging base and unit, or units and unit, changes the limit
    assert Guard("x", 7, "cells", 2.0, 3.0).limit_s == pytest.approx(8 * (3.0 + 7 * 2.0))
    assert Guard("x", 3.0, "cells", 7, 2.0).limit_s == pytest.approx(8 * (2.0 + 3.0 * 7))
    assert Guard("x", 0, "cells", 3.0, 2.0).limit_s == pytest.approx(16.0)
    t = g.text()
    assert "184 s" in t and "2 s" in t and "7 cells x 3 s" in t
    assert g.message().startswith("could not run: x: stopped by its hang guard of 184 s")


class MyError(Exception):
    pass


def test_a_run_past_its_guard_raises_the_callers_error_in_seconds():
    g = Guard("sleep 30", 1, "sleeps", 0.01, 0.01)          # limit 0.16 s
    t0 = time.monotonic()
    with pytest.raises(MyError) as e:
        guard.run(["sleep", "30"], g, error=MyError, capture_output=True)
    assert time.monotonic() - t0 < FAST_S
    assert str(e.value).startswith("could not run: sleep 30: ") and g.text() in str(e.value)


def test_a_run_within_its_guard_returns_its_result():
    r = guard.run([sys.executable, "-c", "print('done')"], Guard("python", 1, "runs", 5.0, 1.0),
                  capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.strip() == "done"


def test_a_missing_program_could_not_run():
    with pytest.raises(MyError, match=r"^could not run: .*zucas-no-such-program is not on PATH"):
        guard.run(["zucas-no-such-program"], TINY, error=MyError)
    with pytest.raises(guard.CouldNotRun, match="could not run"):
        guard.run(["zucas-no-such-program"], TINY)


def test_block_tools_run_missing_program_could_not_run(tmp_path):
    from zucas.block import tools
    with pytest.raises(tools.ToolError, match="^could not run: zucas-no-such-program is not on PATH"):
        tools.run(["zucas-no-such-program"], tmp_path / "x.log", guard=TINY)


# --- stubs that sleep ------------------------------------------------------------------------
@pytest.fixture
def stubs(tmp_path, monkeypatch):
    """A folder first on PATH where stub(name) puts a program that sleeps 30 s."""
    d = tmp_path / "stubs"
    d.mkdir()
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")

    def stub(*names):
        for n in names:
            p = d / n
            p.write_text("#!/bin/sh\nexec sleep 30\n")
            p.chmod(p.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return stub


@pytest.fixture
def tiny_magic_views(monkeypatch):
    """zucas.signoff.views' Magic guard figures made tiny (limit 0.08 s for any layout)."""
    from zucas.signoff import views
    monkeypatch.setattr(views, "MAGIC_BASE_S", 0.01)
    monkeypatch.setattr(views, "MAGIC_RECT_S", 0.0)


def stopped(call, error, what):
    """call() must raise `error` saying "could not run", naming `what`, within FAST_S."""
    t0 = time.monotonic()
    with pytest.raises(error) as e:
        call()
    assert time.monotonic() - t0 < FAST_S, "the guard did not stop the run in time"
    msg = str(e.value)
    assert "could not run" in msg and "hang guard" in msg and what in msg, msg
    return msg


def small_gds(path):
    """A one-box GDS (zucas.layoutcount reads it: 1 shape)."""
    import klayout.db as db
    ly = db.Layout()
    ly.create_cell("TOP").shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 100, 100))
    ly.write(str(path))
    return path


def test_block_tools_run_guard_hit(stubs, tmp_path):
    from zucas.block import tools
    stubs("magic")
    msg = stopped(lambda: tools.run(["magic", "x"], tmp_path / "m.log", guard=TINY),
                  tools.ToolError, TINY.text())
    assert str(tmp_path / "m.log") in msg


def test_block_magic_drc_guard_hit(stubs, tmp_path, monkeypatch):
    from zucas.block import drc, tools
    stubs("magic")
    monkeypatch.setattr(drc, "MAGIC_BASE_S", 0.01)
    monkeypatch.setattr(drc, "MAGIC_SHAPE_S", 0.0)
    stopped(lambda: drc.run_magic(small_gds(tmp_path / "b.gds"), "TOP", tmp_path / "d.log"),
            tools.ToolError, "Magic DRC of b.gds")


def test_block_extraction_and_netgen_guard_hits(stubs, tmp_path, monkeypatch):
    from zucas.block import lvs, tools
    stubs("magic", "netgen")
    monkeypatch.setattr(lvs, "EXTRACT_BASE_S", 0.01)
    monkeypatch.setattr(lvs, "EXTRACT_SHAPE_S", 0.0)
    stopped(lambda: lvs.extract(small_gds(tmp_path / "b.gds"), "TOP", tmp_path / "x"),
            tools.ToolError, "Magic extraction of b.gds")
    monkeypatch.setattr(lvs, "NETGEN_BASE_S", 0.01)
    monkeypatch.setattr(lvs, "NETGEN_LINE_S", 0.0)
    files = []
    for n in ("lay.spice", "top.v", "cell.spice"):
        (tmp_path / n).write_text("* stub\n")
        files.append(tmp_path / n)
    stopped(lambda: lvs.run_netgen(files[0], "TOP", files[1], [files[2]], tmp_path),
            tools.ToolError, "netgen LVS of TOP")


def test_block_sta_guard_hit(stubs, tmp_path, monkeypatch):
    from zucas.block import sta, tools
    stubs("sta")
    monkeypatch.setattr(sta, "BASE_S", 0.01)
    monkeypatch.setattr(sta, "MB_S", 0.0)
    for n in ("a.lib", "a.sdc", "a.v"):
        (tmp_path / n).write_text("stub\n")
    stopped(lambda: sta.run(("tt", tmp_path / "a.lib", ""), tmp_path / "a.v", "TOP",
                            tmp_path / "a.sdc", ["X"], tmp_path),
            tools.ToolError, "OpenSTA at tt")


def test_block_def2stream_guard_hit(stubs, tmp_path, monkeypatch):
    from zucas.block import gds, tools
    stubs("klayout")
    monkeypatch.setattr(gds, "KLAYOUT_BASE_S", 0.01)
    monkeypatch.setattr(gds, "COMPONENT_S", 0.0)
    (tmp_path / "a.def").write_text("VERSION 5.8 ;\nCOMPONENTS 3 ;\nEND COMPONENTS\n")
    monkeypatch.setattr(gds, "write_lyt", lambda out, lefs: tmp_path / "a.lyt")
    monkeypatch.setattr(tools, "flow_home", lambda: tmp_path)
    stopped(lambda: gds.merge("TOP", tmp_path / "a.def", [], [], tmp_path),
            tools.ToolError, "KLayout def2stream of TOP")


def test_block_def_without_components_could_not_run(tmp_path):
    from zucas.block import gds, tools
    (tmp_path / "a.def").write_text("VERSION 5.8 ;\n")      # DELIBERATE TEST DAMAGE: no count
    with pytest.raises(tools.ToolError, match="could not run: no COMPONENTS"):
        gds.def_components(tmp_path / "a.def")


def test_block_openroad_guard_hit(stubs, tmp_path, monkeypatch):
    from zucas.block import pnr, tools
    stubs("openroad")
    monkeypatch.setattr(pnr, "BASE_S", 0.01)
    monkeypatch.setattr(pnr, "CELL_S", 0.0)
    monkeypatch.setattr(pnr, "floorplan", lambda *a: {"die": (0, 0, 1, 1), "core": (0, 0, 1, 1)})
    monkeypatch.setattr(pnr, "pdn_straps", lambda core: {})
    monkeypatch.setattr(pnr, "tracks_tcl", lambda tracks: "")
    setup = SimpleNamespace(
        lef={"macros": {"C": {"size": (1.0, 1.0)}, "T": {"size": (1.0, 1.0)}}},
        instance_masters=["C", "C"], tap="T", site_w=1.0, row_h=1.0, tap_distance=1.0,
        tracks={}, tech_lef="t.lef", lefs=[], libs=[], verilog="a.v", top="TOP", site="S",
        fillers=[], rail_w=0.1)
    stopped(lambda: pnr.run(setup, tmp_path, []), tools.ToolError,
            "OpenROAD place and route of TOP")


def test_compare_power_and_versions_guard_hits(stubs, tmp_path, monkeypatch):
    from zucas.block import sta
    from zucas.compare import CompareError, block as cblock
    stubs("sta", "openroad")
    monkeypatch.setattr(sta, "BASE_S", 0.01)
    monkeypatch.setattr(sta, "MB_S", 0.0)
    from zucas.block import tools
    stopped(lambda: cblock.run_power("tt", tmp_path / "a.lib", tmp_path / "a.spef",
                                     tmp_path / "a.v", "TOP", tmp_path / "a.sdc", tmp_path),
            tools.ToolError, "OpenSTA power at tt")
    monkeypatch.setattr(cblock, "VERSION_S", 0.01)
    stopped(lambda: cblock.tool_versions(tmp_path / "v"), CompareError, "openroad -version")


# --- the sign-off runners ------------------------------------------------------------------
def test_views_run_magic_guard_hit(stubs, tmp_path):
    from zucas.signoff import views
    stubs("magic")
    script = tmp_path / "s.tcl"
    script.write_text("quit\n")
    stopped(lambda: views.run_magic(script, {}, tmp_path, TINY), views.SignoffError, TINY.text())


def test_views_extract_guard_hit(stubs, tmp_path, tiny_magic_views):
    from zucas.signoff import views
    stubs("magic")
    mag = ROOT / "library" / "mag" / "zucas12t__inv_1.mag"
    stopped(lambda: views.extract_views("zucas12t__inv_1", mag, tmp_path / "run"),
            views.SignoffError, "Magic views of zucas12t__inv_1")


def test_klayout_drc_guard_hit(stubs, tmp_path, monkeypatch):
    from zucas.signoff import klayout_drc
    from zucas.signoff.views import SignoffError
    stubs("klayout")
    monkeypatch.setattr(klayout_drc, "BASE_S", 0.01)
    monkeypatch.setattr(klayout_drc, "SHAPE_S", 0.0)
    stopped(lambda: klayout_drc.run(small_gds(tmp_path / "a.gds"), "TOP", tmp_path / "a.lyrdb"),
            SignoffError, "KLayout DRC of a.gds")


def test_lvs_gate_guard_hit_is_a_fail(stubs, tmp_path, monkeypatch):
    from zucas.signoff import lvs
    stubs("netgen")
    monkeypatch.setattr(lvs, "NETGEN_BASE_S", 0.01)
    monkeypatch.setattr(lvs, "NETGEN_LINE_S", 0.0)
    net = ROOT / "cells" / "inv_1.spice"
    t0 = time.monotonic()
    v = lvs.lvs(net, net, "zucas12t__inv_1", tmp_path / "w")
    assert time.monotonic() - t0 < FAST_S
    assert not v.ok
    hit = [r for r in v.reasons if r.startswith("could not run: netgen LVS of zucas12t__inv_1")]
    assert hit and "hang guard" in hit[0], v.reasons


def test_funcgate_iverilog_and_vvp_guard_hits(stubs, tmp_path, monkeypatch):
    from zucas.cells import BY_SHORT
    from zucas.char import funcgate
    from zucas.char.bench import BenchError
    cell = BY_SHORT["inv_1"]
    vlog = ROOT / "library" / "verilog" / "zucas12t.v"
    vecs = funcgate.vectors(cell)
    # vvp: the real iverilog under its own guard (a busy machine may take it past a tiny one),
    # then a stub vvp whose guard alone is made tiny
    real_run = guard.run

    def tiny_vvp_guard(args, g, **kw):
        if args[0] == "vvp":
            g = Guard(g.what, g.units, g.unit, 0.0, 0.01)
        return real_run(args, g, **kw)
    monkeypatch.setattr(guard, "run", tiny_vvp_guard)
    stubs("vvp")
    stopped(lambda: funcgate.verilog_outputs(vlog, cell, vecs, tmp_path / "b"), BenchError,
            "vvp of zucas12t__inv_1")
    # iverilog: a stub, with the module's figures made tiny
    monkeypatch.setattr(funcgate, "VERILOG_BASE_S", 0.01)
    monkeypatch.setattr(funcgate, "VECTOR_S", 0.0)
    stubs("iverilog")
    stopped(lambda: funcgate.verilog_outputs(vlog, cell, vecs, tmp_path / "a"), BenchError,
            "iverilog of zucas12t__inv_1")


def test_compare_bench_guard_hit(stubs, tmp_path, monkeypatch):
    from zucas.cells import BY_SHORT
    from zucas.compare import CompareError, bench, dut
    stubs("ngspice")
    monkeypatch.setattr(bench, "NGSPICE_BASE_S", 0.01)
    monkeypatch.setattr(bench, "ANALYSIS_S", 0.0)
    cell = BY_SHORT["inv_1"]
    pex = ROOT / "build" / "pex" / f"{cell.name}.spice"
    assert pex.is_file(), f"missing {pex}: run `make views`"
    d = dut.ours(cell, pex)
    deck = bench.deck(d, "models.lib").splitlines()
    assert bench.analyses(d) == sum(1 for l in deck if l == "op" or l.startswith("tran ")) > 0
    stopped(lambda: bench.run(d, tmp_path / "s"), CompareError, f"ngspice session {d.label}")


def test_compare_provenance_guard_hit(stubs, monkeypatch):
    from zucas.compare import CompareError, provenance
    stubs("git")
    monkeypatch.setattr(provenance, "GIT_S", 0.01)
    stopped(lambda: provenance.commit(), CompareError, "git rev-parse")


def test_sizing_runners_guard_hits(stubs, tmp_path, monkeypatch):
    from zucas.sizing import inverter
    stubs("ngspice", "git")
    monkeypatch.setattr(inverter, "NGSPICE_BASE_S", 0.01)
    monkeypatch.setattr(inverter, "TRANSIENT_S", 0.0)
    stopped(lambda: inverter.run_corner("tt", [(1.0, 2.0)], tmp_path, "models.lib"),
            inverter.SizingError, "ngspice inverter sweep at tt")
    monkeypatch.setattr(inverter, "QUICK_S", 0.01)
    stopped(inverter.ngspice_version, inverter.SizingError, "ngspice -v")
    stopped(inverter.git_commit, inverter.SizingError, "git rev-parse")


# --- the synthesiser's runs ----------------------------------------------------------------
def test_synthesis_past_its_guard_could_not_run(tmp_path):
    from zucas.synth import acceptance
    case = ROOT / "tests" / "cases" / "synth" / "case_and2.spice"
    t0 = time.monotonic()
    syn = acceptance.synthesise(case, tmp_path / "out", hang=TINY)
    assert time.monotonic() - t0 < FAST_S
    assert not syn.ok and syn.stopped and syn.seconds == 0.0
    assert syn.reason == TINY.message()
    g = acceptance.synth_guard(case)
    assert g.units == 6 and g.unit == "devices"     # case_and2: six devices


def test_synth_bench_runners_guard_hits(stubs, tmp_path, monkeypatch):
    from zucas.synth import bench
    monkeypatch.setattr(bench, "STARTUP_GUARD", TINY)
    stopped(lambda: bench.startup(tmp_path), guard.CouldNotRun, TINY.text())
    stubs("git")
    monkeypatch.setattr(bench, "GIT_S", 0.01)
    stopped(bench.git_commit, guard.CouldNotRun, "git rev-parse")


def test_magic_drc_array_guard_hit(stubs, tmp_path, tiny_magic_views):
    from zucas.signoff import magic_drc, views
    stubs("magic")
    mag = magic_drc.array_mag("arr", ROOT / "library" / "mag",
                              magic_drc.cell_row("inv_1"), tmp_path)
    stopped(lambda: magic_drc.run_magic_drc(mag, tmp_path / "arr.gds"), views.SignoffError,
            "Magic drc(full) of arr")


def test_pin_extraction_guard_hit(stubs, tmp_path, tiny_magic_views):
    from zucas.signoff import pin_geometry, views
    stubs("magic")
    mag = ROOT / "library" / "mag" / "zucas12t__inv_1.mag"
    stopped(lambda: pin_geometry.run_magic_extract("zucas12t__inv_1", mag, tmp_path / "p"),
            views.SignoffError, "Magic pin extraction of zucas12t__inv_1")


def test_compare_extract_guard_hit(stubs, tmp_path, monkeypatch):
    from zucas.compare import CompareError, extract
    stubs("magic")
    monkeypatch.setattr(extract, "GDS_BASE_S", 0.01)
    monkeypatch.setattr(extract, "GDS_MB_S", 0.0)
    monkeypatch.setattr(extract, "CELL_S", 0.0)
    g = small_gds(tmp_path / "a.gds")
    msg = stopped(lambda: extract.extract([g], ["TOP"], tmp_path / "x"), CompareError,
                  "Magic extraction of 1 cells")
    assert re.search(r"from 0\.0 MB of GDS", msg), msg


# --- the measuring script --------------------------------------------------------------------
def test_guard_times_writes_each_program_run(tmp_path):
    """scripts/guard_times.py (the measurements behind the figures) records each program."""
    prog = tmp_path / "p.py"
    prog.write_text("import subprocess\nsubprocess.run(['sleep', '0.2'])\n"
                    "subprocess.run(['true'], capture_output=True)\n")
    out = tmp_path / "t.tsv"
    r = guard.run([sys.executable, str(ROOT / "scripts" / "guard_times.py"), str(out), str(prog)],
                  Guard("scripts/guard_times.py", 2, "runs", 1.0, 2.0), capture_output=True,
                  text=True)
    assert r.returncode == 0, r.stderr
    rows = [l.split("\t") for l in out.read_text().splitlines()]
    assert rows[0] == ["user_s", "sys_s", "wall_s", "cwd", "command"]
    assert [row[4] for row in rows[1:]] == ["sleep 0.2", "true"]
    for row in rows[1:]:
        assert all(float(x) >= 0 for x in row[:3])
    assert float(rows[1][2]) >= 0.19          # the wall time of `sleep 0.2`


def test_check_raises_on_a_non_zero_exit_as_subprocess_run_does():
    import subprocess
    from zucas import guard as g
    gd = g.Guard("exit 3", 1, "runs", 1.0, 1.0)
    assert g.run(["sh", "-c", "exit 3"], gd).returncode == 3
    with pytest.raises(subprocess.CalledProcessError):
        g.run(["sh", "-c", "exit 3"], gd, check=True)
    assert g.run(["sh", "-c", "exit 0"], gd, check=True).returncode == 0
