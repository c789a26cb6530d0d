# flex-tank build and checks

PYTHON ?= python3
CONFIG := signoff/flex_tank.toml

.PHONY: all logic test signoff check rf tail-sweep clean

all: logic

# Logic for the d_cosim benches
logic: build/amp_cal.vvp

build/amp_cal.vvp: rtl/amp_cal_cosim.sv rtl/amp_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/amp_cal_cosim.sv rtl/amp_cal.sv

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
