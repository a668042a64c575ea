PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
RTL := rtl/tsmon_control.sv benches/cosim/control_cosim.sv

.PHONY: all rtl run test pytest signoff constants benches bench-frontend bench-charge bench-clocks bench-decision bench-frontend_load clean

all: rtl

rtl: build/rtl/control.vvp

build/rtl/control.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

run: rtl
	signoff sim signoff/tsmon.toml conversion --corner tt --out build/run | $(PYTHON) -m tsmon.report

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

constants:
	$(PYTHON) tools/fit_constants.py

benches: bench-frontend bench-charge bench-clocks bench-decision bench-frontend_load

bench-frontend bench-charge bench-clocks bench-decision bench-frontend_load: bench-%:
	@set -e; for corner in $(CORNERS); do signoff sim signoff/tsmon.toml $* --corner $$corner --out build/bench-$*; done

clean:
	rm -rf build
