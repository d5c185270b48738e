# Band search logic: d_cosim library and logic tests

RTL_SOURCES := rtl/nartune_cal.sv
COSIM_WRAPPER := rtl/nartune_cal_cosim.v
COSIM_DIR := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/nartune_cal_cosim.so
LOGIC_DIR := build/logic
SEARCH_CASES := tests/cases/search_cases.txt
PYTHON ?= python3

.PHONY: cosim logic-bench logic-test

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

logic-bench: $(LOGIC_DIR)/cal_tb.vvp $(LOGIC_DIR)/reset_tb.vvp
	vvp -n $(LOGIC_DIR)/cal_tb.vvp +cases=$(SEARCH_CASES)
	vvp -n $(LOGIC_DIR)/reset_tb.vvp

logic-test: cosim
	$(PYTHON) -m pytest -q tests/test_search.py tests/test_rtl.py
