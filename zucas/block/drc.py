"""DRC of the merged block GDS: Magic drc(full) on the flattened layout and the kit's KLayout
deck with every rule group on. Each returns (problems, summary); problems empty = clean.
A run that did not finish, a count that cannot be read, or a KLayout report with no rule
categories is a problem, never a zero."""
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from zucas.block import tools

MAGIC_SCRIPT = tools.REPO / "scripts" / "magic" / "block_drc.tcl"
KLAYOUT_SWITCHES = ("feol=1", "beol=1", "offgrid=1", "floating_met=1")


def magic_rc() -> Path:
    return tools.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def run_magic(gds: Path, top: str, log: Path) -> str:
    if not Path(gds).is_file():
        raise tools.ToolError(f"GDS missing: {gds}")
    return tools.run(["magic", "-dnull", "-noconsole", "-rcfile", magic_rc(), MAGIC_SCRIPT],
                     log, cwd=Path(log).parent,
                     env={"ZUCAS_GDS": str(Path(gds).resolve()), "ZUCAS_TOP": top}, timeout=900)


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


def deck() -> Path:
    return tools.pdk_root() / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def run_klayout(gds: Path, top: str, report: Path, log: Path) -> str:
    if not Path(gds).is_file():
        raise tools.ToolError(f"GDS missing: {gds}")
    report = Path(report).resolve()
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", deck(), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "thr=2"]
    for s in KLAYOUT_SWITCHES:
        cmd += ["-rd", s]
    return tools.run(cmd, log, timeout=1200)


def parse_lyrdb(path: Path):
    """(problems, {'categories': n, 'items': n, 'by_category': {name: n}})."""
    path = Path(path)
    if not path.is_file():
        return [f"KLayout report missing: {path}"], {}
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        return [f"KLayout report not readable: {e}"], {}
    problems = []
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        return ["KLayout report has no <categories> or <items>"], {}

    def names(elems, prefix=""):
        out = []
        for c in elems.findall("category"):
            n = c.findtext("name", "").strip().strip("'")
            out.append(prefix + n)
            sub = c.find("categories")
            if sub is not None:
                out += names(sub, prefix + n + ".")
        return out
    cat_names = names(cats)
    if not cat_names:
        problems.append("KLayout report has 0 rule categories (rule groups off?): invalid")
    by_cat = {}
    n_items = 0
    for it in items.findall("item"):
        c = it.findtext("category", "").strip().strip("'")
        by_cat[c] = by_cat.get(c, 0) + 1
        n_items += 1
    if n_items:
        problems.append(f"KLayout deck: {n_items} errors: " +
                        "; ".join(f"{k} ({v})" for k, v in sorted(by_cat.items())))
    return problems, {"categories": len(cat_names), "items": n_items, "by_category": by_cat}
