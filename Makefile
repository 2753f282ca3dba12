# Zucas: `make library` builds every view of every built cell from source;
# `make test` runs every test and sign-off gate. Both set up what they need.
# `make help` lists the targets.
SHELL := /bin/bash
PY_SYS ?= python3
VENV   := build/venv
PY     := $(VENV)/bin/python
CELLS  := $(shell $(PY_SYS) -c "from zucas.cells import CELLS; print(' '.join(c.short for c in CELLS))")
DCVS_CELLS := $(shell $(PY_SYS) -c "from zucas.cells import CELLS; print(' '.join(c.short for c in CELLS if c.pairs))")
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
export PYTHONPATH := $(CURDIR)

# Order under `make -j`: `views` reads library/mag and `verilog` reads the tt Liberty. When the
# target that writes those is named in the same run (`make library`, `make mag views`, ...),
# they wait for it (order-only). Alone, `make views` (and `make test`) reads the committed mag.
MAG_FIRST := $(if $(filter mag library,$(MAKECMDGOALS)),mag)
LIB_FIRST := $(if $(filter lib library,$(MAKECMDGOALS)),lib)

.PHONY: help setup library mag views lef cdl lib verilog lvs practice pins ratio sizing compare bench \
        bench-char char-accuracy test block clean

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z-]+):.*## (.*)/\1\t\2/' | awk -F'\t' '{printf "  make %-14s %s\n", $$1, $$2}'

setup: $(VENV)/.ok ## the virtual environment build/venv with requirements.txt
$(VENV)/.ok: requirements.txt
	$(PY_SYS) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

mag: setup ## 1. synthesiser: cells/<cell>.spice -> library/mag/zucas12t__<cell>.mag
	$(PY) -m zucas.synth.build --out library/mag $(CELLS)

views: setup | $(MAG_FIRST) ## 2. Magic: GDS, LVS and parasitic netlists, LEF of each cell -> build/
	$(PY) -m zucas.signoff.views --mag library/mag --out build $(CELLS)

lef: views ## 3. released LEF (one per cell, plus the SITE) -> library/lef
	$(PY) -m zucas.signoff.lef --from build/lef --out library/lef

cdl: setup ## 3. CDL of every cell -> library/cdl
	$(PY) -m zucas.signoff.cdl --out library/cdl/zucas12t.cdl

# Every corner's sessions (a share of one cell's events each, zucas.char.sessions) in one pool
# of JOBS worker processes, one ngspice thread each. The regeneration is also kept in
# build/char/regen with a stamp of its sources and $$ZUCAS_RUN_ID (tests of the same run read
# it); the session table goes to build/reports/char_bench.txt.
JOBS ?= $(shell nproc)
lib: views ## 4. Liberty at tt, ss and ff from ngspice on the extracted netlists -> library/lib
	mkdir -p build/char
	$(PY) -m zucas.char.liberty --pex build/pex --out library/lib --jobs $(JOBS) \
	  --work build/char/run --record build/char/regen --report build/reports/char_bench.txt

bench-char: views ## characterisation benchmark (the three corners, every cell) -> build/reports/char_bench.txt
	$(PY) -m zucas.char.liberty --pex build/pex --out build/char-bench/lib --jobs $(JOBS) \
	  --work build/char-bench/run --report build/reports/char_bench.txt

char-accuracy: views ## accuracy study of the transient settings -> build/reports/char_accuracy.txt
	$(PY) -m zucas.char.accuracy --pex build/pex --work build/char-accuracy --jobs $(JOBS) \
	  --report build/reports/char_accuracy.txt

verilog: setup | $(LIB_FIRST) ## 5. Verilog with specify delays from the tt Liberty -> library/verilog
	$(PY) -m zucas.char.verilog --lib library/lib/zucas12t__tt_025C_1v80.lib --out library/verilog/zucas12t.v

library: mag views lef cdl lib verilog ## build every view of every cell (the main job)

