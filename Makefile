# domainclock build and checks

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3
LOOP_RUN := build/signoff/domainclock.sim.loop/spec/loop/tt

.PHONY: all build test check lock plots clean rtl-lint reset-test logic-bench logic-sweep

all: build

include model/model.mk

# The tail bench cuts its open cores from the netlist it is given. tail_check, a plain deck, takes the schematic's.
TAIL_CORES := build/tail/vco_core_merged.sp build/tail/vco_core_open.sp

build: build/va/vco_div.osdi $(TAIL_CORES)

build/va/vco_div.osdi: benches/va/vco_div.va
	@mkdir -p $(@D)
	openvaf $< -o $@

$(TAIL_CORES) &: spice/vco_core.sp benches/merge_tails.py
	$(PYTHON) benches/merge_tails.py

test: build model-test
	$(PYTHON) -m pytest -q tests

# Closed loop at typical, then its plot
# signoff sim exits non-zero on a missed row; the plot step then fails only if the run left no trace.
lock: build
	-signoff sim signoff/domainclock.toml loop --corner tt
	$(MAKE) doc/plots/lock_transient.png

doc/plots/lock_transient.png: doc/plots/lock_transient.gp $(LOOP_RUN)/lock_trace.txt
	gnuplot -e "trace='$(LOOP_RUN)/lock_trace.txt'; corner='tt'; out='$@'" doc/plots/lock_transient.gp

# The configurations run side by side, because the drawn core's checks would otherwise wait
# for the PLL's longest bench with most cores idle. Each one's output is printed whole after.
SIGNOFF_LOGS := build/signoff-logs

check: build test
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status; } & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  status=$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null); \
	  [ "$$status" = 0 ] || { echo "signoff run $$config exited with $${status:-no status}"; failed=1; }; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$failed

clean:
	rm -rf build

# Tuning curves from the typical osc run (drift_reach misses, so the sim's exit status is not taken)
OSC_RUN := build/signoff/domainclock.sim.osc/spec/osc/tt
plots: doc/plots/tuning.png

doc/plots/tuning.png: doc/plots/tuning.gp doc/plots/tuning_data.py
	-signoff sim signoff/domainclock.toml osc --corner tt
	$(PYTHON) doc/plots/tuning_data.py $(OSC_RUN)/run.log build/tuning.dat 0.4 1.4
	gnuplot -e "table='build/tuning.dat'; out='$@'" doc/plots/tuning.gp

# Logic
RTL := rtl/domainclock_sync.sv rtl/domainclock_ctrl.sv

rtl-lint: $(RTL)
	verilator --lint-only -Wall --top-module domainclock_ctrl $(RTL)
	yosys -q -p 'read_verilog -sv $(RTL); synth -top domainclock_ctrl; check -assert; select -assert-none t:$$_DLATCH*'
	yosys -q -p 'read_slang $(RTL); synth -top domainclock_ctrl; check -assert; select -assert-none t:$$_DLATCH*' 

build/reset/reset_tb.vvp: benches/logic/reset_tb.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

reset-test: build/reset/reset_tb.vvp
	vvp -n $<

# Logic bench: two Verilated builds of the RTL (search ties to the slower or the faster band) and the loop model
LOGIC_BUILD := build/logic
VERILATE := verilator --cc --build -j 1 -Wall --top-module domainclock_ctrl

$(LOGIC_BUILD)/slower/libVctrl_slower.a: $(RTL) benches/logic/probe.vlt
	@mkdir -p $(@D)
	$(VERILATE) --prefix Vctrl_slower -GTIE_SLOWER=1 -Mdir $(@D) benches/logic/probe.vlt $(RTL) > $(@D)/verilator.log

$(LOGIC_BUILD)/faster/libVctrl_faster.a: $(RTL) benches/logic/probe.vlt
	@mkdir -p $(@D)
	$(VERILATE) --prefix Vctrl_faster -GTIE_SLOWER=0 -Mdir $(@D) benches/logic/probe.vlt $(RTL) > $(@D)/verilator.log

LOGIC_BENCH_SOURCES := benches/logic/bench_logic.cpp benches/logic/logic_controller.cpp benches/logic/rtl_builds.cpp
VERILATOR_INCLUDE := $(shell verilator --getenv VERILATOR_ROOT)/include

