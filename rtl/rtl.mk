# Amplitude and band search logic: d_cosim library and logic tests

RTL_SOURCES := rtl/nartune_cal.sv
COSIM_WRAPPER := rtl/nartune_cal_cosim.v
COSIM_DIR := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/nartune_cal_cosim.so
LOGIC_DIR := build/logic
SEARCH_CASES := tests/cases/search_cases.txt
SEARCH_EVENTS := tests/cases/search_events.txt
AMP_CASES := tests/cases/amp_cases.txt
PYTHON ?= python3

# The model's table at each sign-off corner drives the bench's DIV8 and comparator as well.
MODEL_COMMAND ?= $(PYTHON) -m nartune.model
MODEL_NETLIST ?= $(SIGNOFF_NETLIST)
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_DIR := $(LOGIC_DIR)/model
MODEL_CASES := $(LOGIC_DIR)/model_cases.txt

.PHONY: cosim logic-bench logic-model logic-test

cosim: $(COSIM_LIBRARY)

# vlnggen reports a failed Verilator run with exit status 0, so the recipe
# checks for the library itself after removing the old one.
$(COSIM_LIBRARY): $(COSIM_WRAPPER) $(RTL_SOURCES)
	mkdir -p $(COSIM_DIR)
	rm -rf $@ $(COSIM_DIR)/nartune_cal_cosim_obj_dir
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 1 $(abspath $(COSIM_WRAPPER)) $(abspath $(RTL_SOURCES))
	test -f $@

$(LOGIC_DIR)/cal_tb.vvp: tb/nartune_cal_tb.sv $(RTL_SOURCES)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $@ $^

$(LOGIC_DIR)/reset_tb.vvp: tb/nartune_cal_reset_tb.sv $(RTL_SOURCES)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $@ $^

# The tables are made afresh on every run and the old ones removed first, so a
# failed model run can never leave a stale table for the bench.
logic-model:
	@test -n "$(MODEL_NETLIST)" || { echo "error: no cells netlist for the model, set SIGNOFF_NETLIST or MODEL_NETLIST" >&2; exit 1; }
	@test -f "$(MODEL_NETLIST)" || { echo "error: cells netlist $(MODEL_NETLIST) not found" >&2; exit 1; }
	@rm -rf $(MODEL_DIR) $(MODEL_CASES) $(foreach corner,$(MODEL_CORNERS),$(LOGIC_DIR)/model_$(corner).txt)
	@mkdir -p $(MODEL_DIR)
	@for corner in $(MODEL_CORNERS); do \
		$(MODEL_COMMAND) table --corner $$corner --netlist $(MODEL_NETLIST) --folder $(MODEL_DIR)/$$corner \
			> $(MODEL_DIR)/table_$$corner.log || { echo "error: the model's table failed at $$corner" >&2; exit 1; }; \
		$(PYTHON) -m nartune.logic_cases $(MODEL_DIR)/table_$$corner.log --corner $$corner \
			--output $(LOGIC_DIR)/model_$$corner.txt || exit 1; \
	done
	@cat $(foreach corner,$(MODEL_CORNERS),$(LOGIC_DIR)/model_$(corner).txt) > $(MODEL_CASES)

logic-bench: $(LOGIC_DIR)/cal_tb.vvp $(LOGIC_DIR)/reset_tb.vvp logic-model
	vvp -n $(LOGIC_DIR)/cal_tb.vvp +cases=$(SEARCH_CASES) +events=$(SEARCH_EVENTS) +amp=$(AMP_CASES) \
		+model=$(MODEL_CASES)
	vvp -n $(LOGIC_DIR)/reset_tb.vvp

logic-test: cosim
	$(PYTHON) -m pytest -q tests/test_search.py tests/test_logic_cases.py tests/test_rtl.py tests/test_flow.py
