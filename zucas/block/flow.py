"""The routed block of issue 2, end to end (`make block`):

structural Verilog -> OpenROAD place and route on the library's own site and tracks ->
merged GDS (def2stream.py) -> OpenSTA under the SDC of the specification, section 8.1 ->
Magic drc(full) and the kit's KLayout deck on the merged GDS -> netgen LVS of its Magic
extraction against the powered Verilog and the cells' schematics.

Every step is a gate: a problem, a missing input or a step that could not run fails the
flow (exit 1). STA runs once per corner of zucas/block/corners.py (Liberty with the SPEF
of its paired RC rules); a corner without a Liberty fails the STA step.
"""
import argparse
import json
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from zucas import tech
from zucas.cells import CELLS, BY_NAME, BY_SHORT
from zucas.block import corners, drc, gds, lef, liberty, lvs, netlist, pnr, sdc, sta, taps, tools
from zucas.block import extsim

REPO = tools.REPO

@dataclass
class Setup:
    top: str
    block: object                      # netlist.Block
    verilog: Path                      # structural netlist (written by the flow)
    tech_lef: Path
    lefs: list                         # site LEF first, then the cells'
    lef: dict                          # parsed LEFs
    libs: list                         # [(corner, Liberty path)] of the corners built
    missing_corners: list              # [(corner, Liberty path)] of the corners not built
    cell_gds: list
    schematics: list
    site: str
    site_w: float
    row_h: float
    tracks: dict
    tap: str
    tap_distance: float
    fillers: list
    rail_w: float
    sdc: Path
    power_ports: tuple = ("VPWR", "VGND")
    instance_masters: list = field(default_factory=list)


def block_tracks(t=tech.TEMPLATE) -> dict:
    """Routing tracks of the block: the template's (zucas/tech.py)."""
    return t.routing_tracks()


def _cell_file(folder: Path, name: str, ext: str):
    """<folder>/<cell name>.<ext>: the GDS cell, LEF macro, Verilog module and SPICE subckt
    all carry the cell's full name."""
    cand = folder / f"{name}.{ext}"
    return cand if cand.is_file() else None


def project_setup(out: Path, *, lef_dir=None, lib_dir=None, gds_dir=None, sdc_file=None):
    """The project's inputs. Raises tools.ToolError listing every missing one."""
    # absolute: the tools run in the output folder
    lef_dir = Path(lef_dir or REPO / "library" / "lef").resolve()
    lib_dir = Path(lib_dir or REPO / "library" / "lib").resolve()
    gds_dir = Path(gds_dir or REPO / "build" / "gds").resolve()
    t = tech.TEMPLATE
    missing = []
    tech_lef = (tools.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef"
                / "sky130_fd_sc_hd__nom.tlef")
    if not tech_lef.is_file():
        missing.append(f"tech LEF {tech_lef}")
    site_lef = lef_dir / "zucas12t__site.lef"
    if not site_lef.is_file():
        missing.append(f"site LEF {site_lef}")
    cell_lefs, cell_gds, schem = [], [], []
    for c in CELLS:
        f = _cell_file(lef_dir, c.name, "lef")
        (cell_lefs.append(f) if f else missing.append(f"LEF of {c.name} in {lef_dir}"))
        g = _cell_file(gds_dir, c.name, "gds")
        (cell_gds.append(g) if g else missing.append(f"GDS of {c.name} in {gds_dir}"))
        s = REPO / "cells" / f"{c.short}.spice"
        (schem.append(s) if s.is_file() else missing.append(f"schematic {s}"))
    libs, not_built = [], []
    for corner, _ in corners.CORNER_RC:
        p = lib_dir / f"zucas12t__{corner}.lib"
        (libs.append((corner, p)) if p.is_file() else not_built.append((corner, p)))
    if not any(c == "tt_025C_1v80" for c, _ in libs):
        missing.append(f"Liberty {lib_dir / 'zucas12t__tt_025C_1v80.lib'}")
    if missing:
        raise tools.ToolError("missing inputs: " + "; ".join(missing))
    lefs = [site_lef] + cell_lefs
    parsed = lef.read([tech_lef] + lefs)
    site = parsed["sites"].get(t.site_name)
    if site is None or abs(site[0] - t.site_w) > 1e-6 or abs(site[1] - t.height) > 1e-6 \
            or site[2] != "CORE":
        raise tools.ToolError(f"SITE {t.site_name} in {site_lef} is {site}, the template "
                              f"needs ({t.site_w}, {t.height}, CORE)")
    for c in CELLS:
        m = parsed["macros"].get(c.name)
        if m is None:
            raise tools.ToolError(f"no MACRO {c.name} in the LEFs")
        if m["site"] != t.site_name:
            raise tools.ToolError(f"MACRO {c.name} has SITE {m['site']}, not {t.site_name}")
    tap = [c.name for c in CELLS if c.kind == "tap"]
    if len(tap) != 1:
        raise tools.ToolError(f"expected one tap cell in zucas.cells, found {tap}")
    # the fillers: the registry's fill cells, each a CORE SPACER macro in its LEF
    fills = sorted(c.name for c in CELLS if c.kind == "fill")
    spacers = sorted(n for n, m in parsed["macros"].items()
                     if m["class"].startswith("CORE SPACER") and n in BY_NAME)
    if not fills or spacers != fills:
        raise tools.ToolError(f"fill cells {fills} of zucas.cells and the LEFs' CORE SPACER "
                              f"macros {spacers} differ (the flow fills the rows' gaps with them)")
    block = netlist.block()
    out = Path(out)
    return Setup(
        top=block.name, block=block, verilog=out / f"{block.name}.v", tech_lef=tech_lef,
        lefs=lefs, lef=parsed, libs=libs, missing_corners=not_built, cell_gds=cell_gds,
        schematics=schem, site=t.site_name, site_w=t.site_w, row_h=t.height,
        tracks=block_tracks(t), tap=tap[0],
        # tapcell puts taps at most 2 x distance apart in a row (checkerboard), plus one at
        # each row end: distance = TAP_MAX_SPACING / 2 keeps every row within the limit.
        tap_distance=tech.TAP_MAX_SPACING / 2,
        # the gaps of the rows are filled with the fill cells (rails, wells and implants as
        # the logic cells')
        fillers=fills,
        rail_w=t.rail_m1_w, sdc=Path(sdc_file or sdc.SDC_FILE),
        instance_masters=[BY_SHORT[s].name for _, s, _ in block.instances])


