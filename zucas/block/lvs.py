"""LVS of the merged block GDS: Magic extraction, then netgen against the block's powered
Verilog with the cells' schematics (cells/*.spice) read first.

netgen exits 0 on a mismatch, so the verdict is read from its report: the last
`Final result:` must be followed by `Circuits match uniquely.` and no later line may hold
`Property errors were found.`, `failed` or `do not match`; no line anywhere may report
property or port errors."""
import re
from pathlib import Path

from zucas.block import tools
from zucas.block.drc import flat_shapes
from zucas.guard import Guard
from zucas.signoff.lvs import NETGEN_BASE_S, NETGEN_LINE_S, judge_report

EXTRACT_SCRIPT = tools.REPO / "scripts" / "magic" / "block_extract.tcl"
# Hang guard of the Magic extraction (zucas/guard.py), per shape of the GDS flattened
# (zucas.layoutcount.flat_shapes). CPU time (user + system) measured at aab7be4 with
# scripts/guard_times.py on zucas.block.flow.run (its extracted simulation stubbed out): 0.54 s
# for the adder's merged GDS of 9692 shapes. netgen's guard is the cell LVS gate's
# (zucas.signoff.lvs), per line of the netlists read: 0.05 s for the adder's 1227 lines.
EXTRACT_BASE_S = 2.0
EXTRACT_SHAPE_S = 1e-4


def extract(gds: Path, top: str, workdir: Path) -> Path:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spice = workdir / f"{top}_extracted.spice"
    spice.unlink(missing_ok=True)
    rc = tools.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not Path(gds).is_file():
        raise tools.ToolError(f"GDS missing: {gds}")
    hang = Guard(f"Magic extraction of {Path(gds).name}", flat_shapes(gds), "shapes",
                 EXTRACT_SHAPE_S, EXTRACT_BASE_S)
    text = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, EXTRACT_SCRIPT],
                     workdir / "extract.log", cwd=workdir,
                     env={"ZUCAS_GDS": str(Path(gds).resolve()), "ZUCAS_TOP": top,
                          "ZUCAS_SPICE": str(spice.resolve())}, guard=hang)
    if "ZUCAS_EXT_DONE" not in text or not spice.is_file():
        raise tools.ToolError(f"Magic extraction failed (log {workdir / 'extract.log'})")
    return spice


def run_netgen(layout_spice: Path, top: str, verilog: Path, schematics, workdir: Path) -> Path:
    workdir = Path(workdir)
    for f in [layout_spice, verilog, *schematics]:
        if not Path(f).is_file():
            raise tools.ToolError(f"LVS input missing: {f}")
    setup = tools.pdk_root() / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    report = workdir / "lvs_report.txt"
    report.unlink(missing_ok=True)
    lines = [f"set c1 [readnet spice {{{Path(layout_spice).resolve()}}}]"]
    first, *rest = [Path(s).resolve() for s in schematics]
    lines.append(f"set c2 [readnet spice {{{first}}}]")
    lines += [f"readnet spice {{{s}}} $c2" for s in rest]
    lines.append(f"readnet verilog {{{Path(verilog).resolve()}}} $c2")
    lines.append(f"lvs \"$c1 {top}\" \"$c2 {top}\" {{{setup}}} {{{report.resolve()}}}")
    script = workdir / "netgen_lvs.tcl"
    script.write_text("\n".join(lines) + "\n")
    lines = sum(len(Path(f).read_text().splitlines())
                for f in [layout_spice, verilog, *schematics])
    tools.run(["netgen", "-batch", "source", script], workdir / "netgen.log", cwd=workdir,
              guard=Guard(f"netgen LVS of {top}", lines, "netlist lines", NETGEN_LINE_S,
                          NETGEN_BASE_S))
    if not report.is_file():
        raise tools.ToolError(f"netgen wrote no report (log {workdir / 'netgen.log'})")
    return report


def verdict(text: str) -> list:
    """Problems in a netgen report; empty list = the circuits match. The judgement is the
    cell LVS gate's (zucas.signoff.lvs.judge_report)."""
    v = judge_report(text)
    return [] if v.ok else [f"netgen: {r}" for r in v.reasons]


def subckt_ports(spice_text: str, name: str):
    """Port names of `.subckt name ...` (continuation lines joined); None if absent."""
    text = re.sub(r"\n\+", " ", spice_text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        return None
    return [t for t in m.group(1).split() if "=" not in t]


def verilog_ports(text: str, name: str):
    """Port names of `module name (...)`, a bus port `a` declared `[3:0]` expanded to the
    bit names a[3] .. a[0] that the layout's labels carry; None if absent."""
    m = re.search(rf"\bmodule\s+{re.escape(name)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b",
                  text, re.S)
    if not m:
        return None
    ranges = {}
    for d in re.finditer(r"\b(?:input|output|inout)\s*(?:wire\s*)?\[(\d+):(\d+)\]\s*([^;]*);",
                         m.group(2)):
        hi, lo = int(d.group(1)), int(d.group(2))
        for n in d.group(3).split(","):
            ranges[n.strip()] = range(hi, lo - 1, -1) if hi >= lo else range(hi, lo + 1)
    out = []
    for p in (p.strip() for p in m.group(1).split(",")):
        if p:
            out += [f"{p}[{i}]" for i in ranges[p]] if p in ranges else [p]
    return out


def port_problems(layout_spice_text: str, verilog_text: str, top: str) -> list:
    """netgen matches top-level pins by name only; the gate also requires the layout's top
    cell to carry exactly the Verilog module's ports (a lost or extra label fails)."""
    lp = subckt_ports(layout_spice_text, top)
    vp = verilog_ports(verilog_text, top)
    if lp is None:
        return [f"no .subckt {top} in the extracted netlist"]
    if vp is None:
        return [f"no module {top} in the Verilog"]
    problems = []
    if len(set(lp)) != len(lp) or len(set(vp)) != len(vp):
        problems.append(f"repeated port names: layout {lp}, Verilog {vp}")
    if set(lp) != set(vp):
        problems.append(f"top-level ports: layout {sorted(lp)} != Verilog {sorted(vp)}")
    return problems
