"""LVS gate: netgen with the kit's setup, plus a port-order check netgen does not make.

    lvs(layout_spice, schematic_spice, cell, workdir) -> Verdict

runs `netgen -batch lvs "layout.spice cell" "schem.spice cell" <kit setup> out.txt` in `workdir`
on copies of the two netlists, and judges:

1. the report (`out.txt`): the last `Final result:` must read `Circuits match uniquely.` and no
   later line may hold `Property errors were found.`, `failed` or `do not match`; any other
   later line than `.` is an unparsed state and fails; so does a line anywhere saying
   `... with port errors`, `... with property errors` or `Netlists do not match` (the
   specification, section 10.3; shared/notes/toolchain.md, "netgen");
2. the port order: the `.subckt <cell>` port lists of the two netlists must be equal, name by
   name and in order (netgen matches top-level pins by name, so a swap passes netgen).

A missing netlist, a missing `netgen`, kit setup or report, a run stopped by its hang guard
("could not run"), a truncated or garbled report, a state not listed above: each is a FAIL,
never a pass.

The netlists are copied verbatim. Kit devices must be `X` lines in both (Magic writes them so;
the kit's netgen setup treats them as subcircuits with pins 1..4): an `M` line in one of them
makes netgen build a device with other pins, and LVS fails.

A cell whose schematic has no elements (a tap) cannot be compared by netgen: its report says
`... has no elements and/or nodes.  Not checked.` For such a cell, and only then, that final
result is accepted if the layout's `.subckt` also has no elements (checked by the gate) and the
ports agree in order; the verdict's `notes` say so. Any element in the layout makes it a FAIL.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from zucas import guard, spice

# Hang guard of one netgen run (zucas/guard.py), per line of the two netlists. CPU time
# (user + system) measured at aab7be4 with scripts/guard_times.py: `make lvs`, 0.01-0.03 s a
# cell (up to 59 lines); the block's LVS (zucas.block.lvs: 76-line layout netlist, the cells'
# schematics and the block's Verilog) 0.05 s.
NETGEN_BASE_S = 1.0
NETGEN_LINE_S = 1e-3
MATCH = "Circuits match uniquely."
FAIL_AFTER = ("Property errors were found.", "failed", "do not match")
FAIL_ANYWHERE = ("with port errors", "with property errors", "had property errors", "Netlists do not match")
NOT_CHECKED_EMPTY = re.compile(r"^Verify:\s+cell \S+ has no elements and/or nodes\.\s+Not checked\.$")


@dataclass
class ReportVerdict:
    ok: bool
    state: str                 # "match", "empty-not-checked" or "fail"
    final_result: str | None
    reasons: list = field(default_factory=list)


@dataclass
class Verdict:
    cell: str
    ok: bool
    reasons: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    netgen_ok: bool = False            # the report alone was judged a pass
    final_result: str | None = None
    layout_ports: tuple | None = None
    schematic_ports: tuple | None = None
    report: Path | None = None

    def __bool__(self):
        return self.ok

    def summary(self) -> str:
        head = f"{self.cell}: {'PASS' if self.ok else 'FAIL'}"
        body = [f"  final result: {self.final_result!r}"] + [f"  - {r}" for r in self.reasons]
        body += [f"  note: {n}" for n in self.notes]
        if self.report:
            body.append(f"  report: {self.report}")
        return "\n".join([head] + body)


# --- netlist text -----------------------------------------------------------------------

class NetlistError(ValueError):
    pass


def logical_lines(text: str) -> list:
    """SPICE lines with `+` continuations joined (zucas.spice)."""
    return spice.logical_lines(text, NetlistError)


def subckt_body(text: str, cell: str):
    """(ports, element lines) of `.subckt cell`; exactly one definition, closed by `.ends`."""
    found, ports, body, inside = 0, None, [], False
    for line in logical_lines(text):
        low = line.lower()
        f = line.split()
        if low.startswith(".subckt"):
            if inside:
                raise NetlistError(f"nested .subckt inside {cell}")
            if len(f) >= 2 and f[1] == cell:
                found += 1
                ports, inside = tuple(f[2:]), True
                body = []
            continue
        if low.startswith(".ends"):
            if inside:
                inside = False
            continue
        if inside:
            body.append(line)
    if found != 1:
        raise NetlistError(f".subckt {cell}: found {found} definitions (need exactly 1)")
    if inside:
        raise NetlistError(f".subckt {cell} has no .ends")
    # no parameters on a .subckt line
    for p in ports:
        if "=" in p:
            raise NetlistError(f".subckt {cell}: parameter {p!r} in the port list")
    return ports, body


def subckt_ports(text: str, cell: str) -> tuple:
    return subckt_body(text, cell)[0]


def elements(text: str, cell: str) -> list:
    """Element lines (devices, instances) of `.subckt cell`."""
    return [l for l in subckt_body(text, cell)[1] if not l.startswith(".")]


# --- report -----------------------------------------------------------------------------

def judge_report(text: str, allow_empty_not_checked: bool = False) -> ReportVerdict:
    """The verdict netgen's report gives, on its own (no port-order check)."""
    if text is None or not text.strip():
        return ReportVerdict(False, "fail", None, ["netgen report is empty or missing"])
    lines = [l.rstrip() for l in text.splitlines()]
    idx = [i for i, l in enumerate(lines) if l.strip().startswith("Final result:")]
    if not idx:
        return ReportVerdict(False, "fail", None,
                             ["no 'Final result:' line (report truncated or garbled)"])
    i = idx[-1]
    result = lines[i].strip()[len("Final result:"):].strip()
    j = i
    if not result:
        j = i + 1
        while j < len(lines) and not lines[j].strip():
            j += 1
        if j >= len(lines):
            return ReportVerdict(False, "fail", None,
                                 ["'Final result:' with nothing after it (report truncated)"])
        result = lines[j].strip()
    reasons = []
    for k, l in enumerate(lines):
        for bad in FAIL_ANYWHERE:
            if bad in l:
                reasons.append(f"line {k + 1}: {l.strip()!r}")
    later = [l.strip() for l in lines[j + 1:] if l.strip()]
    for l in later:
        if any(bad in l for bad in FAIL_AFTER):
            reasons.append(f"after the final result: {l!r}")
        elif l != ".":
            reasons.append(f"unparsed line after the final result: {l!r}")
    if result == MATCH:
        state = "match"
    elif allow_empty_not_checked and NOT_CHECKED_EMPTY.match(result):
        state = "empty-not-checked"
    else:
        reasons.insert(0, f"final result is {result!r}, not {MATCH!r}")
        state = "fail"
    ok = not reasons
    return ReportVerdict(ok, state if ok else "fail", result, reasons)


