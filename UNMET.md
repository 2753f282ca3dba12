# UNMET: what the specification asks for that is not yet built or met

One list, printed by CI. Each row: what is missing, and why. It is empty only when all are met;
no release is cut while it holds a row.

## Cells (the specification, section 6)
- `dcvs_xor2_1`, `dcvs_maj3_1` (central cells): not built yet; issue 2 built the spine with
  `inv_1`, `dcvs_and2_1` and `tap_1` first.
- `buf_2`, `inv_4`, `dcvs_xor3_1`, `dcvs_mux2_1`, `dcvs_ao21_1`, `conb_1`, `fill_1`, `fill_2`
  (next): not built yet.
- Phase 2 (clocked DCVS variants, sense-amplifier flip-flops, the thesis's fill and cut cells):
  not started.
- `tap_1` has the ports `VPWR VGND` only (its nwell and substrate are tied inside, as in the
  kit's tap cells); the specification's `VPB`/`VNB` power pins are not on it.

## Sizing (the specification, section 4)
- 4.1: the inverter's W_N/W_P sweep over tt, ss, ff, sf, fs is not built; `inv_1` uses the
  thesis's 0.88/2.81 µm as a stand-in.
- 4.2: the DCVS loads are not chosen by a sizing search; `dcvs_and2_1` uses 0.88 µm tree devices
  and 0.64 µm loads (the least width with two contacts per drain), and the ratio check
  (`tests/test_ratio.py`, `make ratio`) only confirms that these flip at ss, −40 °C and 100 °C,
  1.60 V, with 3.2 ns input slews, and measures the margin (largest load-width factor that
  still flips).

## Synthesiser (the specification, sections 3.3 and 5)
- Widths from the kit's least (0.42 µm) up to 0.625 µm, and n widths from 0.93 to 1.255 µm
  (which fold into two fingers narrower than 0.63 µm), are refused by the input checks: the
  contacts of such a device would take one licon, and section 3.3 asks for two on every
  diffusion node. Licons side by side along a contact (a wider contact column) are not built.
- Only L = 0.15 µm is drawn; a netlist with another gate length is refused.
- A tree that no placement of the bounded search routes (6 trail sets a row, 16 placements at
  the least width and 16 one site wider, 40 negotiation rounds) fails to build with a message;
  it has not happened on the trees of `tests/cases/synth/`.

## Views (the specification, section 7)
- Liberty for `ss_100C_1v60` and `ff_n40C_1v95`: not in the library (only `tt_025C_1v80`).
  `python -m zucas.char.liberty --corner ss_100C_1v60` (or `ff_n40C_1v95`) writes them, but at
  ss the transition-limited max_capacitance of `dcvs_and2_1`'s X_N is 0.038 pF and of X
  0.069 pF (layout of commit 29e8ef2 and later; `python -m zucas.char.liberty --pex build/pex
  --out DIR --corner ss_100C_1v60`), below the block's 0.05 pF output load for X_N: the DCVS cell's 0.64 µm loads
  rise too slowly at ss, and the cell needs sizing (section 4.2) before the ss corner can
  gate the block.
- Datasheets (`library/datasheet/`): not built.

## Block (the specification, section 8)
- The specification's block (4-bit ripple-carry adder, 2:1 mux stage, ao21 stage) is not built:
  it needs `dcvs_xor2_1`, `dcvs_maj3_1`, `dcvs_mux2_1`, `dcvs_ao21_1`. Issue 2's small block
  (a 4-input AND tree) stands in.
- Timing at `ss_100C_1v60` (setup) and `ff_n40C_1v95` (hold): not run, the Liberty files for
  those corners are not built (the small block is timed at `tt_025C_1v80` only).
- The block's gaps are filled with `tap_1` cells: `fill_1`/`fill_2` are not built.
- The small block is too narrow to need taps inside its rows, so the tap spacing (30 µm) is
  not exercised by a routed block yet.

## Acceptance (the specification, section 9)
- 9.3 delay after extraction against the kit's cells: not tabulated.
- 9.5 planted patch not built: the `A1`/`B1` pins of `dcvs_ao21_1` swapped (cell not built).
  The dropped fold contact is planted on a test-case cell (`tests/cases/fold/`), since no
  library cell has a folded device yet.

## Continuous integration (the specification, section 10)
- 10.3 for `tap_1`: netgen does not compare a cell without devices (it reports "has no elements
  and/or nodes. Not checked."). The LVS gate accepts that only when both netlists have no devices
  and the port lists agree in order; the tap is judged by its DC test (tap | inv_1 | tap,
  extracted) instead of a netgen match.
- Sequential cells and their Liberty arcs: none built.

## Problems found in files this project cannot change
- `shared/notes/toolchain.md`, netgen: it says the verdict is on the line after
  `Final result:`. netgen 1.5.321 here prints it on the same line (`Final result: Circuits
  match uniquely.`), then `Property errors were found.` and `The following cells had property
  errors:` after a W/L mismatch (seen on `inv_1` with one W at 0.89 µm). The LVS gate
  (`zucas/signoff/lvs.py`) reads the verdict in either place and fails on each error line.