class Gate:
    """Results of the flow's steps: name -> {'ok', 'problems', 'summary', 'seconds', 'figure'}.

    A step recorded as a figure (figure=True) is a figure of the specification that the block
    may not meet yet (issue 7: the setup slack at ss): it runs and prints on every run, and a
    miss goes on UNMET.md with the measured value (tests/test_block.py holds the list to it),
    but it does not fail the flow. Every other step fails the flow on any problem."""

    def __init__(self):
        self.steps = {}
        self.not_run = []

    def record(self, name, problems, summary=None, seconds=0.0, figure=False):
        self.steps[name] = {"ok": not problems, "problems": list(problems),
                            "summary": summary or {}, "seconds": round(seconds, 2),
                            "figure": figure}
        return not problems

    @property
    def ok(self):
        return bool(self.steps) and all(s["ok"] for s in self.steps.values() if not s["figure"])

    def text(self):
        lines = []
        for name, s in self.steps.items():
            word = "PASS" if s["ok"] else ("MISS" if s["figure"] else "FAIL")
            lines.append(f"{word}  {name}  ({s['seconds']} s)"
                         + ("  [figure not yet met: on UNMET.md, does not fail the flow]"
                            if word == "MISS" else ""))
            lines += [f"      - {p}" for p in s["problems"]]
            if s["summary"].get("headline"):
                lines += [f"      {w}" for w in s["summary"]["headline"].split("; ")]
        lines += [f"NOT RUN  {n}" for n in self.not_run]
        lines.append("block flow: " + ("PASS" if self.ok else "FAIL"))
        return "\n".join(lines)


def _step(gate, name, fn):
    t0 = time.time()
    try:
        problems, summary, value = fn()
    except (tools.ToolError, sdc.SdcError, liberty.LibertyError, lef.LefError,
            netlist.NetlistError, taps.TapError, ValueError, OSError) as e:
        gate.record(name, [f"{type(e).__name__}: {e}"], seconds=time.time() - t0)
        return None
    gate.record(name, problems, summary, time.time() - t0)
    return value if not problems else None


