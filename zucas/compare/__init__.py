"""Kit comparison (the specification, section 9.3; reported, not gated).

    python -m zucas.compare --out docs/kit_comparison.md --work build/compare

Each library cell with outputs is set against its nearest sky130_fd_sc_hd cell, and a DCVS
cell also against that kit cell driving a kit inv_1. A last section, reported and not gated,
sets the kit cells' figures against the kit's own Liberty (on their extracted and their
un-extracted netlists). Modules, one job each:
    nearest.py     our cell -> nearest kit cell (the table of the specification, section 9.3)
    kitfiles.py    the kit's GDS, LEF, Liberty and SPICE netlist under $PDK_ROOT (zucas/kit.py)
    kitlib.py      a kit cell's pins, functions and timing tables from the kit's Liberty
    area.py        areas: ours from FIXED_BBOX, the kit's from its LEF SIZE
    extract.py     R and C netlists from GDS with the parasitic block of scripts/magic/views.tcl
    dut.py         what one session simulates (a cell, or a kit cell driving a kit inverter)
    bench.py       the shared ngspice bench: deck, session, reading its output back
    measure.py     crossings, values and integrals on waveforms
    figures.py     waveforms -> delays, transitions, energy, leakage, input capacitance
    table.py       the Markdown text; provenance.py the commit; __main__.py the command
"""


class CompareError(Exception):
    """The comparison could not be made: a missing tool, file or cell, or an unreadable result."""
