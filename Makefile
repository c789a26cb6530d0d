# flex-tank build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/flex_tank.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout layout-png test signoff check rf tail-sweep datasheet-curves crossings clean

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

# Whole sign-off of every configuration, every corner; a failed one does not stop the rest
signoff: logic layout
	status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# Tests, then the whole sign-off
check: test signoff

# Whole circuit at typical, both band edges
rf: logic
	signoff sim $(CONFIG) rf --corner tt

# Swing against every forced tail code at typical, recorded in doc/
tail-sweep: logic
	signoff sim $(CONFIG) tail_sweep --corner tt
	$(PYTHON) scripts/plot_tail_sweep.py build/signoff/flex_tank.sim.tail_sweep/spec/tail_sweep/tt

# Model at every corner: swing, gain and noise curves for the datasheet in doc/, after make signoff
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

datasheet-curves: logic layout
	mkdir -p build/model_curves
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model_curves/$$corner \
	    > build/model_curves/$$corner.log 2>&1 || { tail -5 build/model_curves/$$corner.log; exit 1; }; \
	done
	$(PYTHON) scripts/plot_datasheet.py build/model_curves build/signoff/flex_tank/spec/values.csv

# Each block's shortest bench at the crossings outside CI, logs in build/crossings/
CROSSINGS := ff_hot_low ff_hot_high ss_cold_rc_low ff_cold_rc_high sf_cold_low fs_cold_low sf_hot_low fs_hot_low
CROSSING_BENCHES := bb startup cal_rest noise threshold rf
CELL_BENCHES := tail_dac:dac vco_core:vco_start freq_bank:bank mixer_quad:switch_ron
VREF_CROSSINGS := ss_cold_vref_low ss_cold_vref_high
VREF_BENCHES := threshold rf

crossings: logic layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/flex_tank.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$corner \
	      > build/crossings/$$bench.$$corner.log 2>&1; \
	  done; \
	  for pair in $(CELL_BENCHES); do \
	    cell=$${pair%%:*}; bench=$${pair##*:}; \
	    signoff sim crossings/$$cell.toml $$bench --corner $$corner --out build/crossings/$$corner.$$cell \
	      > build/crossings/$$bench.$$corner.log 2>&1; \
	  done; \
	done
	for corner in $(VREF_CROSSINGS); do \
	  for bench in $(VREF_BENCHES); do \
	    signoff sim crossings/flex_tank.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$corner \
	      > build/crossings/$$bench.$$corner.log 2>&1; \
	  done; \
	done
	grep -h "^row" build/crossings/*.log

clean:
	rm -rf build
