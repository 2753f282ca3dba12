# Zucas

A layout synthesiser and a 12-track standard-cell library (`zucas12t`) of differential cascode
voltage switch (DCVS) cells for SKY130 (sky130A). The specification is
`../shared/spec/specification.md`; the reference document is *Open-source standard cell and I/O
cell design* (thesis, 2023).

## The two commands

```
make library   # builds every view of every built cell from source (the main job)
make test      # runs every test and sign-off gate
```

Both set up what they need on a fresh machine: a virtual environment in `build/venv` (made with
`python3 -m venv --system-site-packages`, Python 3.11) with the packages of `requirements.txt`
(pytest, networkx, numpy, matplotlib, and `klayout==0.30.8`, the Python module of the machine's
KLayout release, pinned so that the venv holds its own copy) from PyPI. Magic, netgen, KLayout, ngspice,
OpenROAD and OpenSTA, the sky130A kit under `$PDK_ROOT` and the flow under `$FLOW_HOME` come
with the machine. Icarus Verilog, make, patch and git are Debian packages; where the machine has
its own build of one ahead of Debian's on PATH, PATH takes the machine's (on the machine CI was
set up on: Icarus Verilog 13, ahead of Debian's 12).

CI runs `bash .ci/run` (as root, on a fresh clone). In order, it
1. runs `apt-get update`, then `apt-get install -y --no-install-recommends --no-upgrade iverilog
   make patch git` (a package already installed is left as it is; the run fails before
   installing if apt would remove a package, and fails after if apt changed the file that PATH
   finds for any tool); these apt steps run under a lock (`flock` on
   `/var/lock/zucas-ci-apt.lock`), so that two runs side by side take turns instead of the
   second's `apt-get update` failing on apt's own lock; the wait has a hang guard of
   8 x (30 s + 15 s a package), 720 s, and a run that hits it fails with "could not run";
2. checks that `magic`, `netgen`, `klayout`, `ngspice`, `openroad`, `sta`, `iverilog`, `vvp`,
   `python3`, `make`, `patch` and `git` are on PATH, that `python3` is 3.11 with its `venv`
   module, and that the kit and flow files the project reads are there (Magic's magicrc and
   tech file, netgen's setup, the KLayout deck, the combined ngspice model library, the three
   openrcx rule files, the `sky130_fd_sc_hd` tech LEF and GDS, `$FLOW_HOME/util/def2stream.py`
   and the flow's `sky130hd.lyt`), and fails naming each one missing;
3. prints `UNMET.md`;
4. runs `make setup` and fails unless `build/venv` imports its own `klayout` module;
5. runs `make library` and fails if it fails or if any committed view under `library/` changes;
6. runs `make test`, prints the reports, and fails unless it exits 0 and pytest reports passed
   tests.

It sets one `ZUCAS_RUN_ID` a run (so that the Liberty tests read the regeneration `make library`
made in the same run) and prints at its end the wall time of each stage: install, checks, setup,
library, each of the five pytest groups of `make test` (which writes
`build/test/group-<k>.seconds`), the test stage and the whole run. On a clean clone of
0fe7407 (nine cells and the whole block), on an 8-core machine with nothing else heavy
running, the run took 1211 s: install 3, checks 1, setup 10, library 322 (the
characterisation: 81 sessions, 5184 transients), test 875 (groups 596, 644, 646, 873 and
465 s, side by side).

`tests/test_ci.py` calls the checks of `.ci/run` (its functions; sourcing it runs nothing) with
stub tools and a stub `apt-get` in temp dirs.

## What is built

| cell | what | views |
|---|---|---|
| `zucas12t__inv_1` | static inverter, Y = !A; W_N/W_P 0.89/2.80 µm (section 4.1) | mag, LEF, CDL, Verilog, Liberty (tt, ss, ff) |
| `zucas12t__dcvs_and2_1` | DCVS AND2: X = A & B, X_N = !(A & B), inputs A/A_N, B/B_N; widths from section 4.2 (below) | mag, LEF, CDL, Verilog, Liberty (tt, ss, ff) |
| `zucas12t__dcvs_xor2_1` | DCVS XOR2: X = A ^ B, X_N = !(A ^ B), inputs A/A_N, B/B_N; the two trees share the nodes p, q and the bottom A, A_N devices (8 tree nfets apart, 6 shared); trees 1.85 µm, loads 1.24 µm, 14 sites (section 4.2) | mag, LEF, CDL, Verilog, Liberty (tt, ss, ff) |
| `zucas12t__dcvs_maj3_1` | DCVS MAJ3: X = majority of A, B, C, X_N its complement, inputs A/A_N, B/B_N, C/C_N; the trees share a decision on A, then B (node h), then C (12 tree nfets apart, 8 shared); trees 2.775 µm (three fingers), loads 1.12 µm, 26 sites (section 4.2) | mag, LEF, CDL, Verilog, Liberty (tt, ss, ff) |
| `zucas12t__dcvs_mux2_1` | DCVS 2:1 mux: X = S ? A1 : A0, X_N its complement, inputs A0/A0_N, A1/A1_N, S/S_N (the kit's `mux2_1` names); the decision on S is shared by both trees (8 tree nfets apart, 6 written and after the merge stage); trees 1.85 µm, loads 1.36 µm, 14 sites (section 4.2) | mag, LEF, CDL, Verilog, Liberty (tt, ss, ff) |
| `zucas12t__dcvs_ao21_1` | DCVS and-or: X = (A1 & A2) \| B1, X_N its complement, inputs A1/A1_N, A2/A2_N, B1/B1_N (the kit's `a21o_1` names); the trees are written apart (6 tree nfets; the function allows only a decision on B1 shared by both trees, also 6 nfets but three high, and slower: header of `cells/dcvs_ao21_1.spice`); trees 1.85 µm, loads 1.48 µm, 14 sites | mag, LEF, CDL, Verilog, Liberty (tt, ss, ff) |
| `zucas12t__fill_1`, `zucas12t__fill_2` | fill cells, one and two sites: the logic cells' rails, wells and implants, no devices | mag, LEF (CLASS CORE SPACER), CDL, Verilog (a module with the four power pins and no logic), Liberty (tt, ss, ff: area, leakage, pg_pins) |
| `zucas12t__tap_1` | well and substrate tap (ties the nwell to VPWR, the substrate to VGND) | mag, LEF, CDL, Verilog (a module with the two power pins and no logic), Liberty (tt, ss, ff) |

Liberty corners (the specification, section 7): `library/lib/zucas12t__tt_025C_1v80.lib`,
`zucas12t__ss_100C_1v60.lib`, `zucas12t__ff_n40C_1v95.lib`, each from ngspice sessions of that
corner alone (below, "Characterisation"). A DCVS cell's tables put the same grid load on X and X_N. With a lighter load on the
other output, a rising output is faster than its table and a falling output hardly changes:
on `dcvs_and2_1` at tt, 0.1 ns input slew, 0.05 pF on the measured output and 5 fF instead of
0.05 pF on the other, rising X and X_N were 24-32 % faster and falling ones 1-2 % slower
(`tests/test_unequal_load.py` prints the figures; run at the commit named in the closing
note of issue 6). The Liberty header says so.

Each arc is characterised under every set of held inputs that sensitises it (`zucas/char/bench.py`,
`events`): where several sets give one timing sense (maj3: A with B, C = 1, 0 and 0, 1) the
table holds the worst (greatest) value of each entry; where they give both senses (xor2: A with
B = 0 and B = 1) the pin has two timing groups, `positive_unate` and `negative_unate`, as the
kit's XOR cells have. The Verilog `specify` path of such an arc has no polarity, `(A => X)`,
with the greater of the two groups' delays.

Each edge is also run from both internal-node histories an event can start from: from the DC
operating point (the transient starts there) and after the preceding transition (the opposite
edge 4 ns + 250 ns/pF earlier). Every timing and power entry, and each pin capacitance, is the
worst (greatest) over the two, as it is over the held inputs. The two differ where a tree node
floats: on `dcvs_maj3_1` at ss, X falls more slowly from the DC point than after the preceding
transition (`tests/test_liberty.py` prints the figures from its own bench and checks that the
table holds the slower).

Planned, not built: `dcvs_xor3_1` (X = A ^ B ^ C) has a source netlist in `cells/` and sized
widths (below, "Sizing"), but no views, gates or Liberty yet; the block does not use it.

Everything the specification asks for and that is not built or not met is on `UNMET.md`.

## Layout of the repository

- `cells/<cell>.spice`: each cell's source netlist: the synthesiser's input and the LVS schematic
  (written as text, not extracted from a layout).
- `zucas/tech.py`: technology and template data, the one place every stage reads (rule values,
  pitches, the SITE, tracks, rails, device rows, nwell and implant edges, tap reach).
- `zucas/cells.py`: the cell list (ports, directions, functions, DCVS input pairs).
- `zucas/synth/`: the synthesiser, one module a stage:
  `s1_parse` (SPICE) → `s2_merge` (share tree nodes and devices) → `s3_fold` (fingers, at most 8)
  → `s4_euler` (diffusion order) → `s5_place` (column grid; unequal widths in one trail step the
  diffusion) → `s6_route` (poly, li1 and met1, negotiated congestion) → `s7_magwrite` (`.mag`);
  `geometry.py` holds the rule shapes the router plans and checks by, `contract.py` the input
  checks of the specification, section 5, `build.py` runs the stages for the library's cells,
  `tapcell.py` draws the tap cell and `fillcell.py` the fill cells from the template.
- `python3 -m zucas.synth NETLIST --out DIR`: any DCVS tree netlist of the specification,
  section 5 (ports, input pairs and function read from the netlist) → `DIR/<subckt>.mag` and
  `DIR/<subckt>.spice` (the netlist after the merge stage: the LVS reference for that layout).
  A netlist that cannot become a working cell is refused with one line naming the problem, the
  file and the device or net, a non-zero exit status, and nothing written.
- `zucas/signoff/`: Magic views (GDS, LVS and parasitic netlists, LEF), DRC (Magic and the kit's
  KLayout deck), LVS (netgen, plus a port-order check), CDL, the kit-copy XOR check.
- `zucas/char/`: ngspice characterisation, Liberty and Verilog writers, the ratio check.
- `zucas/sizing/`: the sizing of the specification, section 4 (`inverter.py`, `dcvs.py`).
- `zucas/compare/`: the kit comparison of the specification, section 9.3.
- `zucas/block/`: the routed block `zucas_block` (`netlist.py` writes its Verilog; OpenROAD,
  the tap check `taps.py`, OpenSTA, block DRC and LVS, the extracted simulation `extsim.py`).
- `library/<view>/`: released views; `build/`: everything generated (ignored by git).
- `tests/`: the tests and gates; `tests/cases/`: inputs the project wrote itself.

## Template (the specification, section 3)

The rule values the template uses are in `zucas/tech.py` (`RULES`). `tests/test_tech.py`
compares every one with the kit, and each comparison fails on the value moved by one grid step
(0.005 µm) either way:
- with the kit's KLayout deck (the value its check's message states, and the number in the check
  where that is on the same line): difftap.1, difftap.3, poly.1a, poly.2, licon.2, li.1, li.3,
  li.5, ct.2, m1.1, m1.2, m1.5, via.2, m2.1, m2.2, m2.4, m2.5, nwell.1, nwell.2a, nsdm.1, nsdm.2,
  psdm.1, psdm.2; and under the deck's other names for ct.1 (ct.1_a, ct.1_b), m1.4 (791_m1.4),
  via.1a (via.1a_a, via.1a_b) and licon.1 (licon.3);
- with Magic's tech file (`libs.tech/magic/sky130A.tech`) for those the deck does not hold:
  difftap.8, difftap.9, poly.4, poly.7, poly.8, licon.1 (as well), licon.5a, licon.5c, licon.8,
  licon.8a, licon.11, licon.14, licon.9 (Magic's "licon.9 + psdm.5a", 0.235 µm), LU.2 and LU.3
  (15 µm, from the rules' messages), and `sdm.enc`, 0.125 µm, the distance by which Magic's GDS
  output grows diffusion and taps to draw nsdm and psdm.

The same test checks the template's numbers below against these rules. The thesis's pitch
equation P = S + 2(E + C/2), recomputed from them:

| pitch | S | E | C | P | thesis, table 1 |
|---|---|---|---|---|---|
| met1 / mcon | 0.14 | 0.03 (m1.4) | 0.17 | 0.37 µm | 0.37 µm |
| met1 / mcon, two-adjacent-edge enclosure | 0.14 | 0.06 (m1.5) | 0.17 | 0.43 µm | |
| met2 / via | 0.14 | 0.055 (m2.4) | 0.15 | 0.40 µm | |
| met2 / via, two-adjacent-edge enclosure | 0.14 | 0.085 (m2.5) | 0.15 | 0.46 µm | 0.46 µm |

As in the thesis, the template uses a fixed met1 pitch of 0.40 µm (12 tracks: a 4.8 µm row) and
a 0.46 µm site. The library's numbers:

| item | value |
|---|---|
| SITE | `zucas12t_site`, 0.46 × 4.80 µm, CLASS CORE, SYMMETRY Y |
| horizontal tracks | y = 0.20 + 0.40 k (12 a row; the first and last lie under the rails) |
| vertical tracks | x = 0.23 + 0.46 k |
| met1 rails | 0.48 µm wide, centred on the row edges; li1 rails 0.17 µm |
| n diffusion | y from 0.235 (or 0.275) to at most 1.16 µm (W_N ≤ 0.925 µm unfolded) |
| p diffusion | y from at least 1.755 to 4.565 (or 4.525) µm (W_P ≤ 2.81 µm unfolded) |
| nwell edge | y = 1.54 µm, every cell (the tap cell's nwell reaches 0.19 µm past its sides) |
| implants | full width; logic cells and fills: nsdm below, psdm above y = 1.55 µm; the tap cell keeps the logic cells' implant in a 0.38 µm band at each row edge (nsdm at VGND, psdm at VPWR) and between the bands psdm (over its p tap) below, nsdm (over its n tap) above y = 2.40 µm, so every row cell meets a row edge with the same implant |
| pins | li1 covering at least two crossings of the routing tracks (x = 0.23 + 0.46 k, y = 0.20 + 0.40 j), no in-cell met1 over those crossings; a LEF signal pin is its label rectangle alone, every other shape (the rest of the pin's net included) its own OBS rectangle (Magic's `lef write -pinonly`: the router drops its mcon only on the pin's crossings; with the whole net as the pin it once dropped one on the net's li1 0.06 µm from the cell's own mcon, mcon.2 in the routed block); a power pin is its met1 rail and what lies outside the cell, the li1 rail inside the cell OBS |
| poly contacts | horizontal pads, 0.33 × 0.27 µm of poly around one licon; neighbouring pads at any track; a pad (the poly covering its licon's whole width, contiguous with it) is at most 0.27 µm tall: a same-net poly wire on the next track would be bridged to it, and the router then bars that pad place for that net and routes the net again |
| tap spacing | every diffusion point within 15 µm of a tap (kit rule LU.2/LU.3): taps at most 30 µm apart |

## Placer and router (the specification, section 5)

- Placement: stage 4 gives each row's least-break Euler trails; the placer tries up to 6 trail
  sets a row (a fixed-seed draw of device orders, kept only at the least break count), each also
  mirrored end to end, and a few shifts of the p row against the n row; narrowest first, then
  by estimated wire length; at most 16 placements at the least width, then the same 16 one site
  wider. The first that routes is kept. A contact between devices of unequal widths steps the
  diffusion (the wide gate two columns from it, poly.7 and poly.4 kept); a step is not a break.
- Routing: a graph over the cell's grid (columns 0.23 µm apart, the 10 tracks inside the row)
  on li1, met1 and poly, with mcon vias, poly contact pads (0.33 × 0.27 µm), contact stubs and
  gate risers. Every vertex carries the kit-rule shapes it would draw; two vertices conflict
  when those shapes would break a spacing rule on different nets, and a vertex is barred where
  it would break one against the placement's fixed shapes or the cell's side (half the rule).
  Nets are routed as trees (Dijkstra from the tree to the next terminal); a port also reaches a
  pin (li1 over two routing-track crossings, met1 kept off both). Negotiated congestion
  (PathFinder): nets that share conflicting vertices are routed again with a growing present
  cost and a history cost, at most 40 rounds. A round without congestion is also measured for
  pads taller than 0.27 µm; the net of such a pad has that pad place barred and is routed again
  within the same 40 rounds. All bounds are counts; orders and ties are fixed.
- The drawn cell is checked again by the same rules (`zucas/synth/geometry.py`, with KLayout's
  region checks for merged shapes) before it is written; Magic `drc(full)` and the kit's deck
  sign it off. No solver is taken from PyPI.

## Gates (`make test`)

`make test` runs the test files as five pytest processes side by side (groups `TEST_G1` to
`TEST_G5` of the Makefile; `tests/test_makefile.py` checks that each file is in exactly one) and
prints each group's output. Each gate fails `make test` on a miss; each has must-fail cases beside it (damaged copies in
temp dirs, from patches in `tests/cases/` whose first lines say they are deliberate test bugs).

| gate | test file |
|---|---|
| every cell rebuilt from source equals `library/mag` byte for byte; the Magic views are complete | `tests/test_rebuild.py`, `tests/test_views.py` |
| Magic `drc(full)` and the kit's KLayout deck (every rule group on): each row cell (logic cells and fills) between `tap_1` cells in 3 mirrored rows, and every ordered pair of row cells abutted (each unmirrored and mirrored), flattened | `tests/test_drc.py` |
| row boundaries (`python -m zucas.signoff.row_boundaries`): every ordered pair of row cells (logic, tap and fill cells of `zucas/cells.py`) across a VPWR and a VGND row edge, the upper row flipped, each cell between two `tap_1`, the upper cell's left or right edge on the lower cell's left or right edge (corner to corner included), the upper cell as drawn and mirrored in X (1296 cases at nine cells); all blocks of one row edge in one flattened layout, 15.18 µm and 4 rows apart, Magic `drc(full)` and the kit's KLayout deck, every error mapped back to its block (an error in no block, an unreadable report, a missing cell or tool fails); must-fail: the tap as it was before issue 13 (psdm.2 where two taps meet at a corner across VGND), one met2 fault that only one case of all fails (and its control exactly at m2.2), missing, garbled and empty inputs, tools that do not run | `tests/test_row_boundaries.py` |
| netgen LVS against `cells/<cell>.spice`, plus the port order of the two `.subckt` lines | `tests/test_lvs.py` |
| the extracted netlist (R and C) against the Verilog model at tt and ss, every vector; `tap_1` by a DC test of tap \| inv_1 \| tap; the fills by their stated test (no device, ports as the registry, VPWR current 0 within 1 nA at tt and ss; must-fail: a device added, a port missing or swapped, ±1.02 nA) | `tests/test_function.py`, `tests/test_tap_dc.py`, `tests/test_fill.py` |
| DCVS ratio check at ss (−40 °C and 100 °C, 1.60 V, 3.2 ns slews), with no load and with 0.05 pF on both outputs, over a walk that takes every single-pair flip from every complementary vector once, each step read 10 ns after the start of its input ramp: the margin, to 0.01 (each case's confirmed in a deck of its own), the least over the loads and temperatures, at least 1.5; every case's figure equal to the committed `docs/ratio_margin.txt` (a missing, garbled or differing report fails); each figure within 0.03 of a bench of the test's own (own deck, walk and reading); each case alone the lowest, and alone the highest, on made-up verdicts; loads just past the least margin fail in the least case, at it pass; the 90 % / 10 % levels just past each side; a hang guard hit, a missing netlist, a garbled deck and a missing measurement fail | `tests/test_ratio.py` |
| committed LEF equals the regenerated one | `tests/test_lef.py` |
| every LEF pin shape lies on its own net's shapes of its layer in the layout (net named by Magic's extraction, shapes joined by KLayout's netlist extraction from the GDS) and touches no other net's | `tests/test_pin_geometry.py` |
| the template practice of the specification, section 3.3, on every committed `.mag` of `zucas/cells.py` (taps and fills too), read as text (`make practice`): at least 2 licons on every diffusion node (counted as Magic's cifoutput cuts each contact area, `squares-grid 0 170 170`; the count equals the licons in Magic's GDS of every cell), every poly pad at most 0.27 µm tall (the poly covering its licon's whole width), every li1 pin over at least 2 routing-track crossings (an mcon square on the label and its li1), every coordinate on the 0.005 µm grid (unit from `magscale`); must-fail, each on a copy: one licon removed from a two-licon contact, a pad 0.275 µm tall, a pin over one crossing, one coordinate half a grid step off (a `magscale 1 4` copy), a 0.505 µm merged contact area (one licon); passing at the limit: a 0.27 µm pad, the `magscale 1 4` copy on the grid, a 0.51 µm area; unreadable input could not run; the synthesiser without its tall-pad repair (a patch on a copy) writes a `dcvs_xor2_1` the gate fails | `tests/test_template_practice.py` |
| the synthesiser's input checks (the specification, section 5): each bad netlist refused with one line naming the problem, the file and the device or net, nothing written | `tests/test_synth_contract.py` |
| at each of the three corners: committed Liberty within 1 % (or 0.5 ps) of a regeneration (the one `make lib` kept in the same CI run from the same sources, else one made by the test), one arc per cell re-simulated by an independent bench (the slower of the edge from the DC point and after the opposite edge) within 5 % or 2 ps, one corner alone just past either limit fails while the other two pass; where `dcvs_maj3_1`'s histories differ by more than 2 % at ss the table within 1 % of the slower (the faster in its place fails); every entry the worst history on made-up unequal histories in both orders; a kept regeneration not read from another run or other sources; sessions merged only whole; a deck that never ends (patch `deck_never_ends.patch` on a copy) stopped by its hang guard and failed; at ss every output's max_capacitance at least 0.05 pF; every entry type against an independent bench (tt); Verilog delays from the tt Liberty | `tests/test_liberty.py`, `tests/test_liberty_independent.py`, `tests/test_verilog.py` |
| the sizing: W_T and its terms, the inverter's crossing re-simulated by an independent bench at W_N and a few grid steps either side; the DCVS search's choice equals the committed widths | `tests/test_sizing_inverter.py`, `tests/test_sizing_dcvs.py` |
| what the DCVS tables assume about the two outputs' loads (figures printed, Liberty header) | `tests/test_unequal_load.py` |
| no cell equals a `sky130_fd_sc_hd` cell (XOR of diff, poly, li1, met1) | `tests/test_kit_xor.py` |
| the routed block `zucas_block` (the block of section 8: the 4-bit ripple-carry adder, the mux stage and the and-or stage; every built row cell): the generated netlist against the function on every vector, by the netlist's own evaluation and by Icarus Verilog on the generated Verilog and the cells' models (all 2048 vectors; a wrong connection in a copy fails); taps placed by `tapcell` reach every cell point within 15 µm and stand inside rows (one site past the reach fails; fillers do not count); OpenSTA under the SDC of the specification, section 8.1, one run per corner (tt with the nom RC rules, ss with max, ff with min): setup and hold judged at every corner, max transition, fanout and capacitance at every corner; a violated setup at ss is a figure not yet met (printed; it must be on `UNMET.md` with the measured slack, or the test fails); planted on one corner's Liberty alone, just past and just inside each limit (each limit at each corner, setup at ss, hold at ff); DRC and LVS of the merged GDS; after routing, a carry cell's A and A_N, a cell's X and X_N, and a mux cell's S and S_N exchanged in a copy of the powered Verilog fail LVS | `tests/test_block.py`, `tests/test_sdc.py` |
| the block works after extraction: ngspice at tt and ss on the merged GDS's Magic extraction (R and C), 27 fixed vectors (24 different; the longest carry chain both ways, the carry chain into z through y[3] and through cout, both values of sel and en among them) against the Verilog model (Icarus Verilog on the generated netlist and `library/verilog`), each output within 10 % of VPWR of its rail and settled 4.0 ns after each input change (the 5.0 ns period less the 0.5 ns input and output delays); any functional failure fails at both corners, a timing miss fails at tt and at ss is a figure not yet met (printed; on `UNMET.md`); the same A/A_N exchange, and a mux cell's S/S_N exchange, made before placement fail it. A corner's vectors are shared out over sessions of that corner, five at most a session, each share starting from the DC point of the vector before it (so every vector is entered by the same change as in one run; the shared plan is checked against the one-session plan, and merged shares against one session's judgement); the time steps (1 ns function, 0.0125 ns timing) come from `docs/extsim_accuracy.txt` (a study made on issue 12's adder `zucas_adder4`, before the mux and and-or stages; not repeated on `zucas_block`); a deck that never ends (`endless_deck.patch` on a copy) is stopped by its guard and fails | `tests/test_block_extsim.py` |
| planted bugs (patches on a copy), on every DCVS cell: a tree's A and A_N gates (A1 and A1_N on `dcvs_mux2_1` and `dcvs_ao21_1`) exchanged fails the function gate (tt and ss) and LVS; loads upsized just past the recorded ratio margin (`docs/ratio_margin.txt`, the least case) fail the ratio check. A dropped fold contact fails LVS (on the fold test case and on `dcvs_and2_1`) | `tests/test_synth_patches.py`, `tests/test_ratio.py` |
| two input pins swapped in a copy of the layout (label texts exchanged, port order kept): `dcvs_ao21_1`'s A1 and B1 (section 9.5), `dcvs_mux2_1`'s A0 and A1 (section 10.8): netgen LVS and the function gate (tt and ss) fail each; the pin-geometry gate passes them (every label still on its own net's li1), so it is not one of the gates that catch it | `tests/test_pin_swaps.py` |
| the trees' device counts stated in `cells/dcvs_xor2_1.spice`, `cells/dcvs_maj3_1.spice` and the planned `dcvs_mux2_1`, `dcvs_ao21_1` and `dcvs_xor3_1` (apart, as written, after the merge stage) against the netlists; each count off by one fails | `tests/test_cell_netlists.py` |
| Euler acceptance on 20 tree netlists | `tests/test_euler_acceptance.py` |
| the synthesiser's reach: the DCVS trees of `tests/cases/synth/` (written by its `make_cases.py`; headers checked at switch level) synthesised by `python3 -m zucas.synth` and signed off by `zucas/synth/acceptance.py` (Magic views; Magic `drc(full)` and the KLayout deck between taps and abutted to itself; netgen LVS against the merged netlist; the merged netlist against the input at switch level; ngspice with parasitics at tt and ss); at least 18 must sign off, misses printed; must-fail: swapped gate labels, nwell pulled in at the left edge, no `.mag`, A/A_N exchanged in the reference, a crashing step | `tests/test_synth_acceptance.py` |
| two extractions of one layout give byte-identical netlists (parasitic R and C in a canonical order, `canonical_pex`), so two runs of `make library` give identical files; CI runs `make library` and fails if a committed view changes | `tests/test_views.py`, `.ci/run` |
| synthesiser stages: rules of the drawn cell, pads, pins over two crossings, two licons on every diffusion contact (a placement with one is refused), stepped diffusion, narrowest placement first, determinism | `tests/test_synth_stages.py` |
| the rule values the template uses against the kit's deck and Magic's tech file | `tests/test_tech.py` |
| `.ci/run`'s checks (stub tools, a stub `apt-get`) | `tests/test_ci.py` |
| the Makefile: `make help` lists every target; `views` after `mag` and `verilog` after `lib` under `make -j` | `tests/test_makefile.py` |
| the kit comparison's figures: ours against the committed Liberty, the kit cells' against the characterisation bench on the same extracted netlists | `tests/test_compare.py` |

Other targets (`make help` lists them all): `make views` (GDS, LVS and parasitic netlists, LEF
into `build/`), `make lvs`, `make practice` (the template practice gate), `make pins` (the LEF pin geometry gate), `make bench` (synthesis
time, peak memory, breaks, width and sign-off of every library cell and test tree, into
`build/reports/synth_bench.txt`), `make ratio` (below), `make block` (the routed block into
`build/block/`; `summary.txt` lists each step, `extsim/report.txt` every vector and output),
`make sizing` (below), `make compare` (below).

## Characterisation (the specification, section 7; `make lib`, `make bench-char`, `make char-accuracy`)

- Sessions (`zucas/char/sessions.py`): a session holds one cell at one corner and one of its
  events (an input pair toggled under one set of held inputs; `zucas/char/bench.py`, `events`);
  the cell's first session also takes its leakage operating points, and a cell without inputs
  has one session of operating points. The sessions of all three corners share one pool of
  `JOBS` worker processes (`make lib JOBS=n`; default: the machine's cores, `nproc`), one
  ngspice thread each, the largest first by a count of work (transients times the netlist's
  element lines). No session mixes corners; the results of a cell's sessions are merged
  (`bench.merge`: every event once, the leakage once) before the Liberty is written.
- Each grid point runs two transients (the two histories above), each of two edges:
  36 points x 2 a session.
- Transient settings (`bench.TRANSIENT`): chosen by the accuracy study `make char-accuracy`
  (`zucas/char/accuracy.py`; the committed report `docs/char_accuracy.txt` names its command,
  commit and figures): the first event of every logic cell at the three corners, both
  histories, six grid points, against a reference with a ten times finer largest step and a
  ten times tighter RELTOL (itself checked against a tighter one on `dcvs_maj3_1` at tt).
- `make bench-char` runs the whole library's three corners into `build/char-bench/` and writes
  `build/reports/char_bench.txt`: per session its cell, corner, transients, operating points and
  wall time; the totals per corner; a projection, from the counts, for the thirteen cells of
  the specification, section 6 (the planned cells' sessions at a built reference cell's measured
  seconds per transient, scaled by an assumed device count); its last line reads
  `library: N cells, three corners, T s wall on C cores`. `make lib` writes the same report of
  its own run. `docs/char_bench.txt` is the report of `make library` in `.ci/run` on a clean
  clone of 49c6e89 on an otherwise idle 8-core machine: 48 sessions, 2808 transients, 217 s
  wall on 8 cores (the longest session, a `dcvs_maj3_1` event at ff, 69 s); its projection for
  the thirteen cells, a crude estimate from the counts, is 774 s wall on 8 cores. On the same
  machine and the same extracted netlists, the earlier characterisation (e631cf3's `make lib`
  recipe: one session per cell and corner, one history, 2000 steps a window, the three corners
  side by side with two workers each) took 298 s wall, its `dcvs_maj3_1` sessions 277-299 s.
- `make lib` keeps a copy of what it wrote in `build/char/regen/` with a stamp: a digest of
  every input (each cell's extracted netlist and layout, and the characterisation code) and
  `$ZUCAS_RUN_ID`, which `.ci/run` sets once a run. `tests/test_liberty.py` compares the
  committed files with that copy when the stamp holds this run's id and the digest of the
  sources as they are now, and characterises again itself otherwise (run alone, or after a
  source changed).
- Hang guards (`zucas/guard.py`): no wall-clock limit decides a healthy run. A run's only limit
  is a guard set from its count of work: 8 x (start-up + count x one unit), with the start-up
  and the unit idle-machine upper bounds measured and stated where each guard is defined (a
  characterisation session: 10 s + 2 s a transient). A run that hits its guard is killed with
  every process it started and its check fails with "could not run", naming the guard.

## Sizing (the specification, section 4; `make sizing`)

`make sizing` runs both steps (not part of `make test`, whose gates check the committed widths;
the three DCVS searches alone took 997, 1892 and 3080 s at 14df269, below) and writes
`build/reports/sizing_inverter.txt` (+ `.png`) and `build/reports/sizing_dcvs.txt` (+ `.json`);
`docs/sizing_inverter.txt` and `docs/sizing_dcvs.txt` are the committed copies, each naming the
command and commit.

- Inverter (4.1, `zucas/sizing/inverter.py`): W_T from the thesis's equation (4) with the
  project's rule values, W_T = H − 2(PP/2 + HG + PD) − PH = 4.8 − 2(0.105 + 0.13 + 0.185) − 0.27
  = 3.69 µm (PP poly.2, HG poly.8, PD licon.9 − licon.8, PH licon.1 + 2 licon.8). W_N swept
  on the 0.005 µm grid with W_P = W_T − W_N on the thesis's FO4 bench (schematic level), one
  ngspice session per corner (tt, ss, ff, sf, fs); t_r and t_f averaged over the corners; the
  crossing at 20-80 % (the library's slew thresholds) and at 10-90 % is reported beside the
  thesis's 0.88/2.81 µm. `inv_1` is drawn one grid step from the 20-80 % crossing (UNMET.md).
- DCVS cells (4.2, `zucas/sizing/dcvs.py`): the least worst-case tt delay of X and X_N at
  (0.1 ns, 0.05 pF), over a grid of tree widths (each tree's nfets at one width, one or two
  fingers; a device on both trees at the larger) and load widths, every point synthesised,
  extracted and simulated; subject to the latch still flipping at ss with the loads drawn 1.5
  times as wide (the ratio check below, in each of its four cases; the searches ran before the
check confirmed each margin in a deck of its own, so the margins in the table are the search's:
`dcvs_mux2_1`'s 2.50x is 2.49x in docs/ratio_margin.txt, the others the same) and to every output's ss
  max_capacitance being at least 0.055 pF (the 0.05 pF output load of section 8.1 and 10 %
  for the wire to the block's pin: at 0.05 pF alone a `dcvs_maj3_1` at 0.0507 pF failed the
  routed adder's limit at ss by 1.1 fF of wire). Only if none of the points checked meets both
  does a second stage add three-finger trees (a drive-1 cell takes the fewest fingers that meet
  the limits). The three searches in docs/sizing_dcvs.txt were re-run for issue 12 at commit
  14df269 (each part names its command): the present ratio check (its four cases, 10 ns for a
  flip), the 0.055 pF limit, and the characterisation's present settings (1250 steps a window,
  every edge the worst of its two histories). Each chose the same widths as the earlier searches
  (0.05 pF limit; ratio check at 0.05 pF only, each step read 59 ns after its ramp started;
  2000 steps and one history). Search times: `dcvs_and2_1` 997 s and `dcvs_xor2_1` 1892 s
  (2 jobs each), `dcvs_maj3_1` 3080 s (6 jobs), side by side on 8 cores. The margins below are
  also in `docs/ratio_margin.txt` (`make ratio`: the least over the loads and temperatures):

  | cell | tree X_N | tree X | loads | worst tt delay | ss max_capacitance X / X_N | margin | sites |
  |---|---|---|---|---|---|---|---|
  | `dcvs_and2_1` | 1.85 µm | 1.6 µm | 1.36 µm | 0.633 ns | 0.148 / 0.081 pF | 2.79x | 11 |
  | `dcvs_xor2_1` | 1.85 µm | 1.85 µm | 1.24 µm | 0.735 ns | 0.093 / 0.092 pF | 2.96x | 14 |
  | `dcvs_maj3_1` | 2.775 µm | 2.775 µm | 1.12 µm | 0.894 ns | 0.061 / 0.059 pF | 2.91x | 26 |
  | `dcvs_mux2_1` | 1.85 µm | 1.85 µm | 1.36 µm | 0.736 ns | 0.060 / 0.069 pF | 2.50x | 14 |
  | `dcvs_ao21_1` | 1.85 µm | 1.85 µm | 1.48 µm | 0.690 ns | 0.064 / 0.075 pF | 2.39x | 14 |
  | `dcvs_xor3_1` (planned) | 1.85 µm | 1.85 µm | 0.88 µm | 1.164 ns | 0.066 / 0.068 pF | 2.58x | 22 |

  `dcvs_mux2_1` and `dcvs_ao21_1` were sized from their source netlists before they were
  built (`python -m zucas.sizing.dcvs ... dcvs_mux2_1`, at 908544b), and the planned
  `dcvs_xor3_1` (zucas/cells.py `PLANNED`: in no view, gate or block yet) at d9a1a77; each part
  of docs/sizing_dcvs.txt names its command and commit. `dcvs_xor3_1`'s margin is the search's
  own measurement of its choice (`zucas.char.ratio.margin`, the same four cases), not yet in
  docs/ratio_margin.txt. `dcvs_mux2_1`'s next point (loads 1.48 um, 0.730 ns) missed the
  max_capacitance limit at X (0.0525 pF); `dcvs_ao21_1`'s loads are the widest that route with
  its trees.

  No two-finger point of `dcvs_maj3_1` met the ss max_capacitance limit among the 40 checked:
  its three-high tree paths (C, h, B, A) are weak against the load, and wider loads take it
  lower. Its second stage (three-finger trees) gave the choice.

## Ratio margin (the specification, section 4.2; `make ratio`)

`make ratio` (`zucas/char/ratio.py`) writes `build/reports/ratio_margin.txt`;
`docs/ratio_margin.txt` is the committed copy and names its command and commit. Each DCVS
cell's extracted netlist (R and C) runs at ss, VPWR 1.60 V, through a walk that takes every
single-pair flip from every complementary vector once, the inputs ramping with 3.2 ns 20-80 %
slews (5.33 ns end to end), each vector held 20 ns, in four cases: no load and 0.05 pF on both
outputs, each at −40 °C and 100 °C. A step flips when, 10 ns after the start of its input
ramp, X and X_N are at the cell's function (at or above 90 % of VPWR for a 1, at or below 10 %
for a 0). 10 ns is the ramp and then less than one period of the block's 5.0 ns clock
(section 8): a later flip is of no use to the block. The time matters: near its margin the
latch creeps over slowly, so a longer time gives a larger figure. The margin of a case is the
largest factor on both loads' widths, to 0.01, with every step flipping in time; the cell's
margin is the least of its four cases, and must be at least 1.5 (`tests/test_ratio.py`
recomputes every case and compares it with the committed report).

A pass of the search runs its factors' copies of the cell in one deck, where they share
ngspice's time steps; near the margin the latch creeps over slowly, and a copy's verdict can
depend on its deck-mates (`dcvs_mux2_1` at 0.05 pF and 100 C flipped at 2.50 among its pass's
factors and failed in a deck of its own). Each case's margin is therefore confirmed in a deck
of its own and lowered by 0.01 until it flips there (the report lists those runs).

Margins (`docs/ratio_margin.txt`, made at commit 6812a29 by `make ratio`: 101 ngspice
sessions, 1125 s of ngspice CPU time):

| cell | none, −40 °C | none, 100 °C | 0.05 pF, −40 °C | 0.05 pF, 100 °C | margin (least) |
|---|---|---|---|---|---|
| `dcvs_and2_1` | 2.79x | 3.25x | 3.37x | 2.79x | 2.79x (none at −40 °C, and 0.05 pF at 100 °C) |
| `dcvs_xor2_1` | 3.32x | 3.34x | 3.67x | 2.96x | 2.96x (0.05 pF at 100 °C) |
| `dcvs_maj3_1` | 2.94x | 3.31x | 3.46x | 2.91x | 2.91x (0.05 pF at 100 °C) |
| `dcvs_mux2_1` | 2.52x | 2.83x | 2.98x | 2.49x | 2.49x (0.05 pF at 100 °C; 2.50 flipped in the pass's deck, not alone) |
| `dcvs_ao21_1` | 2.46x | 2.71x | 2.94x | 2.39x | 2.39x (0.05 pF at 100 °C) |

The earlier check (0.05 pF only, read 59 ns into each step) gave 3.77x, 4.12x and 3.90x (the
earlier searches' reports, docs/sizing_dcvs.txt before commit 14df269's re-run).

## Kit comparison (the specification, section 9.3; `make compare`)

`make compare` writes `docs/kit_comparison.md`: each cell against its nearest `sky130_fd_sc_hd`
cell (a DCVS cell also against that cell driving a kit `inv_1`), both extracted from GDS with
the parasitic commands of `scripts/magic/views.tcl` and simulated on one ngspice bench
(`zucas/compare`) at tt_025C_1v80, every arc under every set of held inputs that sensitises it
(an XOR's and a mux's select arcs in both senses). It also builds `zucas_block` and the same
function of `sky130_fd_sc_hd` cells, `kit_block` (xor2_1, maj3_1, and2_1, mux2_1, a21o_1;
`zucas/compare/block.py`, `kitblock.py`) through the block flow's own modules, with the same SDC,
RC rule pairs and floorplan rule, and reports core area, worst setup at ss and tt, worst hold at
ff, total power at tt (`set_power_activity -input -activity 0.1 -duty 0.5` on both), and whether
each meets the 5.0 ns period at ss. The kit block has no inverters: its cells are single-rail,
nothing reads a complement, and each kit cell drives its port through its own output stage (ours
has an `inv_1` on every port). Reported, not gated; the file names its commit and command.

## The block (the specification, section 8; `make block`)

`zucas_block` (`zucas/block/netlist.py`): the block of the specification, section 8, of every
built row cell. Its function, stated in the generated Verilog's header and checked on all 2048
input vectors: `{cout, s} = a + b + cin`, `y[i] = sel ? s[i] : a[i]`, `z = (y[3] & cout) | en`,
and a further port `p`, the adder's group propagate `p = &(a ^ b)` (it makes the block use
`dcvs_and2_1`). Eleven `inv_1` make the complements of the single-rail inputs `a[3:0]`,
`b[3:0]`, `cin`, `sel`, `en`; per bit, one `dcvs_xor2_1` gives p = a ^ b, a second the sum
s = p ^ c, and a `dcvs_maj3_1` the carry (the late carry enters the input nearest the outputs
in each tree: B of the xor2, C of the maj3); four `dcvs_mux2_1` give y (A0 = a[i], A1 = s[i],
S = sel); one `dcvs_ao21_1` gives z (A1 = y[3], the later of its two inputs, on the device
nearest the output; A2 = cout; B1 = en); three `dcvs_and2_1` give `p`. Every output port is
driven by an `inv_1` from the complement output of its cell, so that no DCVS output carries the
0.05 pF port load: with the ports on the DCVS outputs the tt setup slack was -0.58 ns (b[0] -> z
through three port-loaded DCVS outputs), with the drivers +1.07 ns. Section 8's `buf_2` and
`inv_4` take their place once built (UNMET.md). The complements nothing reads are left open.
The flow places taps with `tapcell` at the template's spacing (end caps and taps inside the rows) and
fills the gaps with `fill_1` and `fill_2`. `tapcell` puts an extra tap in the first and last rows one site from the next row's tap; every row cell, the tap included, meets a row edge with the same implant, so taps may meet at a corner across a row edge (the row-boundary gate, `tests/test_row_boundaries.py`, checks every such meeting).
