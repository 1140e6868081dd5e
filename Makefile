# Orcite build and tests

SIGNOFF_CONFIG := signoff/orcite.toml
VENV := build/venv

# Prefer the virtual environment that .ci/run installs, for the tests and for the benches that signoff starts
ifneq ($(wildcard $(VENV)/bin/python3),)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif
PYTHON ?= python3

.PHONY: all test test-python signoff crossings clean layout

all: rtl layout

include rtl/rtl.mk

# Draw the core, extract it with Magic through signoff, and merge its parallel units for simulation
layout: build/extracted/orcite_core_merged.spice

build/gds/orcite_core.gds: layout/orcite_core.py
	$(PYTHON) layout/orcite_core.py

build/extracted/orcite_core.spice: build/gds/orcite_core.gds spice/orcite_core.spice spice/orcite_trim.spice
	signoff extract layout/extract.toml orcite_core

build/extracted/orcite_core_merged.spice: build/extracted/orcite_core.spice layout/merge_units.py
	$(PYTHON) layout/merge_units.py $< $@

# Run the unit and logic tests
test: rtl test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff: all
	signoff run $(SIGNOFF_CONFIG)

# Run the trim bench and one top run once at each crossing of the specification's ranges
# The passives' crossings need corners of their own, which benches/crossings.toml adds outside signoff/ so
# that CI does not run them
CROSSINGS := ss_cold_1v32 ff_hot_1v0 ss_cold_bcs ff_hot_wcs
CROSSING_FIGURES := lsb_over_noise nominal_lsb_over_noise decision_lsb_mv local_lsb_over_noise current_check \
	offset_over_range memory_over_noise carry_step_lsb tau_ns trim_cpu_s \
	ones_fraction cal_cycles final_code residual_sigma resolve_ns power_uw vbias_settle_ns vcasc_settle_ns top_cpu_s
crossing_ss_cold_1v32 := $(SIGNOFF_CONFIG) trim top --corner ss_cold --at vdd=1.32
crossing_ff_hot_1v0 := $(SIGNOFF_CONFIG) trim top --corner ff_hot --at vdd=1.0
crossing_ss_cold_bcs := benches/crossings.toml trim top --corner ss_cold_bcs
crossing_ff_hot_wcs := benches/crossings.toml trim top --corner ff_hot_wcs

crossings: $(addprefix crossing-,$(CROSSINGS))
	@echo
	@cd build/crossings && awk -v figures="$(CROSSING_FIGURES)" -v crossings="$(CROSSINGS)" ' \
	  BEGIN { \
	    count = split(figures, figure, " "); \
	    runs = split(crossings, crossing, " "); \
	    header = "| crossing | run |"; rule = "|---|---|"; \
	    for (i = 1; i <= count; i++) { header = header " " figure[i] " |"; rule = rule "---|" } \
	    print header; print rule; \
	    for (r = 1; r <= runs; r++) { \
	      name = crossing[r]; delete value; \
	      while ((getline line < (name ".txt")) > 0) { split(line, part, " = "); value[part[1]] = part[2] } \
	      getline code < (name ".status"); \
	      row = "| " name " | " (code == "0" ? "done" : "failed") " |"; \
	      for (i = 1; i <= count; i++) row = row " " (figure[i] in value ? value[figure[i]] : "none") " |"; \
	      print row; failed += code != "0" \
	    } \
	    exit failed > 0 \
	  }'

crossing-%:
	@mkdir -p build/crossings
	@rm -rf build/crossings/$* build/crossings/$*.txt build/crossings/$*.status
	@echo "crossing $*: signoff sim $(crossing_$*) --samples 0"
	@signoff sim $(crossing_$*) --samples 0 --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	  echo $$? > build/crossings/$*.status
	@find build/crossings/$* -name command.log -exec grep -h -E '^[A-Za-z_][A-Za-z0-9_]* = ' {} + \
	  > build/crossings/$*.txt || true
	@echo "crossing $*: exit $$(cat build/crossings/$*.status), figures in build/crossings/$*.txt"
	@tail -n 3 build/crossings/$*.log

clean:
	rm -rf build
