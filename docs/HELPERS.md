# Working rules for everyone who works in this repository (read before starting)

Repository: this one (git, branch main); paths below are from its root. Spec:
`../shared/spec/specification.md` (cite it as "the specification, section N"). Tool notes:
`../shared/notes/toolchain.md` (read it: Magic needs
`drc catchup`, the KLayout deck checks nothing unless its rule groups are on, netgen exits 0 on a
mismatch and ignores port order). The issue being built is named in each task (run `issues show N`).

Registry rules:
1. Ask a registry only for packages that the project imports, never for another project's source or test data.
2. What was refused is not asked for again by another name, route or site.

Other rules:
- Do not run `git commit`, `git add`, `git stash`, `git checkout`, or `git reset`; the lead commits. Only edit the files
  your task owns; if you must change a shared file (Makefile, zucas/tech.py, zucas/cells.py,
  README.md, UNMET.md, .ci/run), say exactly what change you need in your final report instead.
- Run folders: use only your own folder under build/ (named in your task) and temp dirs. One thread per
  ngspice run (`set num_threads=1` in a .spiceinit beside each deck). Use at most 2 cores at a time.
- Python 3.11 (`python3`), stdlib + numpy + networkx + pytest; pytest is in build/venv once
  `make setup` has run (`build/venv/bin/python -m pytest`). KLayout Python: `$PYTHON_EXE` or
  `klayout -b -r script.py`. Reach the kit through $PDK_ROOT (zucas/kit.py), never a literal path. sky130A only;
  a test of a wrong kit name uses the made-up name `nokit`.
- Models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` (sections tt ss ff sf fs).
- A check that can't run fails: a missing tool/file/report section, an unparsed line, a crash or a
  time-out is never a pass, a zero or a skip. Every gate gets a test that removes or garbles its input
  and must fail, and a case just past its limit on each side that must fail.
- A bug planted to test a check is a patch that the test applies to a COPY (in a temp dir); never a
  switch or flag in the product. Each patch's first lines say it is a deliberate test bug.
- Never loosen a check to pass; every DRC rule stays on. Never copy or rename a kit cell.
- Test inputs the project writes itself go in tests/cases/; files taken from elsewhere in tests/fixtures/.
- Words: comments short and true; a word that claims a full check or review stands only where that
  was done in full. Say what was run, not who ran it. Don't commit GDS, extraction output, waveforms,
  routed results, logs.
- Limits by count, not seconds, where possible; fixed seeds.
- Cells: zucas/cells.py is the registry (names zucas12t__<short>, port order = cells/<short>.spice
  .subckt line). Template numbers: zucas/tech.py (one place for technology data; add there via the lead).
