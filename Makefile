# domainclock build and checks

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3
LOOP_RUN := build/signoff/domainclock.sim.loop/spec/loop/tt

.PHONY: all build test check lock plots clean

all: build

build: build/va/vco_div.osdi build/tail/vco_core_merged.sp

build/va/vco_div.osdi: benches/va/vco_div.va
	@mkdir -p $(@D)
	openvaf $< -o $@

build/tail/vco_core_merged.sp: spice/vco_core.sp benches/merge_tails.py
	$(PYTHON) benches/merge_tails.py

test: build
	$(PYTHON) -m pytest -q tests

# Closed loop at typical, then its plot
lock: build
	signoff sim signoff/domainclock.toml loop --corner tt
	$(MAKE) doc/plots/lock_transient.png

doc/plots/lock_transient.png: doc/plots/lock_transient.gp $(LOOP_RUN)/lock_trace.txt
	gnuplot -e "trace='$(LOOP_RUN)/lock_trace.txt'; out='$@'" doc/plots/lock_transient.gp

check: build test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