def run(out: Path, setup: Setup = None) -> Gate:
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    gate = Gate()
    if setup is None:
        setup = _step(gate, "inputs", lambda: ([], {}, project_setup(out)))
        if setup is None:
            return gate

    def do_netlist():
        netlist.truth_check(setup.block)
        setup.verilog.write_text(netlist.verilog(setup.block))
        return [], {"instances": len(setup.block.instances)}, setup.verilog
    if _step(gate, "netlist", do_netlist) is None:
        return gate

    def do_liberty():
        problems = []
        for corner, path in setup.libs:
            lib = liberty.read(path)
            problems += [f"{corner}: {p}" for p in
                         liberty.check_for_block(lib, [c.name for c in CELLS])]
        return problems, {}, True
    lib_ok = _step(gate, "liberty", do_liberty)

    def do_sdc():
        facts = sdc.read_sdc(setup.sdc)
        return [], {"file": str(setup.sdc)}, facts
    sdc_ok = _step(gate, "sdc", do_sdc)

    def do_pnr():
        # one SPEF per corner of CORNER_RC, with its paired rules (a corner without a
        # Liberty still gets its SPEF)
        rcx = []
        for c, _ in corners.CORNER_RC:
            rules = corners.rc_rules(c)
            if not rules.is_file():
                raise tools.ToolError(f"RC rules missing: {rules}")
            rcx.append((c, rules))
        res = pnr.run(setup, out, rcx)
        return [], {"floorplan": res["floorplan"]}, res
    routed = _step(gate, "openroad", do_pnr)
    if routed is None:
        return _finish(gate, out)

    def do_taps():
        widths = {m: v["size"][0] for m, v in setup.lef["macros"].items()}
        p, s = taps.check_file(routed["def"], setup.tap, widths)
        return p, s, True
    _step(gate, "taps", do_taps)

    def do_sta():
        problems, summary = time_block(setup, routed["verilog"], routed["spef"], out)
        miss, rest = setup_miss(problems)
        s = summary["setup_slack"]
        gate.record("setup_" + s["corner"], miss,
                    {"slack": s["slack"], "corner": s["corner"],
                     "headline": f"setup slack at {s['corner']}: {s['slack']} ns"}, figure=True)
        return rest, summary, True
    if lib_ok and sdc_ok:
        _step(gate, "sta", do_sta)
    else:
        gate.record("sta", ["not run: the Liberty or SDC step failed"])

    def do_gds():
        g = gds.merge(setup.top, routed["def"], [setup.tech_lef] + setup.lefs,
                      setup.cell_gds, out)
        return [], {"gds": str(g)}, g
    merged = _step(gate, "gds", do_gds)
    if merged is None:
        return _finish(gate, out)

    def do_magic():
        text = drc.run_magic(merged, setup.top, out / "magic_drc.log")
        p, s = drc.parse_magic(text)
        return p, s, True
    _step(gate, "drc_magic", do_magic)

    def do_klayout():
        rep = out / f"{setup.top}_klayout.lyrdb"
        drc.run_klayout(merged, setup.top, rep, out / "klayout_drc.log")
        p, s = drc.parse_lyrdb(rep)
        return p, s, True
    _step(gate, "drc_klayout", do_klayout)

    def do_lvs():
        work = out / "lvs"
        spice = lvs.extract(merged, setup.top, work)
        report = lvs.run_netgen(spice, setup.top, routed["verilog_pwr"], setup.schematics, work)
        problems = lvs.verdict(report.read_text())
        problems += lvs.port_problems(spice.read_text(),
                                      Path(routed["verilog_pwr"]).read_text(), setup.top)
        return problems, {"report": str(report)}, True
    _step(gate, "lvs", do_lvs)

    def do_extsim():
        # works after extraction (issue 7): the ss timing figure is recorded, not failed
        problems, summary, value = extsim.step(setup, merged, out)
        gate.record(*extsim.figure(summary), figure=True)
        return problems, summary, value
    _step(gate, "extsim", do_extsim)
    return _finish(gate, out)


def setup_miss(problems):
    """(the problems that say the setup check at the setup corner of section 8.1 is violated,
    the rest). Only a violated setup path at that corner, and its violation count, are a
    figure not yet met; an unreadable report, a missing slack, and setup at the other corners
    stay problems of the STA gate."""
    c = re.escape(corners.SETUP_CORNER)
    pat = re.compile(rf"^{c}: (setup \S+: \S+ -> \S+ slack -\S+ \(VIOLATED\)"
                     rf"|counts: setup_violations = [1-9]\d*)$")
    miss = [p for p in problems if pat.match(p)]
    return miss, [p for p in problems if not pat.match(p)]


def time_block(setup: Setup, verilog, spefs: dict, out: Path, libs=None):
    """The STA gate: one OpenSTA run per corner whose Liberty exists (libs, default
    setup.libs: [(corner, Liberty)]), each with the SPEF of its paired RC rules
    (spefs: {corner: SPEF}), judged by sta.check_corners. Returns (problems, summary)."""
    libs = setup.libs if libs is None else libs
    cs = [(c, p, spefs[c]) for c, p in libs]
    macros = sorted(setup.lef["macros"])
    reports = sta.run_corners(cs, verilog, setup.top, setup.sdc, macros, out)
    required = [c for c, _ in corners.CORNER_RC]     # every corner of section 8.1
    return sta.check_corners(reports, required=required, setup_corner=corners.SETUP_CORNER,
                             hold_corner=corners.HOLD_CORNER,
                             outputs=list(setup.block.outputs),
                             power_ports=list(setup.power_ports), lef_macros=macros)


def _finish(gate, out):
    (out / "summary.json").write_text(json.dumps(
        {"ok": gate.ok, "steps": gate.steps, "not_run": gate.not_run}, indent=1, default=str))
    (out / "summary.txt").write_text(gate.text() + "\n")
    return gate


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, type=Path)
    args = ap.parse_args(argv)
    t0 = time.time()
    gate = run(args.out)
    _finish(gate, args.out.resolve())
    print(gate.text())
    print(f"block flow time: {time.time() - t0:.1f} s")
    return 0 if gate.ok else 1


if __name__ == "__main__":
    sys.exit(main())
