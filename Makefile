# Nartune: build, run and test

PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all run test pytest signoff size plots clean

all: cosim

include rtl/rtl.mk

# whole IP at typical: search, then frequency at 0.3 and 0.9 V
run: cosim
	signoff sim signoff/nartune.toml cal --corner tt

pytest: cosim
	$(PYTHON) -m pytest

signoff: cosim
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# band map of the datasheet, generated from the range run at tt of the last signoff run
plots:
	$(PYTHON) doc/band_map.py build/signoff/nartune/spec/range/tt/run.log --output doc/band_map.png

# swarm sizing of tank and core; writes build/sizing/result.json
size:
	$(PYTHON) -m nartune.sizing --particles 16 --iterations 12 --seed 7 --workers 5

clean:
	rm -rf build
