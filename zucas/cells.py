"""The library's cell list: one record per built cell, read by every stage and gate.

Each record names the cell's ports in the order of its `.subckt` line (cells/<cell>.spice),
their directions, the Boolean function of each output, and the complementary input pairs of a
differential (DCVS) cell. Functions use Liberty syntax (`&`, `|`, `!`, `^`).
"""
from dataclasses import dataclass, field

LIBRARY = "zucas12t"


@dataclass(frozen=True)
class Cell:
    short: str                     # e.g. "inv_1"
    ports: tuple                   # .subckt order
    inputs: tuple = ()
    outputs: tuple = ()
    functions: dict = field(default_factory=dict)   # output -> Liberty function
    pairs: tuple = ()              # ((true, complement), ...) input pairs of a DCVS cell
    kind: str = "logic"            # "logic", "tap" or "fill" (no devices; placed by the flow)
    full_name: str = ""            # a .subckt name not of the form zucas12t__<short> (user netlists)

    @property
    def name(self):
        return self.full_name or f"{LIBRARY}__{self.short}"

    @property
    def power(self):
        return tuple(p for p in self.ports if p in ("VPWR", "VGND", "VPB", "VNB"))


CELLS = (
    Cell("inv_1", ("A", "Y", "VPWR", "VGND", "VPB", "VNB"),
         inputs=("A",), outputs=("Y",), functions={"Y": "!A"}),
    Cell("dcvs_and2_1", ("A", "A_N", "B", "B_N", "X", "X_N", "VPWR", "VGND", "VPB", "VNB"),
         inputs=("A", "A_N", "B", "B_N"), outputs=("X", "X_N"),
         functions={"X": "A & B", "X_N": "!(A & B)"},
         pairs=(("A", "A_N"), ("B", "B_N"))),
    Cell("dcvs_xor2_1", ("A", "A_N", "B", "B_N", "X", "X_N", "VPWR", "VGND", "VPB", "VNB"),
         inputs=("A", "A_N", "B", "B_N"), outputs=("X", "X_N"),
         functions={"X": "A ^ B", "X_N": "!(A ^ B)"},
         pairs=(("A", "A_N"), ("B", "B_N"))),
    Cell("dcvs_maj3_1", ("A", "A_N", "B", "B_N", "C", "C_N", "X", "X_N",
                         "VPWR", "VGND", "VPB", "VNB"),
         inputs=("A", "A_N", "B", "B_N", "C", "C_N"), outputs=("X", "X_N"),
         functions={"X": "(A & B) | (A & C) | (B & C)", "X_N": "!((A & B) | (A & C) | (B & C))"},
         pairs=(("A", "A_N"), ("B", "B_N"), ("C", "C_N"))),
    Cell("dcvs_mux2_1", ("A0", "A0_N", "A1", "A1_N", "S", "S_N", "X", "X_N",
                         "VPWR", "VGND", "VPB", "VNB"),
         inputs=("A0", "A0_N", "A1", "A1_N", "S", "S_N"), outputs=("X", "X_N"),
         functions={"X": "(A0 & !S) | (A1 & S)", "X_N": "!((A0 & !S) | (A1 & S))"},
         pairs=(("A0", "A0_N"), ("A1", "A1_N"), ("S", "S_N"))),
    Cell("dcvs_ao21_1", ("A1", "A1_N", "A2", "A2_N", "B1", "B1_N", "X", "X_N",
                         "VPWR", "VGND", "VPB", "VNB"),
         inputs=("A1", "A1_N", "A2", "A2_N", "B1", "B1_N"), outputs=("X", "X_N"),
         functions={"X": "(A1 & A2) | B1", "X_N": "!((A1 & A2) | B1)"},
         pairs=(("A1", "A1_N"), ("A2", "A2_N"), ("B1", "B1_N"))),
    Cell("tap_1", ("VPWR", "VGND"), kind="tap"),
    Cell("fill_1", ("VPWR", "VGND", "VPB", "VNB"), kind="fill"),
    Cell("fill_2", ("VPWR", "VGND", "VPB", "VNB"), kind="fill"),
)

BY_SHORT = {c.short: c for c in CELLS}
BY_NAME = {c.name: c for c in CELLS}

# Cells of the specification, section 6 (next row) not built yet: their ports and functions as
# the specification and the kit's cells name them. Not in CELLS, so no view, gate or block
# uses them; the sizing (zucas/sizing/dcvs.py) may size a planned DCVS cell from its source
# netlist before it is built, and the characterisation benchmark projects their cost.
PLANNED = (
    Cell("buf_2", ("A", "X", "VPWR", "VGND", "VPB", "VNB"), inputs=("A",), outputs=("X",),
         functions={"X": "A"}),
    Cell("inv_4", ("A", "Y", "VPWR", "VGND", "VPB", "VNB"), inputs=("A",), outputs=("Y",),
         functions={"Y": "!A"}),
    Cell("dcvs_xor3_1", ("A", "A_N", "B", "B_N", "C", "C_N", "X", "X_N",
                         "VPWR", "VGND", "VPB", "VNB"),
         inputs=("A", "A_N", "B", "B_N", "C", "C_N"), outputs=("X", "X_N"),
         functions={"X": "A ^ B ^ C", "X_N": "!(A ^ B ^ C)"},
         pairs=(("A", "A_N"), ("B", "B_N"), ("C", "C_N"))),
    Cell("conb_1", ("HI", "LO", "VPWR", "VGND", "VPB", "VNB"), kind="tie"),
)
PLANNED_BY_SHORT = {c.short: c for c in PLANNED}
