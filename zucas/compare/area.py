"""Cell areas: ours from the layout's FIXED_BBOX (as the Liberty), the kit's from its LEF SIZE."""
import re
from pathlib import Path

from zucas.char.netlist import NetlistError, cell_area_um2
from zucas.compare import CompareError


def ours(mag_path) -> float:
    try:
        return cell_area_um2(mag_path)
    except NetlistError as e:
        raise CompareError(str(e)) from e


def kit(lef_path, name: str) -> float:
    """SIZE w BY h of MACRO `name` in the LEF file, as w * h in um^2."""
    p = Path(lef_path)
    if not p.is_file():
        raise CompareError(f"missing LEF {p}")
    text = p.read_text()
    m = re.search(r"^\s*MACRO\s+" + re.escape(name) + r"\s*$(.*?)^\s*END\s+" + re.escape(name) + r"\s*$",
                  text, re.M | re.S)
    if not m:
        raise CompareError(f"no MACRO {name} in {p}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise CompareError(f"MACRO {name} in {p} has no SIZE")
    return round(float(s.group(1)) * float(s.group(2)), 6)
