# flex-tank build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/flex_tank.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout layout-png test signoff check rf tail-sweep datasheet-curves crossings rc-compare clean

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
rf: logic layout
	signoff sim $(CONFIG) rf --corner tt

# Swing against every forced tail code at typical, recorded in doc/
tail-sweep: logic layout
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
CROSSING_BENCHES := bb startup cal_rest noise threshold rf sleep stress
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

# Wiring resistance outside CI: the DAC and switch rows at typical on the c and the rc extraction, side by side
rc-compare: build/layout/tail_dac.gds build/layout/mixer_quad.gds
	mkdir -p build/rc
	for pair in tail_dac:dac mixer_quad:switch_ron; do \
	  cell=$${pair%%:*}; bench=$${pair##*:}; \
	  for config in signoff rc; do \
	    echo "signoff sim $$config/$$cell.toml $$bench --corner tt"; \
	    signoff sim $$config/$$cell.toml $$bench --corner tt --out build/rc/$$cell.$$config \
	      > build/rc/$$cell.$$config.log 2>&1 || { tail -5 build/rc/$$cell.$$config.log; exit 1; }; \
	  done; \
	done
	@printf '%-10s %10s %10s %10s %8s\n' figure c rc rc-c change
	@for pair in tail_dac:lsb_ua tail_dac:full_ma mixer_quad:ron_ohm; do \
	  cell=$${pair%%:*}; figure=$${pair##*:}; \
	  c=$$(grep -o "$$figure=[-0-9.e+]*" build/rc/$$cell.signoff.log | head -1 | cut -d= -f2); \
	  rc=$$(grep -o "$$figure=[-0-9.e+]*" build/rc/$$cell.rc.log | head -1 | cut -d= -f2); \
	  test -n "$$c" && test -n "$$rc" || { echo "no $$figure in build/rc/$$cell.*.log"; exit 1; }; \
	  awk -v f=$$figure -v c=$$c -v r=$$rc 'BEGIN { printf "%-10s %10.4g %10.4g %+10.4g %+7.2f%%\n", f, c, r, r - c, 100 * (r - c) / c }'; \
	done

clean:
	rm -rf build
