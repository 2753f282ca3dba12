# Kit comparison: each cell against its nearest sky130_fd_sc_hd cell

The specification, section 9.3 (issue 6, part 4; issue 7, part 3; issue 13, part 3): reported, not gated.

Made at commit 3413320 by `python -m zucas.compare --out docs/kit_comparison.md --work build/compare`.

## How

- Both sides are extracted from their GDS with the same Magic commands: the parasitic block of `scripts/magic/views.tcl` (R and C: `extract do resistance`, `extresist`, `ext2spice cthresh 0 rthresh 0`, `ext2spice extresist on`), run after `gds read` and `load` on our cells' GDS (`build/gds`, from `make views`) and on the kit's `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`.
- Both are simulated on one bench (`zucas/compare/bench.py`), not the Liberty bench: ngspice at tt_025C_1v80 (kit models `.lib .../combined/sky130.lib.spice tt`, 25 C, VPWR = VPB = 1.8 V), one session per cell (our cell, kit cell, kit pair; and, for the last section, the kit cell from its un-extracted netlist), one thread.
- Inputs are linear ramps with the stated 20-80 % slew. Delays run from the switching input's 50 % crossing to the output's 50 % crossing; transitions are 20-80 %. These are the thresholds of the kit's Liberty files (the specification, section 7).
- Every output carries the load: a DCVS cell's X and X_N both carry it, and so do the kit pair's X and the kit inverter's output. A DCVS cell's input pair switches complementarily on one ramp.
- One event per input (per pair for a DCVS cell) and per set of values of the other inputs under which every output toggles (an XOR's other input at 0 and at 1, a majority's other two at 0, 1 and 1, 0, a mux's select with A0, A1 at 0, 1 and at 1, 0 and its A0 with S = 0 and A1 at 0 and at 1, an and-or's B1 with A1, A2 at 0, 0, 0, 1 and 1, 0). An arc is a switching input, an output and a timing sense (an XOR's arcs and a mux's select arcs have both); each of its figures is the worst (greatest) over the events that show it. Each timing figure is the worst (greatest) over every arc: every input, sense and output (X and X_N of a DCVS cell, X and the inverter's output of a kit pair). X and X_N are not listed apart.
- Kit pair (DCVS rows): the kit cell's output drives a `sky130_fd_sc_hd__inv_1`, whose output is loaded like the kit cell's own output: the pair makes both polarities, as a DCVS cell does.
- Energy per output cycle: the energy drawn from VPWR and VPB over one rising and one falling edge of the outputs at (0.1 ns, 0.05 pF), mean over the events. It includes the loads' C V^2 (0.162 pJ per loaded output), which is also given, and subtracted, in the two rows below it.
- Leakage: power from VPWR and VPB at an operating point per input state, mean over the states (a DCVS cell's complementary states only), with ngspice's gmin at 1e-15 S: at the default 1e-12 S the gmin current (about 1.8 pA per node at 1.8 V) exceeds the kit cells' own leakage.
- Input capacitance: the charge the pin's source delivers over its edge's window, divided by VPWR, the greatest over events, mean of the rising and falling edges, at (0.1 ns, 0.05 pF) (as `zucas/char/liberty.py`). A DCVS complement pin (A_N) is set against the kit's true pin (A).
- Area: ours from the layout's FIXED_BBOX (library/mag, as the Liberty), the kit's from its LEF SIZE.

## Summary

Ratios are ours / kit. Worst delay: the greater of the rising and falling delays.

| our cell | against | worst delay, ours / kit (ns) at 0.1 ns, 0.05 pF | ratio | worst delay ratio at 1.6 ns, 0.4 pF | energy ratio | leakage ratio | area ratio |
|---|---|---|---|---|---|---|---|
| inv_1 | sky130_fd_sc_hd__inv_1 | 0.1772 / 0.4607 | 0.38 | 0.41 | 1.04 | 279.65 | 1.76 |
| dcvs_and2_1 | sky130_fd_sc_hd__and2_1 | 0.6331 / 0.518 | 1.22 | 1.38 | 3.39 | 135.29 | 3.88 |
| dcvs_and2_1 | sky130_fd_sc_hd__and2_1 + sky130_fd_sc_hd__inv_1 | 0.6331 / 0.9659 | 0.66 | 0.71 | 1.72 | 112.59 | 2.43 |
| dcvs_xor2_1 | sky130_fd_sc_hd__xor2_1 | 0.7356 / 1.01 | 0.73 | 0.65 | 3.45 | 224.20 | 3.53 |
| dcvs_xor2_1 | sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__inv_1 | 0.7356 / 1.623 | 0.45 | 0.41 | 1.76 | 139.95 | 2.47 |
| dcvs_maj3_1 | sky130_fd_sc_hd__maj3_1 | 0.8943 / 0.6264 | 1.43 | 1.56 | 3.78 | 85.89 | 5.74 |
| dcvs_maj3_1 | sky130_fd_sc_hd__maj3_1 + sky130_fd_sc_hd__inv_1 | 0.8943 / 1.215 | 0.74 | 0.81 | 1.95 | 69.34 | 4.17 |
| dcvs_mux2_1 | sky130_fd_sc_hd__mux2_1 | 0.7358 / 0.6161 | 1.19 | 1.35 | 3.67 | 84.51 | 2.75 |
| dcvs_mux2_1 | sky130_fd_sc_hd__mux2_1 + sky130_fd_sc_hd__inv_1 | 0.7358 / 1.16 | 0.63 | 0.73 | 1.89 | 69.30 | 2.06 |
| dcvs_ao21_1 | sky130_fd_sc_hd__a21o_1 | 0.6881 / 0.5238 | 1.31 | 1.40 | 3.54 | 218.20 | 4.12 |
| dcvs_ao21_1 | sky130_fd_sc_hd__a21o_1 + sky130_fd_sc_hd__inv_1 | 0.6881 / 0.9824 | 0.70 | 0.72 | 1.82 | 130.89 | 2.75 |

## Block: the block of section 8 (adder, mux stage, and-or stage), ours against the same function of kit cells

Made at commit 3413320 by `python -m zucas.compare --out docs/kit_comparison.md --work build/compare`, with 26Q2 (OpenROAD) and OpenSTA 3.1.0. Reported, not gated.

- Ours: `zucas_block` (`zucas/block/netlist.py`, the specification, section 8: {cout, s} = a + b + cin, y[i] = sel ? s[i] : a[i], z = (y[3] & cout) | en, and the group-propagate port p): 3 zucas12t__dcvs_and2_1, 1 zucas12t__dcvs_ao21_1, 4 zucas12t__dcvs_maj3_1, 4 zucas12t__dcvs_mux2_1, 8 zucas12t__dcvs_xor2_1, 22 zucas12t__inv_1.
- Kit: `kit_block` (`zucas/compare/kitblock.py`), the same function of single-rail `sky130_fd_sc_hd` cells, wired as ours (`mux2_1` A0 = a[i], A1 = s[i], S = sel; `a21o_1` A1 = y[3], A2 = cout, B1 = en): 1 sky130_fd_sc_hd__a21o_1, 3 sky130_fd_sc_hd__and2_1, 4 sky130_fd_sc_hd__maj3_1, 4 sky130_fd_sc_hd__mux2_1, 8 sky130_fd_sc_hd__xor2_1. The kit's `inv_1` is not used: these cells take and give single-rail signals, the block's ports are single-rail, nothing reads a complement and each kit cell drives its port through its own output stage, so an inverter would be a dead cell (ours uses `inv_1` for the inputs' complements and to drive each port from a DCVS complement output). The late carry goes to the input the kit's tt Liberty shows fastest (the least of the greater of cell_rise and cell_fall at the most table entries): `xor2_1` pin B (49 of 49 entries); `maj3_1` pin B (32 of 49 entries).
- The same flow for both (`zucas/compare/block.py` runs the block flow's modules): OpenROAD `scripts/openroad/pnr.tcl` with the floorplan rule of `zucas/block/pnr.py` (utilisation 0.45, 6-site and 1-row margins), taps by `tapcell` at both row ends and every `-distance`, the same PDN, placement and routing on met1-met4, one SPEF per corner with its RC rules (`zucas/block/corners.py`); the taps check of `zucas/block/taps.py`; OpenSTA `scripts/openroad/sta.tcl`, one run per corner, with `block/zucas_block.sdc` (vclk 5.0 ns, 0.5 ns input and output delays, 0.1 ns input transition, 0.05 pF output load, derates 0.95/1.05). Merged GDS, DRC and LVS are not run on the kit block (they give no figure here).
- Layout settings, zucas_block: site zucas12t_site (4.8 um rows), tap `zucas12t__tap_1` at `-distance` 15 um, fill `zucas12t__fill_1`, `zucas12t__fill_2`, met1 rails 0.48 um, tracks from `zucas/tech.py` (the template's routing tracks).
- Layout settings, kit_block: site unithd (2.72 um rows), tap `sky130_fd_sc_hd__tapvpwrvgnd_1` at `-distance` 14 um, fill `sky130_fd_sc_hd__fill_1`, `sky130_fd_sc_hd__fill_2`, `sky130_fd_sc_hd__fill_4`, `sky130_fd_sc_hd__fill_8`, met1 rails 0.48 um, tracks from the kit flow's `platforms/sky130hd/make_tracks.tcl` (site, tap, -distance, fill cells and rail width from its `config.mk`, `tapcell.tcl` and `pdn.tcl`).
- Power: OpenSTA `report_power` at tt_025C_1v80 with the tt_025C_1v80 SPEF (`scripts/openroad/power.tcl`), after `set_power_activity -input -activity 0.1 -duty 0.5` on both blocks: every input port toggles 0.1 times per 5.0 ns vclk period, OpenSTA propagates the activity through the cells' Liberty functions; internal power from each library's own Liberty.
- Worst path: the least slack over every output (report_checks, one path per endpoint); slack, path and arrival in ns.

| block | core box (um) | core area (um^2) | sum of cell areas (um^2) | taps placed (count, um^2) | worst setup at ss_100C_1v60 | worst setup at tt_025C_1v80 | worst hold at ff_n40C_1v95 | total power at tt (uW) | meets 5.0 ns at ss |
|---|---|---|---|---|---|---|---|---|---|
| zucas_block | (2.76, 4.8) - (48.76, 48), 9 rows | 1987 | 850.1 | 34, 75.07 | -0.3822 (a[0] -> z, arrival 4.8822) | 1.0653 (b[0] -> z, arrival 3.4347) | 1.1632 (en -> z, arrival 0.6632) | 174.3 | no |
| kit_block | (2.76, 2.72) - (25.76, 21.76), 7 rows | 437.9 | 181.4 | 18, 22.52 | -2.3385 (b[0] -> z, arrival 6.8385) | 0.8201 (b[0] -> z, arrival 3.6799) | 1.1914 (cin -> s[0], arrival 0.6914) | 64.9 | no |

Ratios ours / kit: core area 4.54, sum of cell areas 4.69, total power at tt 2.69. Power at tt in uW (internal, switching, leakage): zucas_block 91.09, 83.16, 0.021; kit_block 9.801, 55.1, 7.281e-05.

The kit-cell block (kit_block) does not meet the 5.0 ns period at ss_100C_1v60: worst setup slack -2.3385 ns (b[0] -> z, arrival 6.8385 ns against 4.5000 ns required).
Our block (zucas_block) does not meet the 5.0 ns period at ss_100C_1v60: worst setup slack -0.3822 ns (a[0] -> z, arrival 4.8822 ns against 4.5000 ns required).

Checks of the specification, section 8.1, that fail at each corner (setup, hold, max slew, max capacitance, max fanout; from the same reports): zucas_block: ff_n40C_1v95 none, ss_100C_1v60 setup, tt_025C_1v80 none; kit_block: ff_n40C_1v95 none, ss_100C_1v60 max capacitance/max slew/setup, tt_025C_1v80 none.

Where each figure comes from (every one made at the commit and by the command above, in the run folder named):

- zucas_block: core box and area from the ROW lines of `build/compare/block/ours/zucas_block.def` (written by `openroad -no_init -no_splash -exit scripts/openroad/pnr.tcl`; the box equals the one `zucas/block/pnr.py` asked for); cell areas from the LEF SIZE of each netlist cell; setup and hold from `sta -no_init -no_splash -exit scripts/openroad/sta.tcl`: `build/compare/block/ours/sta_report_ff_n40C_1v95.txt`, `build/compare/block/ours/sta_report_ss_100C_1v60.txt`, `build/compare/block/ours/sta_report_tt_025C_1v80.txt`; power from `sta -no_init -no_splash -exit scripts/openroad/power.tcl`: `build/compare/block/ours/power_report_tt_025C_1v80.txt`.
- kit_block: core box and area from the ROW lines of `build/compare/block/kit/kit_block.def` (written by `openroad -no_init -no_splash -exit scripts/openroad/pnr.tcl`; the box equals the one `zucas/block/pnr.py` asked for); cell areas from the LEF SIZE of each netlist cell; setup and hold from `sta -no_init -no_splash -exit scripts/openroad/sta.tcl`: `build/compare/block/kit/sta_report_ff_n40C_1v95.txt`, `build/compare/block/kit/sta_report_ss_100C_1v60.txt`, `build/compare/block/kit/sta_report_tt_025C_1v80.txt`; power from `sta -no_init -no_splash -exit scripts/openroad/power.tcl`: `build/compare/block/kit/power_report_tt_025C_1v80.txt`.

## inv_1 against sky130_fd_sc_hd__inv_1

| figure | unit | zucas12t__inv_1 | sky130_fd_sc_hd__inv_1 | ours/kit |
|---|---|---|---|---|
| delay, output rising (0.1 ns, 0.05 pF) | ns | 0.1659 | 0.4607 | 0.36 |
| delay, output falling (0.1 ns, 0.05 pF) | ns | 0.1772 | 0.221 | 0.80 |
| transition, output rising (0.1 ns, 0.05 pF) | ns | 0.1795 | 0.5806 | 0.31 |
| transition, output falling (0.1 ns, 0.05 pF) | ns | 0.1738 | 0.2371 | 0.73 |
| delay, output rising (1.6 ns, 0.4 pF) | ns | 1.55 | 3.9 | 0.40 |
| delay, output falling (1.6 ns, 0.4 pF) | ns | 1.617 | 1.997 | 0.81 |
| transition, output rising (1.6 ns, 0.4 pF) | ns | 1.434 | 4.508 | 0.32 |
| transition, output falling (1.6 ns, 0.4 pF) | ns | 1.375 | 1.856 | 0.74 |
| energy per output cycle, loads' C V^2 in it (0.1 ns, 0.05 pF) | pJ | 0.1762 | 0.1698 | 1.04 |
| of which the loads' C V^2 (outputs x C V^2) | pJ | 0.162 | 0.162 | 1.00 |
| energy per output cycle less the loads' C V^2 | pJ | 0.01416 | 0.007792 | 1.82 |
| leakage, mean over 2 / 2 states (gmin 1e-15 S) | pW | 408.1 | 1.459 | 279.65 |
| input capacitance A | fF | 5.119 | 2.61 | 1.96 |
| area | um^2 | 6.624 | 3.754 | 1.76 |

Devices in the extracted netlists (count, total W): zucas12t__inv_1: 1 nfet_01v8 (0.89 um), 1 pfet_01v8 (2.8 um); sky130_fd_sc_hd__inv_1: 1 nfet_01v8 (0.65 um), 1 pfet_01v8_hvt (1 um).

## dcvs_and2_1 against sky130_fd_sc_hd__and2_1

| figure | unit | zucas12t__dcvs_and2_1 | sky130_fd_sc_hd__and2_1 | ours/kit | sky130_fd_sc_hd__and2_1 + sky130_fd_sc_hd__inv_1 | ours/(kit pair) |
|---|---|---|---|---|---|---|
| delay, output rising (0.1 ns, 0.05 pF) | ns | 0.6331 | 0.518 | 1.22 | 0.9484 | 0.67 |
| delay, output falling (0.1 ns, 0.05 pF) | ns | 0.1877 | 0.3654 | 0.51 | 0.9659 | 0.19 |
| transition, output rising (0.1 ns, 0.05 pF) | ns | 0.4226 | 0.5986 | 0.71 | 0.6271 | 0.67 |
| transition, output falling (0.1 ns, 0.05 pF) | ns | 0.2677 | 0.2533 | 1.06 | 0.3559 | 0.75 |
| delay, output rising (1.6 ns, 0.4 pF) | ns | 4.733 | 3.441 | 1.38 | 6.471 | 0.73 |
| delay, output falling (1.6 ns, 0.4 pF) | ns | 1.688 | 2.115 | 0.80 | 6.692 | 0.25 |
| transition, output rising (1.6 ns, 0.4 pF) | ns | 3.033 | 4.623 | 0.66 | 4.652 | 0.65 |
| transition, output falling (1.6 ns, 0.4 pF) | ns | 1.938 | 1.916 | 1.01 | 2.727 | 0.71 |
| energy per output cycle, loads' C V^2 in it (0.1 ns, 0.05 pF) | pJ | 0.6179 | 0.1823 | 3.39 | 0.3601 | 1.72 |
| of which the loads' C V^2 (outputs x C V^2) | pJ | 0.324 | 0.162 | 2.00 | 0.324 | 1.00 |
| energy per output cycle less the loads' C V^2 | pJ | 0.2939 | 0.02027 | 14.50 | 0.03608 | 8.14 |
| leakage, mean over 4 / 4 states (gmin 1e-15 S) | pW | 560.4 | 4.142 | 135.29 | 4.978 | 112.59 |
| input capacitance A | fF | 4.016 | 1.779 | 2.26 | 1.779 | 2.26 |
| input capacitance A_N (kit: A) | fF | 3.237 | 1.779 | 1.82 | 1.779 | 1.82 |
| input capacitance B | fF | 4.134 | 1.66 | 2.49 | 1.66 | 2.49 |
| input capacitance B_N (kit: B) | fF | 3.433 | 1.66 | 2.07 | 1.66 | 2.07 |
| area | um^2 | 24.29 | 6.256 | 3.88 | 10.01 | 2.43 |

Devices in the extracted netlists (count, total W): zucas12t__dcvs_and2_1: 8 nfet_01v8 (6.9 um), 2 pfet_01v8 (2.72 um); sky130_fd_sc_hd__and2_1: 3 nfet_01v8 (1.49 um), 3 pfet_01v8_hvt (1.84 um); sky130_fd_sc_hd__inv_1: 1 nfet_01v8 (0.65 um), 1 pfet_01v8_hvt (1 um).

## dcvs_xor2_1 against sky130_fd_sc_hd__xor2_1

| figure | unit | zucas12t__dcvs_xor2_1 | sky130_fd_sc_hd__xor2_1 | ours/kit | sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__inv_1 | ours/(kit pair) |
|---|---|---|---|---|---|---|
| delay, output rising (0.1 ns, 0.05 pF) | ns | 0.7356 | 1.01 | 0.73 | 1.053 | 0.70 |
| delay, output falling (0.1 ns, 0.05 pF) | ns | 0.1993 | 0.3675 | 0.54 | 1.623 | 0.12 |
| transition, output rising (0.1 ns, 0.05 pF) | ns | 0.5049 | 1.277 | 0.40 | 1.341 | 0.38 |
| transition, output falling (0.1 ns, 0.05 pF) | ns | 0.2998 | 0.4211 | 0.71 | 0.4926 | 0.61 |
| delay, output rising (1.6 ns, 0.4 pF) | ns | 4.981 | 7.712 | 0.65 | 8.02 | 0.62 |
| delay, output falling (1.6 ns, 0.4 pF) | ns | 1.677 | 2.898 | 0.58 | 12.04 | 0.14 |
| transition, output rising (1.6 ns, 0.4 pF) | ns | 3.393 | 9.715 | 0.35 | 9.779 | 0.35 |
| transition, output falling (1.6 ns, 0.4 pF) | ns | 2.027 | 3.148 | 0.64 | 3.725 | 0.54 |
| energy per output cycle, loads' C V^2 in it (0.1 ns, 0.05 pF) | pJ | 0.6362 | 0.1842 | 3.45 | 0.362 | 1.76 |
| of which the loads' C V^2 (outputs x C V^2) | pJ | 0.324 | 0.162 | 2.00 | 0.324 | 1.00 |
| energy per output cycle less the loads' C V^2 | pJ | 0.3122 | 0.02217 | 14.08 | 0.03796 | 8.22 |
| leakage, mean over 4 / 4 states (gmin 1e-15 S) | pW | 543.4 | 2.424 | 224.20 | 3.883 | 139.95 |
| input capacitance A | fF | 4.421 | 4.706 | 0.94 | 4.706 | 0.94 |
| input capacitance A_N (kit: A) | fF | 5.346 | 4.706 | 1.14 | 4.706 | 1.14 |
| input capacitance B | fF | 8.088 | 4.581 | 1.77 | 4.581 | 1.77 |
| input capacitance B_N (kit: B) | fF | 7.133 | 4.581 | 1.56 | 4.581 | 1.56 |
| area | um^2 | 30.91 | 8.758 | 3.53 | 12.51 | 2.47 |

Devices in the extracted netlists (count, total W): zucas12t__dcvs_xor2_1: 12 nfet_01v8 (11.1 um), 2 pfet_01v8 (2.48 um); sky130_fd_sc_hd__xor2_1: 5 nfet_01v8 (3.25 um), 5 pfet_01v8_hvt (5 um); sky130_fd_sc_hd__inv_1: 1 nfet_01v8 (0.65 um), 1 pfet_01v8_hvt (1 um).

## dcvs_maj3_1 against sky130_fd_sc_hd__maj3_1

| figure | unit | zucas12t__dcvs_maj3_1 | sky130_fd_sc_hd__maj3_1 | ours/kit | sky130_fd_sc_hd__maj3_1 + sky130_fd_sc_hd__inv_1 | ours/(kit pair) |
|---|---|---|---|---|---|---|
| delay, output rising (0.1 ns, 0.05 pF) | ns | 0.8943 | 0.5611 | 1.59 | 1.215 | 0.74 |
| delay, output falling (0.1 ns, 0.05 pF) | ns | 0.2411 | 0.6264 | 0.38 | 1.008 | 0.24 |
| transition, output rising (0.1 ns, 0.05 pF) | ns | 0.6229 | 0.5969 | 1.04 | 0.6253 | 1.00 |
| transition, output falling (0.1 ns, 0.05 pF) | ns | 0.3894 | 0.3019 | 1.29 | 0.355 | 1.10 |
| delay, output rising (1.6 ns, 0.4 pF) | ns | 5.563 | 3.57 | 1.56 | 6.833 | 0.81 |
| delay, output falling (1.6 ns, 0.4 pF) | ns | 1.781 | 2.485 | 0.72 | 6.817 | 0.26 |
| transition, output rising (1.6 ns, 0.4 pF) | ns | 3.81 | 4.615 | 0.83 | 4.644 | 0.82 |
| transition, output falling (1.6 ns, 0.4 pF) | ns | 2.233 | 1.932 | 1.16 | 2.722 | 0.82 |
| energy per output cycle, loads' C V^2 in it (0.1 ns, 0.05 pF) | pJ | 0.7158 | 0.1891 | 3.78 | 0.3669 | 1.95 |
| of which the loads' C V^2 (outputs x C V^2) | pJ | 0.324 | 0.162 | 2.00 | 0.324 | 1.00 |
| energy per output cycle less the loads' C V^2 | pJ | 0.3918 | 0.02713 | 14.44 | 0.04289 | 9.14 |
| leakage, mean over 8 / 8 states (gmin 1e-15 S) | pW | 525.9 | 6.122 | 85.89 | 7.584 | 69.34 |
| input capacitance A | fF | 5.026 | 3.312 | 1.52 | 3.312 | 1.52 |
| input capacitance A_N (kit: A) | fF | 4.891 | 3.312 | 1.48 | 3.312 | 1.48 |
| input capacitance B | fF | 13.79 | 3.199 | 4.31 | 3.199 | 4.31 |
| input capacitance B_N (kit: B) | fF | 13.41 | 3.199 | 4.19 | 3.199 | 4.19 |
| input capacitance C | fF | 5.399 | 3.999 | 1.35 | 3.999 | 1.35 |
| input capacitance C_N (kit: C) | fF | 5.288 | 3.999 | 1.32 | 3.999 | 1.32 |
| area | um^2 | 57.41 | 10.01 | 5.74 | 13.76 | 4.17 |

Devices in the extracted netlists (count, total W): zucas12t__dcvs_maj3_1: 24 nfet_01v8 (22.2 um), 2 pfet_01v8 (2.24 um); sky130_fd_sc_hd__maj3_1: 7 nfet_01v8 (3.17 um), 7 pfet_01v8_hvt (3.52 um); sky130_fd_sc_hd__inv_1: 1 nfet_01v8 (0.65 um), 1 pfet_01v8_hvt (1 um).

## dcvs_mux2_1 against sky130_fd_sc_hd__mux2_1

| figure | unit | zucas12t__dcvs_mux2_1 | sky130_fd_sc_hd__mux2_1 | ours/kit | sky130_fd_sc_hd__mux2_1 + sky130_fd_sc_hd__inv_1 | ours/(kit pair) |
|---|---|---|---|---|---|---|
| delay, output rising (0.1 ns, 0.05 pF) | ns | 0.7358 | 0.6161 | 1.19 | 1.16 | 0.63 |
| delay, output falling (0.1 ns, 0.05 pF) | ns | 0.2133 | 0.5744 | 0.37 | 1.059 | 0.20 |
| transition, output rising (0.1 ns, 0.05 pF) | ns | 0.4591 | 0.5821 | 0.79 | 0.6098 | 0.75 |
| transition, output falling (0.1 ns, 0.05 pF) | ns | 0.3395 | 0.2849 | 1.19 | 0.3515 | 0.97 |
| delay, output rising (1.6 ns, 0.4 pF) | ns | 5.08 | 3.768 | 1.35 | 6.7 | 0.76 |
| delay, output falling (1.6 ns, 0.4 pF) | ns | 1.823 | 2.359 | 0.77 | 6.986 | 0.26 |
| transition, output rising (1.6 ns, 0.4 pF) | ns | 3.117 | 4.511 | 0.69 | 4.588 | 0.68 |
| transition, output falling (1.6 ns, 0.4 pF) | ns | 2.189 | 1.905 | 1.15 | 2.698 | 0.81 |
| energy per output cycle, loads' C V^2 in it (0.1 ns, 0.05 pF) | pJ | 0.6914 | 0.1883 | 3.67 | 0.366 | 1.89 |
| of which the loads' C V^2 (outputs x C V^2) | pJ | 0.324 | 0.162 | 2.00 | 0.324 | 1.00 |
| energy per output cycle less the loads' C V^2 | pJ | 0.3674 | 0.02626 | 13.99 | 0.04204 | 8.74 |
| leakage, mean over 8 / 8 states (gmin 1e-15 S) | pW | 561.4 | 6.643 | 84.51 | 8.101 | 69.30 |
| input capacitance A0 | fF | 3.846 | 2.206 | 1.74 | 2.206 | 1.74 |
| input capacitance A0_N (kit: A0) | fF | 4.884 | 2.206 | 2.21 | 2.206 | 2.21 |
| input capacitance A1 | fF | 4.226 | 2.515 | 1.68 | 2.515 | 1.68 |
| input capacitance A1_N (kit: A1) | fF | 3.782 | 2.515 | 1.50 | 2.515 | 1.50 |
| input capacitance S | fF | 4.55 | 4.335 | 1.05 | 4.335 | 1.05 |
| input capacitance S_N (kit: S) | fF | 4.87 | 4.335 | 1.12 | 4.335 | 1.12 |
| area | um^2 | 30.91 | 11.26 | 2.75 | 15.01 | 2.06 |

Devices in the extracted netlists (count, total W): zucas12t__dcvs_mux2_1: 12 nfet_01v8 (11.1 um), 2 pfet_01v8 (2.72 um); sky130_fd_sc_hd__mux2_1: 6 nfet_01v8 (2.75 um), 6 pfet_01v8_hvt (3.1 um); sky130_fd_sc_hd__inv_1: 1 nfet_01v8 (0.65 um), 1 pfet_01v8_hvt (1 um).

## dcvs_ao21_1 against sky130_fd_sc_hd__a21o_1

| figure | unit | zucas12t__dcvs_ao21_1 | sky130_fd_sc_hd__a21o_1 | ours/kit | sky130_fd_sc_hd__a21o_1 + sky130_fd_sc_hd__inv_1 | ours/(kit pair) |
|---|---|---|---|---|---|---|
| delay, output rising (0.1 ns, 0.05 pF) | ns | 0.6881 | 0.5238 | 1.31 | 0.9824 | 0.70 |
| delay, output falling (0.1 ns, 0.05 pF) | ns | 0.2052 | 0.4076 | 0.50 | 0.9705 | 0.21 |
| transition, output rising (0.1 ns, 0.05 pF) | ns | 0.4159 | 0.5943 | 0.70 | 0.6226 | 0.67 |
| transition, output falling (0.1 ns, 0.05 pF) | ns | 0.3074 | 0.2465 | 1.25 | 0.355 | 0.87 |
| delay, output rising (1.6 ns, 0.4 pF) | ns | 4.829 | 3.457 | 1.40 | 6.344 | 0.76 |
| delay, output falling (1.6 ns, 0.4 pF) | ns | 1.757 | 2.045 | 0.86 | 6.705 | 0.26 |
| transition, output rising (1.6 ns, 0.4 pF) | ns | 2.853 | 4.613 | 0.62 | 4.641 | 0.61 |
| transition, output falling (1.6 ns, 0.4 pF) | ns | 2.082 | 1.846 | 1.13 | 2.726 | 0.76 |
| energy per output cycle, loads' C V^2 in it (0.1 ns, 0.05 pF) | pJ | 0.6628 | 0.1871 | 3.54 | 0.3649 | 1.82 |
| of which the loads' C V^2 (outputs x C V^2) | pJ | 0.324 | 0.162 | 2.00 | 0.324 | 1.00 |
| energy per output cycle less the loads' C V^2 | pJ | 0.3388 | 0.0251 | 13.50 | 0.04093 | 8.28 |
| leakage, mean over 8 / 8 states (gmin 1e-15 S) | pW | 579.4 | 2.655 | 218.20 | 4.426 | 130.89 |
| input capacitance A1 | fF | 3.983 | 2.817 | 1.41 | 2.817 | 1.41 |
| input capacitance A1_N (kit: A1) | fF | 4.671 | 2.817 | 1.66 | 2.817 | 1.66 |
| input capacitance A2 | fF | 4.827 | 2.541 | 1.90 | 2.541 | 1.90 |
| input capacitance A2_N (kit: A2) | fF | 4.55 | 2.541 | 1.79 | 2.541 | 1.79 |
| input capacitance B1 | fF | 3.772 | 2.605 | 1.45 | 2.605 | 1.45 |
| input capacitance B1_N (kit: B1) | fF | 4.331 | 2.605 | 1.66 | 2.605 | 1.66 |
| area | um^2 | 30.91 | 7.507 | 4.12 | 11.26 | 2.75 |

Devices in the extracted netlists (count, total W): zucas12t__dcvs_ao21_1: 12 nfet_01v8 (11.1 um), 2 pfet_01v8 (2.96 um); sky130_fd_sc_hd__a21o_1: 4 nfet_01v8 (2.6 um), 4 pfet_01v8_hvt (4 um); sky130_fd_sc_hd__inv_1: 1 nfet_01v8 (0.65 um), 1 pfet_01v8_hvt (1 um).

## The kit cells against the kit's own Liberty (reported, not gated)

At (0.1 ns, 0.05 pF), on the bench above (ngspice, kit models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` section tt, 25 C, 1.8 V). Three figures per arc: the bench on the kit cell extracted from the kit's GDS (the netlist of the tables above); the bench on the kit's own un-extracted netlist (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, no parasitics); the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, interpolated bilinearly on its own index.

On this bench and these models the kit cells' rising delays (cell_rise) are 1.14-1.36x their Liberty, and their falling delays 1.03-1.19x. From the kit's un-extracted netlist the rising delays are 0.98-1.25x their Liberty. Per cell, rising delay against the Liberty ("most": the un-extracted netlist's excess over the Liberty is at least 50% of the extracted one's, on every arc): sky130_fd_sc_hd__a21o_1: 1.31-1.33x extracted, 1.15-1.18x un-extracted, so most of the difference comes with the extraction; sky130_fd_sc_hd__and2_1: 1.17x extracted, 1.03x un-extracted, so most of the difference comes with the extraction; sky130_fd_sc_hd__inv_1: 1.36x extracted, 1.25x un-extracted, so most of the difference is there without extraction and lies between the kit's Liberty and these models; sky130_fd_sc_hd__maj3_1: 1.14-1.16x extracted, 0.98-1.00x un-extracted, so most of the difference comes with the extraction; sky130_fd_sc_hd__mux2_1: 1.22-1.26x extracted, 1.04-1.10x un-extracted, so most of the difference comes with the extraction; sky130_fd_sc_hd__xor2_1: 1.23-1.29x extracted, 1.07x un-extracted, so most of the difference comes with the extraction.

The kit's Liberty was not made on this bench or from these netlists, and the bench's kit figures sit up to 1.40x from it, so it is not used to check them. They are checked in `tests/test_compare.py` against the project's characterisation bench (`zucas/char/bench.py`, a deck and measurements of its own) run on the same extracted netlists, at both points.

| figure | bench, extracted / Liberty | bench, un-extracted / Liberty |
|---|---|---|
| cell_rise | 1.14-1.36x | 0.98-1.25x |
| cell_fall | 1.03-1.19x | 0.80-1.08x |
| rise_transition | 1.21-1.40x | 1.08-1.28x |
| fall_transition | 1.04-1.24x | 0.90-1.09x |

| kit cell | arc | figure | bench, extracted (ns) | bench, un-extracted (ns) | kit Liberty (ns) | extracted / Liberty | un-extracted / Liberty |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21o_1 | A1 -> X (positive_unate) | cell_rise | 0.5219 | 0.4571 | 0.395 | 1.32 | 1.16 |
| sky130_fd_sc_hd__a21o_1 | A1 -> X (positive_unate) | cell_fall | 0.3737 | 0.3082 | 0.3393 | 1.10 | 0.91 |
| sky130_fd_sc_hd__a21o_1 | A1 -> X (positive_unate) | rise_transition | 0.5943 | 0.532 | 0.4299 | 1.38 | 1.24 |
| sky130_fd_sc_hd__a21o_1 | A1 -> X (positive_unate) | fall_transition | 0.2443 | 0.2179 | 0.2218 | 1.10 | 0.98 |
| sky130_fd_sc_hd__a21o_1 | A2 -> X (positive_unate) | cell_rise | 0.5238 | 0.4567 | 0.3988 | 1.31 | 1.15 |
| sky130_fd_sc_hd__a21o_1 | A2 -> X (positive_unate) | cell_fall | 0.4076 | 0.329 | 0.3621 | 1.13 | 0.91 |
| sky130_fd_sc_hd__a21o_1 | A2 -> X (positive_unate) | rise_transition | 0.5942 | 0.532 | 0.4307 | 1.38 | 1.24 |
| sky130_fd_sc_hd__a21o_1 | A2 -> X (positive_unate) | fall_transition | 0.2465 | 0.2185 | 0.2238 | 1.10 | 0.98 |
| sky130_fd_sc_hd__a21o_1 | B1 -> X (positive_unate) | cell_rise | 0.4895 | 0.4349 | 0.3673 | 1.33 | 1.18 |
| sky130_fd_sc_hd__a21o_1 | B1 -> X (positive_unate) | cell_fall | 0.3802 | 0.3139 | 0.3384 | 1.12 | 0.93 |
| sky130_fd_sc_hd__a21o_1 | B1 -> X (positive_unate) | rise_transition | 0.5928 | 0.531 | 0.431 | 1.38 | 1.23 |
| sky130_fd_sc_hd__a21o_1 | B1 -> X (positive_unate) | fall_transition | 0.2465 | 0.2185 | 0.2235 | 1.10 | 0.98 |
| sky130_fd_sc_hd__and2_1 | A -> X (positive_unate) | cell_rise | 0.5179 | 0.4548 | 0.4426 | 1.17 | 1.03 |
| sky130_fd_sc_hd__and2_1 | A -> X (positive_unate) | cell_fall | 0.3498 | 0.2908 | 0.3271 | 1.07 | 0.89 |
| sky130_fd_sc_hd__and2_1 | A -> X (positive_unate) | rise_transition | 0.5986 | 0.5322 | 0.4871 | 1.23 | 1.09 |
| sky130_fd_sc_hd__and2_1 | A -> X (positive_unate) | fall_transition | 0.2528 | 0.2174 | 0.236 | 1.07 | 0.92 |
| sky130_fd_sc_hd__and2_1 | B -> X (positive_unate) | cell_rise | 0.518 | 0.4543 | 0.4428 | 1.17 | 1.03 |
| sky130_fd_sc_hd__and2_1 | B -> X (positive_unate) | cell_fall | 0.3654 | 0.3061 | 0.3471 | 1.05 | 0.88 |
| sky130_fd_sc_hd__and2_1 | B -> X (positive_unate) | rise_transition | 0.5986 | 0.5322 | 0.486 | 1.23 | 1.10 |
| sky130_fd_sc_hd__and2_1 | B -> X (positive_unate) | fall_transition | 0.2533 | 0.2178 | 0.2369 | 1.07 | 0.92 |
| sky130_fd_sc_hd__inv_1 | A -> Y (negative_unate) | cell_rise | 0.4607 | 0.426 | 0.3397 | 1.36 | 1.25 |
| sky130_fd_sc_hd__inv_1 | A -> Y (negative_unate) | cell_fall | 0.221 | 0.2044 | 0.2145 | 1.03 | 0.95 |
| sky130_fd_sc_hd__inv_1 | A -> Y (negative_unate) | rise_transition | 0.5806 | 0.5305 | 0.415 | 1.40 | 1.28 |
| sky130_fd_sc_hd__inv_1 | A -> Y (negative_unate) | fall_transition | 0.2371 | 0.2136 | 0.227 | 1.04 | 0.94 |
| sky130_fd_sc_hd__maj3_1 | A -> X (positive_unate) | cell_rise | 0.5577 | 0.4762 | 0.4855 | 1.15 | 0.98 |
| sky130_fd_sc_hd__maj3_1 | A -> X (positive_unate) | cell_fall | 0.6241 | 0.4726 | 0.5752 | 1.08 | 0.82 |
| sky130_fd_sc_hd__maj3_1 | A -> X (positive_unate) | rise_transition | 0.5969 | 0.5326 | 0.4935 | 1.21 | 1.08 |
| sky130_fd_sc_hd__maj3_1 | A -> X (positive_unate) | fall_transition | 0.2934 | 0.2401 | 0.2601 | 1.13 | 0.92 |
| sky130_fd_sc_hd__maj3_1 | B -> X (positive_unate) | cell_rise | 0.5588 | 0.482 | 0.4832 | 1.16 | 1.00 |
| sky130_fd_sc_hd__maj3_1 | B -> X (positive_unate) | cell_fall | 0.591 | 0.4532 | 0.5685 | 1.04 | 0.80 |
| sky130_fd_sc_hd__maj3_1 | B -> X (positive_unate) | rise_transition | 0.5966 | 0.5324 | 0.4928 | 1.21 | 1.08 |
| sky130_fd_sc_hd__maj3_1 | B -> X (positive_unate) | fall_transition | 0.3019 | 0.2477 | 0.271 | 1.11 | 0.91 |
| sky130_fd_sc_hd__maj3_1 | C -> X (positive_unate) | cell_rise | 0.5611 | 0.481 | 0.4931 | 1.14 | 0.98 |
| sky130_fd_sc_hd__maj3_1 | C -> X (positive_unate) | cell_fall | 0.6264 | 0.4752 | 0.5771 | 1.09 | 0.82 |
| sky130_fd_sc_hd__maj3_1 | C -> X (positive_unate) | rise_transition | 0.5969 | 0.5326 | 0.4941 | 1.21 | 1.08 |
| sky130_fd_sc_hd__maj3_1 | C -> X (positive_unate) | fall_transition | 0.3019 | 0.2477 | 0.2597 | 1.16 | 0.95 |
| sky130_fd_sc_hd__mux2_1 | A0 -> X (positive_unate) | cell_rise | 0.5326 | 0.4668 | 0.4236 | 1.26 | 1.10 |
| sky130_fd_sc_hd__mux2_1 | A0 -> X (positive_unate) | cell_fall | 0.5403 | 0.4133 | 0.5048 | 1.07 | 0.82 |
| sky130_fd_sc_hd__mux2_1 | A0 -> X (positive_unate) | rise_transition | 0.582 | 0.5324 | 0.4417 | 1.32 | 1.21 |
| sky130_fd_sc_hd__mux2_1 | A0 -> X (positive_unate) | fall_transition | 0.2831 | 0.2364 | 0.2548 | 1.11 | 0.93 |
| sky130_fd_sc_hd__mux2_1 | A1 -> X (positive_unate) | cell_rise | 0.5315 | 0.4668 | 0.4255 | 1.25 | 1.10 |
| sky130_fd_sc_hd__mux2_1 | A1 -> X (positive_unate) | cell_fall | 0.5454 | 0.4134 | 0.5162 | 1.06 | 0.80 |
| sky130_fd_sc_hd__mux2_1 | A1 -> X (positive_unate) | rise_transition | 0.5821 | 0.5324 | 0.4417 | 1.32 | 1.21 |
| sky130_fd_sc_hd__mux2_1 | A1 -> X (positive_unate) | fall_transition | 0.2849 | 0.2364 | 0.2549 | 1.12 | 0.93 |
| sky130_fd_sc_hd__mux2_1 | S -> X (positive_unate) | cell_rise | 0.5294 | 0.464 | 0.4259 | 1.24 | 1.09 |
| sky130_fd_sc_hd__mux2_1 | S -> X (positive_unate) | cell_fall | 0.5544 | 0.423 | 0.5319 | 1.04 | 0.80 |
| sky130_fd_sc_hd__mux2_1 | S -> X (positive_unate) | rise_transition | 0.5821 | 0.5324 | 0.4412 | 1.32 | 1.21 |
| sky130_fd_sc_hd__mux2_1 | S -> X (positive_unate) | fall_transition | 0.2736 | 0.2291 | 0.2546 | 1.07 | 0.90 |
| sky130_fd_sc_hd__mux2_1 | S -> X (negative_unate) | cell_rise | 0.6161 | 0.5219 | 0.5033 | 1.22 | 1.04 |
| sky130_fd_sc_hd__mux2_1 | S -> X (negative_unate) | cell_fall | 0.5744 | 0.4248 | 0.5331 | 1.08 | 0.80 |
| sky130_fd_sc_hd__mux2_1 | S -> X (negative_unate) | rise_transition | 0.582 | 0.5324 | 0.4419 | 1.32 | 1.20 |
| sky130_fd_sc_hd__mux2_1 | S -> X (negative_unate) | fall_transition | 0.2741 | 0.2291 | 0.2557 | 1.07 | 0.90 |
| sky130_fd_sc_hd__xor2_1 | A -> X (positive_unate) | cell_rise | 1.005 | 0.8377 | 0.7802 | 1.29 | 1.07 |
| sky130_fd_sc_hd__xor2_1 | A -> X (positive_unate) | cell_fall | 0.3675 | 0.3049 | 0.3382 | 1.09 | 0.90 |
| sky130_fd_sc_hd__xor2_1 | A -> X (positive_unate) | rise_transition | 1.277 | 1.062 | 0.9746 | 1.31 | 1.09 |
| sky130_fd_sc_hd__xor2_1 | A -> X (positive_unate) | fall_transition | 0.2492 | 0.2188 | 0.2217 | 1.12 | 0.99 |
| sky130_fd_sc_hd__xor2_1 | A -> X (negative_unate) | cell_rise | 0.9829 | 0.8565 | 0.7997 | 1.23 | 1.07 |
| sky130_fd_sc_hd__xor2_1 | A -> X (negative_unate) | cell_fall | 0.3602 | 0.3224 | 0.3033 | 1.19 | 1.06 |
| sky130_fd_sc_hd__xor2_1 | A -> X (negative_unate) | rise_transition | 1.235 | 1.077 | 0.9847 | 1.25 | 1.09 |
| sky130_fd_sc_hd__xor2_1 | A -> X (negative_unate) | fall_transition | 0.4211 | 0.3714 | 0.3412 | 1.23 | 1.09 |
| sky130_fd_sc_hd__xor2_1 | B -> X (positive_unate) | cell_rise | 0.9586 | 0.8312 | 0.7796 | 1.23 | 1.07 |
| sky130_fd_sc_hd__xor2_1 | B -> X (positive_unate) | cell_fall | 0.3494 | 0.2922 | 0.3194 | 1.09 | 0.91 |
| sky130_fd_sc_hd__xor2_1 | B -> X (positive_unate) | rise_transition | 1.235 | 1.077 | 0.9847 | 1.25 | 1.09 |
| sky130_fd_sc_hd__xor2_1 | B -> X (positive_unate) | fall_transition | 0.2492 | 0.2189 | 0.2219 | 1.12 | 0.99 |
| sky130_fd_sc_hd__xor2_1 | B -> X (negative_unate) | cell_rise | 1.01 | 0.8417 | 0.7832 | 1.29 | 1.07 |
| sky130_fd_sc_hd__xor2_1 | B -> X (negative_unate) | cell_fall | 0.3581 | 0.323 | 0.3001 | 1.19 | 1.08 |
| sky130_fd_sc_hd__xor2_1 | B -> X (negative_unate) | rise_transition | 1.276 | 1.062 | 0.9747 | 1.31 | 1.09 |
| sky130_fd_sc_hd__xor2_1 | B -> X (negative_unate) | fall_transition | 0.4211 | 0.3714 | 0.3405 | 1.24 | 1.09 |
