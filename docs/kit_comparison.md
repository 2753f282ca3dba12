# Kit comparison: each cell against its nearest sky130_fd_sc_hd cell

The specification, section 9.3 (issue 6, part 4): reported, not gated.

Made at commit 269b782 by `python -m zucas.compare --out docs/kit_comparison.md --work build/compare`.

## How

- Both sides are extracted from their GDS with the same Magic commands: the parasitic block of `scripts/magic/views.tcl` (R and C: `extract do resistance`, `extresist`, `ext2spice cthresh 0 rthresh 0`, `ext2spice extresist on`), run after `gds read` and `load` on our cells' GDS (`build/gds`, from `make views`) and on the kit's `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`.
- Both are simulated on one bench (`zucas/compare/bench.py`), not the Liberty bench: ngspice at tt_025C_1v80 (kit models `.lib .../combined/sky130.lib.spice tt`, 25 C, VPWR = VPB = 1.8 V), one session per cell (our cell, kit cell, kit pair; and, for the last section, the kit cell from its un-extracted netlist), one thread.
- Inputs are linear ramps with the stated 20-80 % slew. Delays run from the switching input's 50 % crossing to the output's 50 % crossing; transitions are 20-80 %. These are the thresholds of the kit's Liberty files (the specification, section 7).
- Every output carries the load: a DCVS cell's X and X_N both carry it, and so do the kit pair's X and the kit inverter's output. A DCVS cell's input pair switches complementarily on one ramp.
- One event per input (per pair for a DCVS cell), with the other inputs held at the first values in binary order under which every output toggles. Each timing figure is the worst (greatest) over every arc: every input and every output (X and X_N of a DCVS cell, X and the inverter's output of a kit pair). X and X_N are not listed apart.
- Kit pair (DCVS rows): the kit cell's output drives a `sky130_fd_sc_hd__inv_1`, whose output is loaded like the kit cell's own output: the pair makes both polarities, as a DCVS cell does.
- Energy per output cycle: the energy drawn from VPWR and VPB over one rising and one falling edge of the outputs at (0.1 ns, 0.05 pF), mean over the events. It includes the loads' C V^2 (0.162 pJ per loaded output), which is also given, and subtracted, in the two rows below it.
- Leakage: power from VPWR and VPB at an operating point per input state, mean over the states (a DCVS cell's complementary states only), with ngspice's gmin at 1e-15 S: at the default 1e-12 S the gmin current (about 1.8 pA per node at 1.8 V) exceeds the kit cells' own leakage.
- Input capacitance: the charge the pin's source delivers over its edge's window, divided by VPWR, mean of the rising and falling edges, at (0.1 ns, 0.05 pF) (as `zucas/char/liberty.py`). A DCVS complement pin (A_N) is set against the kit's true pin (A).
- Area: ours from the layout's FIXED_BBOX (library/mag, as the Liberty), the kit's from its LEF SIZE.

## Summary

Ratios are ours / kit. Worst delay: the greater of the rising and falling delays.

| our cell | against | worst delay, ours / kit (ns) at 0.1 ns, 0.05 pF | ratio | worst delay ratio at 1.6 ns, 0.4 pF | energy ratio | leakage ratio | area ratio |
|---|---|---|---|---|---|---|---|
| inv_1 | sky130_fd_sc_hd__inv_1 | 0.1772 / 0.4607 | 0.38 | 0.41 | 1.04 | 279.57 | 1.76 |
| dcvs_and2_1 | sky130_fd_sc_hd__and2_1 | 0.6331 / 0.518 | 1.22 | 1.38 | 3.39 | 135.24 | 3.88 |
| dcvs_and2_1 | sky130_fd_sc_hd__and2_1 + sky130_fd_sc_hd__inv_1 | 0.6331 / 0.9659 | 0.66 | 0.71 | 1.72 | 112.60 | 2.43 |

## inv_1 against sky130_fd_sc_hd__inv_1

| figure | unit | zucas12t__inv_1 | sky130_fd_sc_hd__inv_1 | ours/kit |
|---|---|---|---|---|
| delay, output rising (0.1 ns, 0.05 pF) | ns | 0.1659 | 0.4607 | 0.36 |
| delay, output falling (0.1 ns, 0.05 pF) | ns | 0.1772 | 0.221 | 0.80 |
| transition, output rising (0.1 ns, 0.05 pF) | ns | 0.1794 | 0.5806 | 0.31 |
| transition, output falling (0.1 ns, 0.05 pF) | ns | 0.1738 | 0.2371 | 0.73 |
| delay, output rising (1.6 ns, 0.4 pF) | ns | 1.55 | 3.9 | 0.40 |
| delay, output falling (1.6 ns, 0.4 pF) | ns | 1.617 | 1.997 | 0.81 |
| transition, output rising (1.6 ns, 0.4 pF) | ns | 1.434 | 4.508 | 0.32 |
| transition, output falling (1.6 ns, 0.4 pF) | ns | 1.374 | 1.856 | 0.74 |
| energy per output cycle, loads' C V^2 in it (0.1 ns, 0.05 pF) | pJ | 0.1762 | 0.1698 | 1.04 |
| of which the loads' C V^2 (outputs x C V^2) | pJ | 0.162 | 0.162 | 1.00 |
| energy per output cycle less the loads' C V^2 | pJ | 0.01415 | 0.00779 | 1.82 |
| leakage, mean over 2 / 2 states (gmin 1e-15 S) | pW | 408.1 | 1.46 | 279.57 |
| input capacitance A | fF | 5.12 | 2.609 | 1.96 |
| area | um^2 | 6.624 | 3.754 | 1.76 |

Devices in the extracted netlists (count, total W): zucas12t__inv_1: 1 nfet_01v8 (0.89 um), 1 pfet_01v8 (2.8 um); sky130_fd_sc_hd__inv_1: 1 nfet_01v8 (0.65 um), 1 pfet_01v8_hvt (1 um).

## dcvs_and2_1 against sky130_fd_sc_hd__and2_1

| figure | unit | zucas12t__dcvs_and2_1 | sky130_fd_sc_hd__and2_1 | ours/kit | sky130_fd_sc_hd__and2_1 + sky130_fd_sc_hd__inv_1 | ours/(kit pair) |
|---|---|---|---|---|---|---|
| delay, output rising (0.1 ns, 0.05 pF) | ns | 0.6331 | 0.518 | 1.22 | 0.9485 | 0.67 |
| delay, output falling (0.1 ns, 0.05 pF) | ns | 0.1877 | 0.3654 | 0.51 | 0.9659 | 0.19 |
| transition, output rising (0.1 ns, 0.05 pF) | ns | 0.4226 | 0.5986 | 0.71 | 0.627 | 0.67 |
| transition, output falling (0.1 ns, 0.05 pF) | ns | 0.2677 | 0.2533 | 1.06 | 0.3559 | 0.75 |
| delay, output rising (1.6 ns, 0.4 pF) | ns | 4.733 | 3.441 | 1.38 | 6.472 | 0.73 |
| delay, output falling (1.6 ns, 0.4 pF) | ns | 1.688 | 2.115 | 0.80 | 6.691 | 0.25 |
| transition, output rising (1.6 ns, 0.4 pF) | ns | 3.033 | 4.623 | 0.66 | 4.651 | 0.65 |
| transition, output falling (1.6 ns, 0.4 pF) | ns | 1.939 | 1.917 | 1.01 | 2.727 | 0.71 |
| energy per output cycle, loads' C V^2 in it (0.1 ns, 0.05 pF) | pJ | 0.6179 | 0.1823 | 3.39 | 0.3601 | 1.72 |
| of which the loads' C V^2 (outputs x C V^2) | pJ | 0.324 | 0.162 | 2.00 | 0.324 | 1.00 |
| energy per output cycle less the loads' C V^2 | pJ | 0.2939 | 0.02026 | 14.50 | 0.03608 | 8.15 |
| leakage, mean over 4 / 4 states (gmin 1e-15 S) | pW | 560.4 | 4.144 | 135.24 | 4.977 | 112.60 |
| input capacitance A | fF | 4.018 | 1.779 | 2.26 | 1.779 | 2.26 |
| input capacitance A_N (kit: A) | fF | 3.238 | 1.779 | 1.82 | 1.779 | 1.82 |
| input capacitance B | fF | 4.134 | 1.659 | 2.49 | 1.659 | 2.49 |
| input capacitance B_N (kit: B) | fF | 3.433 | 1.659 | 2.07 | 1.659 | 2.07 |
| area | um^2 | 24.29 | 6.256 | 3.88 | 10.01 | 2.43 |

Devices in the extracted netlists (count, total W): zucas12t__dcvs_and2_1: 8 nfet_01v8 (6.9 um), 2 pfet_01v8 (2.72 um); sky130_fd_sc_hd__and2_1: 3 nfet_01v8 (1.49 um), 3 pfet_01v8_hvt (1.84 um); sky130_fd_sc_hd__inv_1: 1 nfet_01v8 (0.65 um), 1 pfet_01v8_hvt (1 um).

## The kit cells against the kit's own Liberty (reported, not gated)

At (0.1 ns, 0.05 pF), on the bench above (ngspice, kit models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` section tt, 25 C, 1.8 V). Three figures per arc: the bench on the kit cell extracted from the kit's GDS (the netlist of the tables above); the bench on the kit's own un-extracted netlist (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, no parasitics); the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, interpolated bilinearly on its own index.

On this bench and these models the kit cells' rising delays (cell_rise) are 1.17-1.36x their Liberty, and their falling delays 1.03-1.07x. From the kit's un-extracted netlist the rising delays are 1.03-1.25x their Liberty. Per cell, rising delay against the Liberty ("most": the un-extracted netlist's excess over the Liberty is at least 50% of the extracted one's, on every arc): sky130_fd_sc_hd__and2_1: 1.17x extracted, 1.03x un-extracted, so most of the difference comes with the extraction; sky130_fd_sc_hd__inv_1: 1.36x extracted, 1.25x un-extracted, so most of the difference is there without extraction and lies between the kit's Liberty and these models.

The kit's Liberty was not made on this bench or from these netlists, and the bench's kit figures sit up to 1.40x from it, so it is not used to check them. They are checked in `tests/test_compare.py` against the project's characterisation bench (`zucas/char/bench.py`, a deck and measurements of its own) run on the same extracted netlists, at both points.

| figure | bench, extracted / Liberty | bench, un-extracted / Liberty |
|---|---|---|
| cell_rise | 1.17-1.36x | 1.03-1.25x |
| cell_fall | 1.03-1.07x | 0.88-0.95x |
| rise_transition | 1.23-1.40x | 1.09-1.28x |
| fall_transition | 1.04-1.07x | 0.92-0.94x |

| kit cell | arc | figure | bench, extracted (ns) | bench, un-extracted (ns) | kit Liberty (ns) | extracted / Liberty | un-extracted / Liberty |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_1 | A -> X | cell_rise | 0.5179 | 0.4548 | 0.4426 | 1.17 | 1.03 |
| sky130_fd_sc_hd__and2_1 | A -> X | cell_fall | 0.3499 | 0.2908 | 0.3271 | 1.07 | 0.89 |
| sky130_fd_sc_hd__and2_1 | A -> X | rise_transition | 0.5986 | 0.5322 | 0.4871 | 1.23 | 1.09 |
| sky130_fd_sc_hd__and2_1 | A -> X | fall_transition | 0.2528 | 0.2174 | 0.236 | 1.07 | 0.92 |
| sky130_fd_sc_hd__and2_1 | B -> X | cell_rise | 0.518 | 0.4543 | 0.4428 | 1.17 | 1.03 |
| sky130_fd_sc_hd__and2_1 | B -> X | cell_fall | 0.3654 | 0.3061 | 0.3471 | 1.05 | 0.88 |
| sky130_fd_sc_hd__and2_1 | B -> X | rise_transition | 0.5986 | 0.5322 | 0.486 | 1.23 | 1.10 |
| sky130_fd_sc_hd__and2_1 | B -> X | fall_transition | 0.2533 | 0.2178 | 0.2369 | 1.07 | 0.92 |
| sky130_fd_sc_hd__inv_1 | A -> Y | cell_rise | 0.4607 | 0.426 | 0.3397 | 1.36 | 1.25 |
| sky130_fd_sc_hd__inv_1 | A -> Y | cell_fall | 0.221 | 0.2044 | 0.2145 | 1.03 | 0.95 |
| sky130_fd_sc_hd__inv_1 | A -> Y | rise_transition | 0.5806 | 0.5305 | 0.415 | 1.40 | 1.28 |
| sky130_fd_sc_hd__inv_1 | A -> Y | fall_transition | 0.2371 | 0.2136 | 0.227 | 1.04 | 0.94 |
