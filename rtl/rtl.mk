# Calibration logic build and test

ORCITE_RTL_SOURCES := rtl/orcite_round96.sv rtl/orcite_clock_gate.sv rtl/orcite_cal.sv
ORCITE_RTL_HARNESS := benches/orcite_top_harness.sv

.PHONY: rtl test-rtl

rtl: build/rtl/orcite_top_harness.vvp

# Compile one root module: the d_cosim shim takes the first top module as the bench
build/rtl/orcite_top_harness.vvp: $(ORCITE_RTL_SOURCES) $(ORCITE_RTL_HARNESS)
	mkdir -p $(@D)
	iverilog -g2012 -s orcite_top_harness -o $@ $^

test-rtl:
	tests/rtl/run.sh
