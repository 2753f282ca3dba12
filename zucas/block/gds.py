"""Merged GDS of the routed block: the flow's def2stream.py in KLayout, then the top cell's
pin shapes copied from datatype 16 to the drawing datatype 20 (the DEF reader writes block
pins on the pin datatype only, which the DRC deck does not see)."""
import re
from pathlib import Path

from zucas.block import tools
from zucas.guard import Guard

PIN_SCRIPT = Path(__file__).with_name("klayout_pins.py")
PIN_LAYERS = (67, 68, 69, 70, 71, 72)      # li1, met1 .. met5
# Hang guard of each KLayout run (zucas/guard.py), per component of the DEF. CPU time (user +
# system) measured at aab7be4 with scripts/guard_times.py on zucas.block.flow.run (its extracted
# simulation stubbed out): def2stream.py 1.93 s and the pin copy 2.04 s for the adder's 228
# components.
KLAYOUT_BASE_S = 3.0
COMPONENT_S = 0.01


def def_components(def_file: Path) -> int:
    """The count on the DEF's `COMPONENTS n ;` line; a DEF without one raises ToolError."""
    try:
        text = Path(def_file).read_text()
    except OSError as e:
        raise tools.ToolError(f"could not run: DEF unreadable: {e}") from None
    m = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;", text, re.M)
    if not m:
        raise tools.ToolError(f"could not run: no COMPONENTS count in {def_file}")
    return int(m.group(1))


def write_lyt(out: Path, lefs) -> Path:
    """KLayout technology for reading the DEF: the flow's sky130hd template with our LEFs."""
    template = tools.flow_home() / "platforms" / "sky130hd" / "sky130hd.lyt"
    if not template.is_file():
        raise tools.ToolError(f"KLayout template missing: {template}")
    text = template.read_text()
    lef_xml = "".join(f"<lef-files>{Path(f).resolve()}</lef-files>" for f in lefs)
    text, n = re.subn(r"<lef-files>.*?</lef-files>", lambda m: lef_xml, text, count=1)
    if n != 1:
        raise tools.ToolError("KLayout template has no <lef-files> element")
    path = out / "klayout_def.lyt"
    path.write_text(text)
    return path


def merge(top: str, def_file: Path, lefs, cell_gds, out: Path) -> Path:
    out = Path(out)
    for g in cell_gds:
        if not Path(g).is_file():
            raise tools.ToolError(f"cell GDS missing: {g}")
    lyt = write_lyt(out, lefs)
    raw = out / f"{top}_def2stream.gds"
    final = out / f"{top}.gds"
    raw.unlink(missing_ok=True)
    final.unlink(missing_ok=True)
    script = tools.flow_home() / "util" / "def2stream.py"
    n = def_components(def_file)
    text = tools.run(["klayout", "-zz", "-rd", f"design_name={top}", "-rd", f"in_def={def_file}",
                      "-rd", "in_files=" + " ".join(str(Path(g).resolve()) for g in cell_gds),
                      "-rd", "seal_file=", "-rd", f"out_file={raw}", "-rd", f"tech_file={lyt}",
                      "-rd", "layer_map=", "-r", script], out / "def2stream.log",
                     guard=Guard(f"KLayout def2stream of {top}", n, "components", COMPONENT_S,
                                 KLAYOUT_BASE_S))
    if "[ERROR]" in text or not raw.is_file():
        raise tools.ToolError(f"def2stream failed (log {out / 'def2stream.log'})")
    text = tools.run(["klayout", "-zz", "-rd", f"in_gds={raw}", "-rd", f"out_gds={final}",
                      "-rd", f"top={top}", "-rd", "layers=" + ",".join(map(str, PIN_LAYERS)),
                      "-r", PIN_SCRIPT], out / "pins.log",
                     guard=Guard(f"KLayout pin copy of {top}", n, "components", COMPONENT_S,
                                 KLAYOUT_BASE_S))
    if "ZUCAS_PINS_DONE" not in text or not final.is_file():
        raise tools.ToolError(f"pin copy failed (log {out / 'pins.log'})")
    return final
