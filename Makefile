# Zucas: `make library` builds every view of every built cell from source;
# `make test` runs every test and sign-off gate. Both set up what they need.
SHELL := /bin/bash
PY_SYS ?= python3
VENV   := build/venv
PY     := $(VENV)/bin/python
CELLS  := $(shell $(PY_SYS) -c "from zucas.cells import CELLS; print(' '.join(c.short for c in CELLS))")
DCVS_CELLS := $(shell $(PY_SYS) -c "from zucas.cells import CELLS; print(' '.join(c.short for c in CELLS if c.pairs))")
export PYTHONPATH := $(CURDIR)

.PHONY: setup library mag views lef cdl lib verilog lvs pins ratio bench test block clean

setup: $(VENV)/.ok
$(VENV)/.ok: requirements.txt
	$(PY_SYS) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

# 1. layout: synthesiser, cells/<cell>.spice -> library/mag/zucas12t__<cell>.mag
mag: setup
	$(PY) -m zucas.synth.build --out library/mag $(CELLS)

# 2. Magic: GDS, LVS netlist, parasitic netlist and LEF of each cell -> build/
views: setup
	$(PY) -m zucas.signoff.views --mag library/mag --out build $(CELLS)

# 3. released LEF (one per cell, plus the SITE), CDL
lef: views
	$(PY) -m zucas.signoff.lef --from build/lef --out library/lef

cdl: setup
	$(PY) -m zucas.signoff.cdl --out library/cdl/zucas12t.cdl

# 4. Liberty from the project's own ngspice runs on the extracted netlists
lib: views
	$(PY) -m zucas.char.liberty --pex build/pex --out library/lib --corner tt_025C_1v80

# 5. Verilog with specify delays taken from the Liberty
verilog: setup
	$(PY) -m zucas.char.verilog --lib library/lib/zucas12t__tt_025C_1v80.lib --out library/verilog/zucas12t.v

# LVS of every cell (netgen with the kit's setup, plus the port-order check)
lvs: views
	$(PY) -m zucas.signoff.lvs --layout build/lvs --schematic cells --work build/signoff-lvs $(CELLS)

# every LEF pin shape on its own net's layout shapes, touching no other net's
pins: views
	$(PY) -m zucas.signoff.pin_geometry --mag library/mag --gds build/gds --lef build/lef $(CELLS)

# ratio margin of every DCVS cell at ss (the specification, section 4.2)
ratio: views
	$(PY) -m zucas.char.ratio --pex build/pex --report build/reports/ratio_margin.txt $(DCVS_CELLS)

# Synthesiser benchmark and acceptance (the specification, section 5): every library cell and
# every tree of tests/cases/synth synthesised in a fresh process, one at a time (time, peak
# memory, breaks, width), then signed off two at a time -> build/reports/synth_bench.txt
bench: setup
	$(PY) -m zucas.synth.bench --report build/reports/synth_bench.txt --run build/synth-bench

library: mag views lef cdl lib verilog

# The small routed block of issue 2 (4-input AND tree), placed and routed by OpenROAD.
block: views
	$(PY) -m zucas.block.flow --out build/block

test: setup views
	$(PY) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build
