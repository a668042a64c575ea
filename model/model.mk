MODEL_BUILD := build/model
MODEL_SOURCES := model/tsmon_analog.sv rtl/tsmon_control.sv
LOGIC_BENCH_PARAMS ?= tests/cases/model_nominal.params

.PHONY: logic-bench

$(MODEL_BUILD)/model.vvp: model/tsmon_run.sv $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -s tsmon_run -o $@ $^

$(MODEL_BUILD)/logic_bench.vvp: model/logic_bench.sv $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -s logic_bench -o $@ $^

logic-bench: $(MODEL_BUILD)/logic_bench.vvp
	vvp -n $< +params=$(LOGIC_BENCH_PARAMS)
