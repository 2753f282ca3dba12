# UNMET: what the specification asks for that is not yet built or met

One list, printed by CI. Each row: what is missing, and why. It is empty only when all are met;
no release is cut while it holds a row.

## Cells (the specification, section 6)
- `buf_2`, `inv_4`, `dcvs_xor3_1`, `conb_1` (next): not built yet. `dcvs_xor3_1` has a source
  netlist (cells/, record in zucas/cells.py PLANNED) sized by the search of section 4.2
  (docs/sizing_dcvs.txt); it has no views, gates, Liberty or kit comparison yet.
- Phase 2 (clocked DCVS variants, sense-amplifier flip-flops, the thesis's fill and cut cells):
  not started.
- `tap_1` has the ports `VPWR VGND` only (its nwell and substrate are tied inside, as in the
  kit's tap cells); the specification's `VPB`/`VNB` power pins are not on it.

## Sizing (the specification, section 4)
- 4.1: the five-corner average 20-80 % t_r and t_f of the inverter cross at W_N = 0.895 um
  (W_P = W_T - W_N = 2.795 um; `make sizing`, docs/sizing_inverter.txt), but `inv_1` is drawn
  one grid step narrower, at 0.89/2.80 um: with 0.895 um of n diffusion the gate's poly pad
  between the rows, on the router's 0.40 um tracks, comes within 0.185 um of the n diffusion
  (licon.14 asks 0.19 um), and the synthesiser finds no placement (the report names its
  message). Pads off the tracks are not built.

## Synthesiser (the specification, sections 3.3 and 5)
- Widths from the kit's least (0.42 µm) up to 0.625 µm, and n widths from 0.93 to 1.255 µm
  (which fold into two fingers narrower than 0.63 µm), are refused by the input checks: the
  contacts of such a device would take one licon, and section 3.3 asks for two on every
  diffusion node. Licons side by side along a contact (a wider contact column) are not built.
- Only L = 0.15 µm is drawn; a netlist with another gate length is refused.
- A tree that no placement of the bounded search routes (6 trail sets a row, 16 placements at
  the least width and 16 one site wider, 40 negotiation rounds) fails to build with a message.
  It has not happened on the trees of `tests/cases/synth/`, but it did on many width points of
  the DCVS sizing searches (`make sizing`, docs/sizing_dcvs.txt: the built cells' searches at
  14df269, the planned `dcvs_mux2_1`'s and `dcvs_ao21_1`'s at 908544b, `dcvs_xor3_1`'s at
  d9a1a77; 224 points a cell in the first stage): 42 points of `dcvs_and2_1`, 58 of
  `dcvs_xor2_1` and 45 of `dcvs_maj3_1` (and 25 of its 126 three-finger points); of the planned
  cells, 39 of `dcvs_mux2_1`, 49 of `dcvs_ao21_1` and 43 of `dcvs_xor3_1`; mostly with wide
  loads (1.6 um and up) and wide trees (with both trees at 1.85 um: `dcvs_and2_1` from 1.6 um
  loads, `dcvs_xor2_1` from 1.36 um). A further 56 points of each cell's first stage (the
  planned cells' too), and 28 of `dcvs_maj3_1`'s second, are refused because one trail holds
  0.925 um fingers beside 0.65 um ones (trees 0.925, 1.85 or 2.775 um with 1.3 um): the trail's
  edge then sits at the row limit, where the 0.65 um fingers' contacts take one licon. Those
  points are left out of the search (each is listed with its message); the widths chosen lie
  among the points that are drawn. The `dcvs_xor2_1` choice (trees 1.85 um, loads 1.24 um) and
  the planned `dcvs_ao21_1`'s (trees 1.85 um, loads 1.48 um) are the widest loads that route
  with those trees: the searches' delay still fell with wider loads.

## Views (the specification, section 7)
- Datasheets (`library/datasheet/`): not built.

## Block (the specification, section 8)
- The block's outputs are driven by `inv_1` cells (from each output's complement rail), not by
  `buf_2` and `inv_4`, which section 8 asks for once built: they are not built yet.
- The block's setup slack at ss_100C_1v60 is -0.382 ns (a figure not yet met): OpenSTA, a[0] ->
  z through the carry chain, the sum XOR of bit 3, the mux and the and-or stage (`make block`,
  build/block/sta_report_ss_100C_1v60.txt). tt (+1.065 ns), hold at ff, the limits, DRC and LVS
  are met and gate CI.
- The block's extracted simulation at ss_100C_1v60: worst measured slack 0.145 ns (z, vector
  9, a=1000 b=1111 cin=0 sel=1 en=0), a miss: z crosses 50 % at 3.855 ns, but at the sample
  (4 ns) it is still 0.316 V, not within 10 % of VDD (0.16 V) of its rail. tt passes (worst
  slack 1.366 ns).

## Acceptance (the specification, section 9)
- 9.3 delay after extraction against the kit's cells: tabulated (`make compare`,
  docs/kit_comparison.md) for the built cells only; the cells not built have no row.

## Continuous integration (the specification, section 10)
- 10.3 for `tap_1`, `fill_1`, `fill_2`: netgen does not compare a cell without devices (it
  reports "has no elements and/or nodes. Not checked."). The LVS gate accepts that only when both
  netlists have no devices and the port lists agree in order; the tap is judged by its DC test
  (tap | inv_1 | tap, extracted), the fills by theirs (no device, ports as the registry, VPWR
  current 0 within 1 nA at tt and ss) instead of a netgen match.
- Sequential cells and their Liberty arcs: none built.
