"""Our cell -> its nearest sky130_fd_sc_hd cell (the specification, section 9.3)."""
from zucas.compare import CompareError

KIT_LIBRARY = "sky130_fd_sc_hd"
KIT_INV = "inv_1"        # the kit inverter that makes the complement of a kit cell's output

NEAREST = {
    "inv_1": "inv_1",
    "dcvs_and2_1": "and2_1",
    "dcvs_xor2_1": "xor2_1",
    "dcvs_maj3_1": "maj3_1",
    "dcvs_mux2_1": "mux2_1",
    "dcvs_ao21_1": "a21o_1",
    "buf_2": "buf_2",
    "inv_4": "inv_4",
    "dcvs_xor3_1": "xor3_1",
}


def kit_name(short: str) -> str:
    """Full kit cell name, e.g. sky130_fd_sc_hd__and2_1."""
    return f"{KIT_LIBRARY}__{short}"


def nearest(short: str, table=None) -> str:
    """Full name of the kit cell nearest to our cell `short`."""
    table = NEAREST if table is None else table
    if short not in table:
        raise CompareError(f"no nearest kit cell for '{short}': add it to NEAREST in {__name__}")
    return kit_name(table[short])