# --- the gate ---------------------------------------------------------------------------

def kit_setup() -> Path | None:
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def _read(path: Path, what: str, reasons: list):
    try:
        return Path(path).read_text()
    except OSError as e:
        reasons.append(f"{what} netlist unreadable: {e}")
        return None


def lvs(layout_spice, schematic_spice, cell: str, workdir) -> Verdict:
    """Compare `layout_spice` against `schematic_spice` for `.subckt cell`. See module text."""
    v = Verdict(cell=cell, ok=False)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    lay = _read(layout_spice, "layout", v.reasons)
    sch = _read(schematic_spice, "schematic", v.reasons)
    if lay is None or sch is None:
        return v

    # port order, and element counts for the no-element case
    sch_elems = lay_elems = None
    try:
        v.layout_ports = subckt_ports(lay, cell)
        lay_elems = elements(lay, cell)
    except NetlistError as e:
        v.reasons.append(f"layout netlist: {e}")
    try:
        v.schematic_ports = subckt_ports(sch, cell)
        sch_elems = elements(sch, cell)
    except NetlistError as e:
        v.reasons.append(f"schematic netlist: {e}")
    if v.layout_ports is not None and v.schematic_ports is not None:
        if v.layout_ports != v.schematic_ports:
            v.reasons.append(f"port order differs: layout {' '.join(v.layout_ports)} | "
                             f"schematic {' '.join(v.schematic_ports)}")
    empty_cell = sch_elems is not None and len(sch_elems) == 0
    if empty_cell:
        v.notes.append("schematic has no elements: netgen cannot compare it; the gate checks "
                       "that the layout has none either")
        if lay_elems is None or len(lay_elems) != 0:
            n = "?" if lay_elems is None else len(lay_elems)
            v.reasons.append(f"schematic has no elements, layout has {n}")

    # stage copies and run netgen
    (workdir / "layout.spice").write_text(lay)
    (workdir / "schem.spice").write_text(sch)
    report = workdir / "out.txt"
    if report.exists():
        report.unlink()
    setup = kit_setup()
    netgen = shutil.which("netgen")
    if netgen is None:
        v.reasons.append("netgen not found on PATH")
    elif setup is None or not setup.is_file():
        v.reasons.append(f"kit netgen setup missing: {setup} (is $PDK_ROOT set?)")
    else:
        cmd = [netgen, "-batch", "lvs", f"layout.spice {cell}", f"schem.spice {cell}",
               str(setup), "out.txt"]
        lines = len(lay.splitlines()) + len(sch.splitlines())
        hang = guard.Guard(f"netgen LVS of {cell}", lines, "netlist lines", NETGEN_LINE_S,
                           NETGEN_BASE_S)
        try:
            p = guard.run(cmd, hang, cwd=workdir, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
            (workdir / "netgen.stdout").write_text(p.stdout + p.stderr)
        except guard.CouldNotRun as e:
            v.reasons.append(str(e))
        if report.is_file():
            v.report = report
            rv = judge_report(report.read_text(), allow_empty_not_checked=empty_cell)
            v.final_result = rv.final_result
            v.netgen_ok = rv.ok
            v.reasons.extend(f"netgen: {r}" for r in rv.reasons)
        else:
            v.reasons.append("netgen wrote no report (out.txt)")
    v.ok = not v.reasons
    return v


def main(argv=None):
    from zucas.cells import CELLS, BY_SHORT
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--layout", default="build/lvs", help="dir of zucas12t__<cell>.spice")
    ap.add_argument("--schematic", default="cells", help="dir of <cell>.spice")
    ap.add_argument("--work", default="build/signoff-lvs")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    shorts = a.cells or [c.short for c in CELLS]
    bad = 0
    for s in shorts:
        c = BY_SHORT[s]
        v = lvs(Path(a.layout) / f"{c.name}.spice", Path(a.schematic) / f"{s}.spice",
                c.name, Path(a.work) / s)
        print(v.summary())
        bad += not v.ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
