# Eiscap build and test targets

BUILD ?= build
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
IVERILOG_FLAGS = -g2012 -Wall

LOGIC_RTL = rtl/sar_logic.sv
MODEL = model/eiscap_model.sv
LOGIC_PARAMS = tests/cases/model_ideal.params
COSIM_RTL = rtl/sar_cosim.sv $(LOGIC_RTL)

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/eiscap.toml
CORNERS = tt,slow_cold,slow_hot,fast_hot,fast_hot_low_supply

.PHONY: all setup test rtl cdac cdac-check layout convert sampler crossings logic logic-reset cosim-smoke flow

all: setup rtl cdac-check layout

# The Python packages the benches and tests import. pip installs the eiscap package into the
# user's one Python, so a second checkout's set-up, or a deleted copy, can take it over while
# our stamp still stands. The stamp only counts while eiscap imports from this checkout.
PACKAGE_HOME = $(CURDIR)/python/eiscap
PACKAGE_FOUND = $(shell $(PYTHON) -c 'import os, eiscap; print(os.path.dirname(os.path.realpath(eiscap.__file__)))' 2>/dev/null)

setup: $(BUILD)/python-setup.stamp
	@test "$$($(PYTHON) -c 'import os, eiscap; print(os.path.dirname(os.path.realpath(eiscap.__file__)))')" = "$(PACKAGE_HOME)" || \
		{ echo "the eiscap package does not import from $(PACKAGE_HOME) after the set-up" >&2; exit 1; }
	@command -v eiscap-trim >/dev/null && eiscap-trim --help >/dev/null || { echo "eiscap-trim does not run after the set-up" >&2; exit 1; }

ifneq ($(PACKAGE_FOUND),$(PACKAGE_HOME))
.PHONY: $(BUILD)/python-setup.stamp
endif

$(BUILD)/python-setup.stamp: pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test,plot]"
	@touch $@

# Unit tests, the logic bench with the reset test, and the logic-only smoke deck
test: setup cdac-check
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic
	$(MAKE) -s cosim-smoke

# The DC set at the typical corner on transistors, with its codes
convert: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) dc_set --corner tt

# Sampler transfer, droop and on-resistance with the real loads, every corner in one run,
# so that each corner's ron.csv stays in build/sampler/spec/sampler/CORNER/ron
sampler: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) sampler --corner $(CORNERS) --out $(BUILD)/sampler

# Each block's shortest bench once at the crossings of benches/crossings.toml, outside CI.
# Mismatch rows are left out (--samples 0), so weights runs once a corner with nominal devices.
# Every bench runs even after a failure, so the table is complete, and the target fails at the end.
CROSSING_CORNERS = ss_cold_low_supply,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES = comparator_speed comparator_noise weights cdac_step tracking
crossings: setup rtl layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
		EISCAP_WORKERS=1 $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
			--out $(BUILD)/crossings/$$bench || status=1; \
	done; exit $$status

# The logic through the stock OpenROAD flow on sky130hd, with its routed slacks, in build/flow
flow:
	$(PYTHON) benches/flow.py

# spice/cdac_array.spice is typed out by a script and committed beside it
cdac:
	$(PYTHON) scripts/gen_cdac.py

cdac-check:
	@mkdir -p $(BUILD)
	@$(PYTHON) scripts/gen_cdac.py --output $(BUILD)/cdac_array.spice
	@cmp -s $(BUILD)/cdac_array.spice spice/cdac_array.spice || { echo "spice/cdac_array.spice differs from scripts/gen_cdac.py, run make cdac" >&2; exit 1; }

# Layout of cdac_array from the kit's generators, written to build/layout
MAGIC ?= magic
layout:
	@mkdir -p $(BUILD)
	@$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc scripts/layout/cdac_array.tcl > $(BUILD)/layout.log 2>&1; \
	grep -q '^drc_count = 0$$' $(BUILD)/layout.log && test -s $(BUILD)/layout/cdac_array.gds || { cat $(BUILD)/layout.log >&2; echo "layout failed, see $(BUILD)/layout.log" >&2; exit 1; }

rtl: $(BUILD)/rtl/sar_cosim.vvp

$(BUILD)/rtl/sar_cosim.vvp: $(COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s sar_cosim -o $@ $(COSIM_RTL)

$(BUILD)/logic/reset_tb.vvp: $(LOGIC_RTL) tests/logic/reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s reset_tb -o $@ $(LOGIC_RTL) tests/logic/reset_tb.sv

$(BUILD)/logic/logic_tb.vvp: $(LOGIC_RTL) $(MODEL) tests/logic/logic_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s logic_tb -o $@ $(LOGIC_RTL) $(MODEL) tests/logic/logic_tb.sv

# The logic bench on the ideal model, then the reset test. Both always run, and one that fails
# or never prints its result line fails the target and has its result line left out.
logic: $(BUILD)/logic/logic_tb.vvp $(BUILD)/logic/reset_tb.vvp
	@status=0; \
	$(VVP) -n $(BUILD)/logic/logic_tb.vvp +params=$(LOGIC_PARAMS) > $(BUILD)/logic/logic_tb.log 2>&1; bench=$$?; \
	if [ $$bench -eq 0 ] && grep -q '^failures = [0-9][0-9]*$$' $(BUILD)/logic/logic_tb.log; then \
		grep -E '^failures = ' $(BUILD)/logic/logic_tb.log; \
	else \
		cat $(BUILD)/logic/logic_tb.log >&2; echo "logic bench failed to run (vvp status $$bench)" >&2; status=1; \
	fi; \
	$(VVP) -n $(BUILD)/logic/reset_tb.vvp > $(BUILD)/logic/reset_tb.log 2>&1; reset=$$?; \
	if [ $$reset -eq 0 ] && grep -q '^unknown_outputs = [0-9][0-9]*$$' $(BUILD)/logic/reset_tb.log \
			&& grep -q '^frame_errors = [0-9][0-9]*$$' $(BUILD)/logic/reset_tb.log; then \
		grep -E '^(unknown_outputs|frame_errors) = ' $(BUILD)/logic/reset_tb.log; \
	else \
		cat $(BUILD)/logic/reset_tb.log >&2; echo "reset test failed to run (vvp status $$reset)" >&2; status=1; \
	fi; \
	exit $$status

# Print only the judged lines, and fail when vvp fails or never reaches the end
logic-reset: $(BUILD)/logic/reset_tb.vvp
	@$(VVP) -n $< > $(BUILD)/logic/reset_tb.log 2>&1; status=$$?; \
	if [ $$status -ne 0 ] || ! grep -q '^unknown_outputs = ' $(BUILD)/logic/reset_tb.log; then \
		cat $(BUILD)/logic/reset_tb.log >&2; echo "reset test failed to run (vvp status $$status)" >&2; exit 1; \
	fi; \
	grep -E '^(unknown_outputs|frame_errors) = ' $(BUILD)/logic/reset_tb.log

cosim-smoke: $(BUILD)/rtl/sar_cosim.vvp
	@mkdir -p $(BUILD)/cosim_smoke
	cp $< $(BUILD)/cosim_smoke/sar_cosim.vvp
	@cd $(BUILD)/cosim_smoke && $(NGSPICE) -b $(CURDIR)/tests/logic/cosim_smoke.sp > cosim_smoke.log 2>&1; status=$$?; \
	grep -E '^(frame [0-9]+ code|smoke_errors = )' cosim_smoke.log; \
	if [ $$status -ne 0 ]; then echo "cosim smoke test failed, see $(BUILD)/cosim_smoke/cosim_smoke.log" >&2; exit 1; fi
