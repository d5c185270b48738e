# Nartune: build, run and test

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

DRAWN := core bank varactor

.PHONY: all run test pytest docs signoff size plots clean layout extracted layout-plot flow

all: cosim extracted

include rtl/rtl.mk

# drawn blocks, from the kit's PCells
layout:
	$(PYTHON) layout/vco_core.py --output build/layout

# Magic's extraction of each drawn block, its fingers joined for the whole-IP benches
extracted: layout
	@mkdir -p build/merged
	@for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml || exit 1; \
		test -s build/extracted/$$cell.spice || { echo "error: no extracted netlist for $$cell" >&2; exit 1; }; \
		$(PYTHON) -m nartune.fingers build/extracted/$$cell.spice --least 0.1f \
			--output build/merged/$$cell.spice || exit 1; \
	done

# nartune_cal through the stock OpenROAD flow, slow and fast corners, into build/flow
flow:
	$(PYTHON) flow/run.py

# whole IP at typical: search, then frequency at 0.3 and 0.9 V
run: cosim
	signoff sim signoff/nartune.toml cal --corner tt

pytest: cosim
	$(PYTHON) -m pytest

signoff: cosim extracted
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# every document rendered, any docutils warning fails (a broken table), and no tracked file
# may keep a merge-conflict marker
DOCS := $(wildcard doc/*.rst)
docs:
	@test -n "$(DOCS)" || { echo "error: no documents under doc/" >&2; exit 1; }
	@$(PYTHON) -m nartune.conflicts
	@mkdir -p build/doc
	@for document in $(DOCS); do \
		$(PYTHON) -m docutils --halt=warning --exit-status=warning $$document \
			build/doc/$$(basename $$document .rst).html || { echo "error: $$document does not render cleanly" >&2; exit 1; }; \
	done
	@echo "== docs: $(words $(DOCS)) documents rendered without warnings"

test: pytest docs signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# drawn blocks side by side, from make layout
layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py build/layout --output doc/layout.png

# the datasheet's curves from one run's folder, e.g. make plots RUN=build/signoff/nartune LABEL="signoff run of COMMIT"
RUN ?= build/signoff/nartune
CURVES := bands tuning startup noise drift
plots:
	@for curve in $(CURVES); do \
		$(PYTHON) doc/curves.py $$curve $(RUN) $(if $(LABEL),--label "$(LABEL)") || exit 1; \
	done

# swarm sizing of tank and core; writes build/sizing/result.json
size:
	$(PYTHON) -m nartune.sizing --particles 16 --iterations 12 --seed 7 --workers 5

clean:
	rm -rf build

# Longer runs outside CI, each recorded with its result

.PHONY: stress crossings vtune settle
CROSSINGS := ff_hot_low ss_cold_bcs ff_cold_wcs

# the stress bench of CI alone: every MOS device from EN through the amplitude search, and at
# codes 0 and 15, VTUNE 0.3 and 0.9 V, at ff_cold and ss_cold, drawn blocks extracted
stress: cosim extracted
	signoff sim signoff/nartune.toml stress --corner ff_cold,ss_cold -j 2 --out build/stress

# each block's shortest bench at the corner crossings; start-up at its slowest case only
crossings: extracted
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do \
		for bench in startup bufloop buffer range ampsearch bias precharge gate_shift bias_noise bank_settle; do \
			at=""; \
			if [ $$bench = startup ]; then at="--at code=15 --at vtune=0.3"; fi; \
			echo "== signoff sim sweeps/crossings.toml $$bench --corner $$corner $$at"; \
			signoff sim sweeps/crossings.toml $$bench --corner $$corner $$at -j 2 \
				--out build/crossings/$$bench.$$corner || status=1; \
		done; \
	done; \
	exit $$status

# VTUNE's pin impedance and the tuning gain's doublet at tt, drawn blocks extracted
vtune: extracted
	signoff sim sweeps/vtune.toml vtune_pin tuning_gain --corner tt -j 2 --out build/vtune

# varactor gates followed for 8 us at ff_cold, code 0, VTUNE 0.3 V, drawn blocks extracted
settle: extracted
	signoff sim sweeps/settle.toml gate_settle --corner ff_cold -j 1 --out build/settle