lvs: views ## LVS of every cell (netgen with the kit's setup, plus the port-order check)
	$(PY) -m zucas.signoff.lvs --layout build/lvs --schematic cells --work build/signoff-lvs $(CELLS)

practice: setup ## template practice of section 3.3 on every committed .mag (licons, pads, pins, grid)
	$(PY) -m zucas.signoff.template_practice --mag library/mag

pins: views ## every LEF pin shape on its own net's layout shapes, touching no other net's
	$(PY) -m zucas.signoff.pin_geometry --mag library/mag --gds build/gds --lef build/lef $(CELLS)

ratio: views ## ratio margin of every DCVS cell at ss, least over its loads and temperatures -> build/reports/ratio_margin.txt
	$(PY) -m zucas.char.ratio --pex build/pex --report build/reports/ratio_margin.txt $(DCVS_CELLS)

# The sizing of the specification, section 4 (minutes; not part of `make test`, whose gates
# check the committed widths): the inverter sweep over five corners and the DCVS load and
# tree search -> build/reports/sizing_*.txt (+ PNG, JSON)
sizing: setup ## sizing of section 4: inverter sweep and DCVS search -> build/reports/sizing_*
	$(PY) -m zucas.sizing.inverter --report build/reports/sizing_inverter.txt \
	  --plot build/reports/sizing_inverter.png --work build/sizing/inverter
	$(PY) -m zucas.sizing.dcvs --report build/reports/sizing_dcvs.txt --work build/sizing/dcvs $(DCVS_CELLS)

compare: views ## kit comparison (section 9.3, reported, not gated) -> docs/kit_comparison.md
	$(PY) -m zucas.compare --out docs/kit_comparison.md --work build/compare

bench: setup ## synthesiser benchmark and acceptance -> build/reports/synth_bench.txt
	$(PY) -m zucas.synth.bench --report build/reports/synth_bench.txt --run build/synth-bench

block: views ## the routed block (adder): OpenROAD, OpenSTA at three corners, taps, DRC, LVS, extracted simulation at tt and ss -> build/block
	$(PY) -m zucas.block.flow --out build/block

# The tests run as five pytest processes side by side (each file in exactly one; the last group
# takes every file the others do not name); any failing group fails `make test`.
TEST_G1 := tests/test_liberty.py tests/test_liberty_independent.py tests/test_unequal_load.py \
           tests/test_verilog.py tests/test_tap_dc.py tests/test_fill.py
TEST_G2 := tests/test_block.py tests/test_block_extsim.py tests/test_compare.py \
           tests/test_compare_block.py
TEST_G3 := tests/test_synth_acceptance.py tests/test_synth_patches.py tests/test_rebuild.py \
           tests/test_synth_stages.py tests/test_euler_acceptance.py
TEST_G4 := tests/test_ratio.py tests/test_function.py
TEST_G5 := $(filter-out $(TEST_G1) $(TEST_G2) $(TEST_G3) $(TEST_G4),$(sort $(wildcard tests/test_*.py)))

test: setup views ## every test and sign-off gate
	mkdir -p build/test; rm -f build/test/group-*.seconds; pids=""; k=0; \
	for g in "$(TEST_G1)" "$(TEST_G2)" "$(TEST_G3)" "$(TEST_G4)" "$(TEST_G5)"; do k=$$((k + 1)); \
	  ( t0=$$(date +%s); $(PY) -m pytest -q -p no:cacheprovider --durations=10 $$g > build/test/group-$$k.txt 2>&1; \
	    r=$$?; echo $$(( $$(date +%s) - t0 )) > build/test/group-$$k.seconds; exit $$r ) & \
	  pids="$$pids $$!"; \
	done; rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for k in 1 2 3 4 5; do echo "==== pytest group $$k ($$(cat build/test/group-$$k.seconds) s)"; \
	  cat build/test/group-$$k.txt; done; exit $$rc

clean: ## remove build/
	rm -rf build
