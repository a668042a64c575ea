PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
RTL := rtl/tsmon_control.sv benches/cosim/control_cosim.sv

.PHONY: all rtl run test pytest signoff constants crossings benches bench-frontend bench-charge bench-clocks bench-decision bench-frontend_load clean

all: rtl

rtl: build/rtl/control.vvp

# the whole-circuit deck runs the gate netlist of flow/synth.tcl
build/rtl/control.vvp: build/rtl/control_gates.vvp
	cp $< $@

build/rtl/control_rtl.vvp: $(RTL)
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

# once, outside CI: the shortest benches at the crossings of the ranges, recorded in doc/crossings.md
crossings: rtl layout
	$(PYTHON) tools/crossings.py

benches: bench-frontend bench-charge bench-clocks bench-decision bench-frontend_load

bench-frontend bench-charge bench-clocks bench-decision bench-frontend_load: bench-%:
	@set -e; for corner in $(CORNERS); do signoff sim signoff/tsmon.toml $* --corner $$corner --out build/bench-$*; done

clean:
	rm -rf build

# layout of integrator1
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: build/layout/integrator1.gds

build/layout/integrator1.gds: layout/integrator1.py
	rm -rf build/layout
	mkdir -p build/layout
	$(PYTHON) layout/integrator1.py > build/layout/integrator1.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) integrator1.tcl > integrator1.log 2>&1
	@grep -q "problems occurred" build/layout/integrator1.log && { grep "CIF error" build/layout/integrator1.log | sort | uniq -c; exit 1; } || true
	@test -s $@

layout-png: build/layout/integrator1.gds
	$(KLAYOUT_PYTHON) tools/layout_png.py $< integrator1 layout/integrator1.png 1000

signoff: layout

# real-number model and the logic bench
include model/model.mk

# logic on sg13g2_stdcell: synthesis, gate-level cosim build, reset test and OpenROAD flow
include flow/flow.mk

# curves of the datasheet, outside CI
.PHONY: datasheet
datasheet: rtl layout
	$(PYTHON) tools/datasheet.py