$(LOGIC_BUILD)/bench_logic: $(LOGIC_BENCH_SOURCES) benches/logic/logic_controller.hpp $(LOGIC_BUILD)/slower/libVctrl_slower.a $(LOGIC_BUILD)/faster/libVctrl_faster.a $(MODEL_BUILD)/libdomainclock_model.a $(MODEL_HEADERS)
	$(CXX) -std=c++17 -O2 -Wall -Wextra -Imodel -Ibenches/logic -I$(LOGIC_BUILD)/slower -I$(LOGIC_BUILD)/faster \
	  -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd $(LOGIC_BENCH_SOURCES) \
	  $(LOGIC_BUILD)/slower/libVctrl_slower.a $(LOGIC_BUILD)/faster/libVctrl_faster.a \
	  $(LOGIC_BUILD)/slower/libverilated.a $(MODEL_BUILD)/libdomainclock_model.a -pthread -o $@

logic-bench: $(LOGIC_BUILD)/bench_logic build/reset/reset_tb.vvp

build: logic-bench

# The whole logic bench with the band sweep at 20 reference phases a point (about 5 CPU minutes)
logic-sweep: $(LOGIC_BUILD)/bench_logic
	$(LOGIC_BUILD)/bench_logic tests/cases/logic/tt.params --phases 20

# The logic as a d_cosim library for the loop bench's settling run
COSIM := build/cosim/domainclock_cosim.so

# vlnggen names its library after the first .v source, so with .sv sources it writes .so.
$(COSIM): benches/cosim/domainclock_cosim.sv $(RTL)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module domainclock_cosim $(abspath $^) > vlnggen.log 2>&1
	mv $(@D)/.so $@

build: $(COSIM) model

# Oscillator core layout (the GDS is built, never committed)
LAYOUT_GDS := build/layout/vco_core.gds
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

$(LAYOUT_GDS): layout/vco_core.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/vco_core.py $@

# The drawn core is matched against its schematic less the estimated wire loads, which the
# benches still simulate, and with each varactor's vm written out as repeated units, because
# LVS counts only m. The benches keep vm, which ngspice evaluates once a side.
LAYOUT_LVS := build/layout/vco_core_lvs.sp

$(LAYOUT_LVS): spice/vco_core.sp
	@mkdir -p $(@D)
	{ echo '* generated from spice/vco_core.sp by the Makefile: wire loads left out, varactor units repeated'; \
	  awk '/^cw_/ { next } \
	       /cap_var_lvt/ && match($$0, / vm=[0-9]+/) { \
	         count = substr($$0, RSTART + 4, RLENGTH - 4) + 0; line = $$0; sub(/ vm=[0-9]+/, "", line); \
	         name = $$1; rest = substr(line, length(name) + 1); \
	         for (unit = 1; unit <= count; unit++) print name unit rest; next } \
	       { print }' $<; } > $@

# Magic's netlist of the drawn core, flat and finger by finger, with identical parallel
# fingers then merged into one instance with m=N, which ngspice evaluates once.
LAYOUT_MAGIC := build/layout/magic/vco_core.spice
LAYOUT_PEX := build/layout/vco_core_pex_merged.sp

$(LAYOUT_MAGIC): $(LAYOUT_GDS) $(LAYOUT_LVS) signoff/vco_core.toml
	signoff extract -D merged_pex= --out build/layout/extract --to $(@D) signoff/vco_core.toml vco_core

$(LAYOUT_PEX): layout/merge_parallel.py $(LAYOUT_MAGIC)
	$(PYTHON) layout/merge_parallel.py $(LAYOUT_MAGIC) $@

layout: $(LAYOUT_GDS) $(LAYOUT_LVS)

# Kept out of layout, which a layout fault's build runs: signoff extract refuses a layout
# that does not match, and the fault must reach signoff's own lvs check.
pex: $(LAYOUT_PEX)

build: layout pex

doc/plots/layout.png: doc/plots/layout_png.py $(LAYOUT_GDS)
	$(KLAYOUT_PYTHON) doc/plots/layout_png.py $(LAYOUT_GDS) $(LYP) $@

layout-plot: doc/plots/layout.png

.PHONY: layout pex layout-plot
