"""The kit's KLayout DRC deck (sky130A_mr.drc) on one GDS, and its report read back.

Every rule group of the deck is off unless switched on; a report with no rule categories
means the deck checked nothing, and is refused (the run is invalid, not clean).
"""
import shutil
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from zucas import guard, layoutcount
from zucas.signoff.views import SignoffError, pdk_dir

# The deck's switches (read from the deck's own `if $<name> == ...` lines): the five rule
# groups on; sram_exclude=0 so that no cell is left out by name. threads: one core per run.
# Note: with seal=1 the deck takes ring-shaped (holed) cuts out of licon.1/ct.1 and holds
# them to its seal-ring rules instead (which need areaid_sl, absent from the cells); Magic
# drc(full) checks every contact's size as well, and both tools must pass.
SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1", "floating_met": "1", "seal": "1",
            "sram_exclude": "0"}
THREADS = 1
# Hang guard of one run (zucas/guard.py), per shape of the GDS flattened
# (zucas.layoutcount.flat_shapes). CPU time (user + system) measured at aab7be4 with
# scripts/guard_times.py: the DRC gate's arrays (python -m zucas.signoff.magic_drc) 3.2-3.5 s
# up to 2982 shapes, 5.25 s for drc_pairs_2 (56565 shapes); the block's merged GDS (9692
# shapes; zucas.block.flow.run with its extracted simulation stubbed out) 3.95 s, 7.7e-5 s a
# shape above the arrays' start-up.
BASE_S = 5.0
SHAPE_S = 2e-4
# Lines the deck logs when a rule group runs; each must appear in a run's log.
SECTIONS = ("FEOL section", "BEOL section", "OFFGRID-ANGLES section")


def deck() -> Path:
    d = pdk_dir() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not d.is_file():
        raise SignoffError(f"missing KLayout deck {d}")
    return d


@dataclass
class KlayoutReport:
    categories: int                       # rule categories in the report (0 = nothing checked)
    items: dict = field(default_factory=dict)     # category -> number of items
    where: dict = field(default_factory=dict)     # category -> first few item values (um)
    values: list = field(default_factory=list)    # (category, [value texts]) of every item

    @property
    def count(self):
        return sum(self.items.values())


def parse_lyrdb(path, top_cell: str = None) -> KlayoutReport:
    """Read a KLayout report database. Raises SignoffError if it is missing, not XML, has
    no rule categories, or (when `top_cell` is given) names another top cell."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"no KLayout report {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"KLayout report {path} is not readable XML: {e}") from e
    if root.tag != "report-database":
        raise SignoffError(f"{path}: root element <{root.tag}>, not <report-database>")
    if top_cell is not None and (root.findtext("top-cell") or "").strip() != top_cell:
        raise SignoffError(f"{path}: top cell {root.findtext('top-cell')!r}, not {top_cell!r}")
    cats = root.find("categories")
    if cats is None:
        raise SignoffError(f"{path}: no <categories> section")
    ncat = len(cats.findall(".//category"))
    if ncat == 0:
        raise SignoffError(f"{path}: 0 rule categories: the deck checked nothing (run invalid)")
    items_el = root.find("items")
    if items_el is None:
        raise SignoffError(f"{path}: no <items> section")
    rep = KlayoutReport(categories=ncat)
    for it in items_el.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        if not cat:
            raise SignoffError(f"{path}: an item without a category")
        rep.items[cat] = rep.items.get(cat, 0) + 1
        vals = [v.text for v in it.findall("./values/value") if v.text]
        rep.values.append((cat, vals))
        if len(rep.where.setdefault(cat, [])) < 3:
            rep.where[cat].extend(vals[:1])
    return rep


def run(gds, top_cell: str, report, cwd=None) -> KlayoutReport:
    """Run the kit's deck on `gds` (top cell `top_cell`); `report` is made absolute."""
    exe = shutil.which("klayout")
    if not exe:
        raise SignoffError("klayout is not on PATH")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SignoffError(f"no GDS to check: {gds}")
    report = Path(report).resolve()
    if report.exists():
        report.unlink()
    try:
        shapes = layoutcount.flat_shapes(gds)
    except layoutcount.LayoutCountError as e:
        raise SignoffError(f"could not run: KLayout DRC: {e}") from None
    hang = guard.Guard(f"KLayout DRC of {gds.name}", shapes, "shapes", SHAPE_S, BASE_S)
    cmd = [exe, "-b", "-r", str(deck()), "-rd", f"input={gds}", "-rd", f"top_cell={top_cell}",
           "-rd", f"report={report}", "-rd", f"thr={THREADS}"]
    for k, v in SWITCHES.items():
        cmd += ["-rd", f"{k}={v}"]
    r = guard.run(cmd, hang, error=SignoffError, cwd=cwd or report.parent, capture_output=True,
                  text=True, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    (report.parent / (report.stem + ".klayout.log")).write_text(log)
    if r.returncode != 0:
        raise SignoffError(f"klayout exit code {r.returncode} on {gds}: {log[-600:]}")
    missing = [s for s in SECTIONS if s not in log]
    if missing:
        raise SignoffError(f"klayout on {gds}: rule groups did not run: {missing}")
    return parse_lyrdb(report, top_cell)
