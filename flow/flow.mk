# logic on sg13g2_stdcell
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
STDCELL_MODELS := $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v
GATES := build/rtl/tsmon_control_gates.v

.PHONY: gates reset flow

gates: $(GATES)

$(GATES): rtl/tsmon_control.sv flow/synth.tcl
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c flow/synth.tcl

# Icarus reports each ifnone path of the kit's models even under -gno-specify,
# and those lines stay in the log.
build/rtl/control_gates.vvp: benches/cosim/control_cosim.sv $(GATES)
	iverilog -g2012 -gno-specify -o $@ $^ $(STDCELL_MODELS) 2> $@.log || { cat $@.log; exit 1; }
	@grep -v "sorry: ifnone" $@.log || true

reset: $(GATES)
	sh benches/reset/run_reset.sh $(GATES)

flow:
	python3 flow/run_flow.py
