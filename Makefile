PYTHON ?= python3
PYTHON_EXE ?= python3
BENCHES := function droop margin calibration landing power reset_read xt_a xt_b
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard rom256/*.py) $(wildcard tests/cases/*.hex)

.PHONY: all netlists cases read test unit signoff clean layout plot wires crossings convergence datasheet-plots cpu

all: build/rom_cal.vvp netlists

build/rom_cal.vvp: rtl/rom_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

netlists: build/.netlists

build/.netlists: $(SOURCES)
	$(PYTHON) -m rom256.build $(BENCHES)
	touch $@

# The images are written by rom256.cases and committed; this rewrites them.
cases:
	$(PYTHON) -m rom256.cases tests/cases

read: all
	$(PYTHON) -m rom256.simulate read

# The layout script is quick, so it always runs: a planted layout fault must reach the GDS.
layout:
	$(PYTHON_EXE) layout/rom_core.py build/layout

# rom_wires is scaled from the extracted edge row, with the second neighbours from a field solve of
# the same row. CI rebuilds it and signoff compares it with the committed copy, so a layout change
# that moves the bitline load shows up as a failed check.
build/wires/rom_wires.sp: layout rom256/wires.py rom256/fieldsolve.py
	signoff extract signoff/rom_core.toml rom_edge
	$(PYTHON) -m rom256.wires build/extracted/rom_edge.spice $@ --gds build/layout/rom_edge.gds

wires: build/wires/rom_wires.sp
	cp build/wires/rom_wires.sp sp/rom_wires.sp

plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/rom_core.gds rom_core doc/rom_core.png 640

unit:
	$(PYTHON) -m pytest -q tests

# rom_cal through the stock flow, once. The flow bench reads this run's reports, and the power bench
# simulates its routed cells.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/rom_cal/base

$(FLOW_RESULTS)/6_final.v: rtl/rom_cal.sv $(wildcard flow/rom_cal/*) rom256/flow.py
	$(PYTHON) -m rom256.flow run

build/cal/rom_cal_cells.sp: $(FLOW_RESULTS)/6_final.v rom256/cells.py
	$(PYTHON) -m rom256.cells $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $@

signoff: all layout build/wires/rom_wires.sp build/cal/rom_cal_cells.sp
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Crossing corners, run once by hand and never from CI. Every run goes to its own folder and
# log under build/signoff, and the sub-make keeps going past a failed run but ends non-zero.
CROSS_CORNERS := ff_low_hot ss_high_cold ss_cold_bcs ff_hot_wcs
CROSS_BENCHES := function core_droop prechg_step blload_check sa_trip rowdec pulse_trim ctrl cal_cosim
CROSS_RUNS := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),crossing/$(bench)/$(corner)))
CROSS_JOBS ?= 3

cross_bench = $(word 2,$(subst /, ,$@))
cross_corner = $(word 3,$(subst /, ,$@))
cross_config = sweeps/$(if $(filter core_droop,$(cross_bench)),crossings_core,crossings).toml
cross_out = build/signoff/cross_$(cross_bench)_$(cross_corner)

.PHONY: $(CROSS_RUNS)

crossings: all layout
	mkdir -p build/signoff
	$(MAKE) -k -j$(CROSS_JOBS) $(CROSS_RUNS)

# A missed row in the log fails the run as well as a non-zero exit.
$(CROSS_RUNS):
	@signoff sim $(cross_config) $(cross_bench) --corner $(cross_corner) --samples 0 -j 1 \
		--out $(cross_out) > $(cross_out).log 2>&1; status=$$?; \
	echo "== $(cross_bench) at $(cross_corner), exit $$status"; cat $(cross_out).log; \
	[ $$status -eq 0 ] && ! grep -q '^row .*, missed' $(cross_out).log

# Solver check of the droop bench, run by hand and never from CI. Each slow corner runs with the CI
# solver settings and with tight ones (reltol 1e-4, chgtol 1e-15, 20 ps largest step), each in its own folder.
CONV_CORNERS := ss_hot ss_cold
CONV_RUNS := $(foreach corner,$(CONV_CORNERS),convergence/ci/$(corner) convergence/tight/$(corner))
CONV_JOBS ?= 3
CONV_TIGHT := -D reltol=1e-4 -D chgtol=1e-15 --at max_step=20p

conv_setting = $(word 2,$(subst /, ,$@))
conv_corner = $(word 3,$(subst /, ,$@))
conv_out = build/signoff/convergence_$(conv_setting)_$(conv_corner)

.PHONY: $(CONV_RUNS)

convergence: all layout
	mkdir -p build/signoff
	@$(MAKE) -k -j$(CONV_JOBS) $(CONV_RUNS); status=$$?; \
	for run in $(CONV_RUNS); do set -- $$(echo $$run | tr / ' '); \
		printf '%-6s %-8s ' $$2 $$3; \
		grep -hoE '(victim_droop_mv|release_step_mv) *= *[^ ,]+' build/signoff/convergence_$$2_$$3.log | tr '\n' ' '; echo; done; \
	exit $$status

$(CONV_RUNS):
	@signoff sim signoff/rom256.toml droop --corner $(conv_corner) --samples 0 -j 1 \
		$(if $(filter tight,$(conv_setting)),$(CONV_TIGHT)) --out $(conv_out) > $(conv_out).log 2>&1; status=$$?; \
	echo "== droop at $(conv_corner), $(conv_setting) settings, exit $$status"; cat $(conv_out).log; \
	[ $$status -eq 0 ] && ! grep -q '^row .*, missed' $(conv_out).log

test: unit signoff

# CPU seconds of every run of the signoff output folders in CPU_RUNS, each from its own log. A run
# without its CPU line fails the target.
CPU_RUNS ?= build/signoff/rom256

cpu:
	$(PYTHON) -m rom256.cpu table $(CPU_RUNS)

clean:
	rm -rf build

# Datasheet plots from the last `make signoff` run; the PNGs are committed with doc/plots.py.
datasheet-plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py build/signoff/rom256 build doc --tables build/signoff/rom256/spec/model
