"""Timing corners of the block and their RC pairs: the specification, section 8.1.

One table, read by the flow (which corner's extraction rules go with which Liberty) and by
tests/test_sdc.py (compared with the specification's values).
"""
import os
from pathlib import Path

# Liberty corner -> OpenRCX rules file under $PDK_ROOT/sky130A/libs.tech/openlane/
CORNER_RC = (
    ("tt_025C_1v80", "rules.openrcx.sky130A.nom.calibre"),
    ("ss_100C_1v60", "rules.openrcx.sky130A.max.calibre"),
    ("ff_n40C_1v95", "rules.openrcx.sky130A.min.calibre"),
)
# which check is signed off at which corner (the specification, section 8.1, "checks")
SETUP_CORNER = "ss_100C_1v60"
HOLD_CORNER = "ff_n40C_1v95"
# limits (max transition, fanout, capacitance) are checked at every corner
LIMIT_CORNERS = tuple(c for c, _ in CORNER_RC)


def rc_rules(corner: str) -> Path:
    """Path of the RC rules file paired with a Liberty corner."""
    pairs = dict(CORNER_RC)
    if corner not in pairs:
        raise KeyError(f"no RC pair for corner {corner!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "openlane" / pairs[corner]
