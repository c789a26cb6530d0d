# flex-tank build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/flex_tank.toml

.PHONY: all logic layout layout-png test signoff check rf tail-sweep clean

all: logic

# Logic for the d_cosim benches
logic: build/amp_cal.vvp

build/amp_cal.vvp: rtl/amp_cal_cosim.sv rtl/amp_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/amp_cal_cosim.sv rtl/amp_cal.sv

# Drawn core: one Magic script a cell, each writes build/layout/CELL.gds
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# Pictures of the drawn cells in doc/
layout-png: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) scripts/plot_layout.py $$cell || exit 1; done

# Measurement code tests
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off, every corner
signoff: logic
	signoff run $(CONFIG)

# Tests, then the whole sign-off
check: test signoff

# Whole circuit at typical, both band edges
rf: logic
	signoff sim $(CONFIG) rf --corner tt

# Swing against every forced tail code at typical, recorded in doc/
tail-sweep: logic
	signoff sim $(CONFIG) tail_sweep --corner tt
	$(PYTHON) scripts/plot_tail_sweep.py build/signoff/flex_tank.sim.tail_sweep/spec/tail_sweep/tt

clean:
	rm -rf build
