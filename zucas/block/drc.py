"""DRC of the merged block GDS: Magic drc(full) on the flattened layout and the kit's KLayout
deck with every rule group on. Each returns (problems, summary); problems empty = clean.
A run that did not finish, a count that cannot be read, or a KLayout report with no rule
categories is a problem, never a zero."""
import re
from pathlib import Path

from zucas import layoutcount
from zucas.block import tools
from zucas.guard import Guard
from zucas.signoff import klayout_drc
from zucas.signoff.views import SignoffError

MAGIC_SCRIPT = tools.REPO / "scripts" / "magic" / "block_drc.tcl"
# Hang guard of the Magic run (zucas/guard.py), per shape of the GDS flattened
# (zucas.layoutcount.flat_shapes). CPU time (user + system) measured at aab7be4 with
# scripts/guard_times.py on zucas.block.flow.run (its extracted simulation stubbed out): 1.24 s
# for the adder's merged GDS of 9692 shapes (Magic's start-up alone is about 0.3 s).
MAGIC_BASE_S = 2.0
MAGIC_SHAPE_S = 2e-4


def flat_shapes(gds: Path) -> int:
    """layoutcount.flat_shapes, an unreadable GDS raising ToolError ("could not run")."""
    try:
        return layoutcount.flat_shapes(gds)
    except layoutcount.LayoutCountError as e:
        raise tools.ToolError(f"could not run: {e}") from None


def magic_rc() -> Path:
    return tools.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def run_magic(gds: Path, top: str, log: Path) -> str:
    if not Path(gds).is_file():
        raise tools.ToolError(f"GDS missing: {gds}")
    hang = Guard(f"Magic DRC of {Path(gds).name}", flat_shapes(gds), "shapes", MAGIC_SHAPE_S,
                 MAGIC_BASE_S)
    return tools.run(["magic", "-dnull", "-noconsole", "-rcfile", magic_rc(), MAGIC_SCRIPT],
                     log, cwd=Path(log).parent,
                     env={"ZUCAS_GDS": str(Path(gds).resolve()), "ZUCAS_TOP": top}, guard=hang)


def parse_magic(text: str):
    problems, whys = [], []
    if "ZUCAS_DRC_ERROR" in text:
        problems += [l for l in text.splitlines() if "ZUCAS_DRC_ERROR" in l]
    if not re.search(r"^ZUCAS_DRC_DONE\s*$", text, re.M):
        problems.append("Magic DRC did not run to its end")
    if not re.search(r"^ZUCAS_DRC_CELL \S+_flat ", text, re.M):
        problems.append("Magic DRC: flattened cell not reported")
    tot = re.findall(r"^ZUCAS_DRC_TOTAL\s+(\S*)\s*$", text, re.M)
    total = None
    if len(tot) != 1 or not tot[0].isdigit():
        problems.append(f"Magic DRC total not readable: {tot}")
    else:
        total = int(tot[0])
    for m in re.finditer(r"^ZUCAS_DRC_WHY (\d+) (.*)$", text, re.M):
        whys.append((int(m.group(1)), m.group(2)))
    if total is not None and total > 0:
        problems.append(f"Magic drc(full): {total} errors: " +
                        "; ".join(f"{w} ({n})" for n, w in whys))
    if total == 0 and whys:
        problems.append(f"Magic DRC total 0 but reasons listed: {whys}")
    return problems, {"total": total, "why": whys}


def run_klayout(gds: Path, top: str, report: Path, log: Path) -> str:
    """The kit's deck with the switches of the cell DRC gate (zucas.signoff.klayout_drc)."""
    if not Path(gds).is_file():
        raise tools.ToolError(f"GDS missing: {gds}")
    try:
        klayout_drc.run(gds, top, report)
    except SignoffError as e:
        raise tools.ToolError(str(e)) from None
    text = (Path(report).resolve().parent / (Path(report).stem + ".klayout.log")).read_text()
    Path(log).write_text(text)
    return text


def parse_lyrdb(path: Path):
    """(problems, {'categories': n, 'items': n, 'by_category': {name: n}}), read by the cell
    DRC gate's parser."""
    try:
        rep = klayout_drc.parse_lyrdb(path)
    except SignoffError as e:
        return [f"KLayout report: {e}"], {}
    problems = []
    if rep.count:
        problems.append(f"KLayout deck: {rep.count} errors: " +
                        "; ".join(f"{k} ({v})" for k, v in sorted(rep.items.items())))
    return problems, {"categories": rep.categories, "items": rep.count, "by_category": rep.items}
