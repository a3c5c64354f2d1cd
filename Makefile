PYTHON ?= python3
PYTHON_EXE ?= python3
BENCHES := function droop margin calibration landing power reset_read xt_a xt_b
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard rom256/*.py) $(wildcard tests/cases/*.hex)

.PHONY: all netlists cases read test unit signoff clean layout plot wires crossings convergence datasheet-plots cpu \
	dvg-compare clock-high address-timing landing-mismatch drift-mismatch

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

# The first configuration (rom256) prints as it runs. The others (rom_core, a few minutes) run beside
# it with their output in build/signoff/NAME.log, printed once each has ended. Any failure fails.
signoff: all layout build/wires/rom_wires.sp build/cal/rom_cal_cells.sp
	@mkdir -p build/signoff; status=0; started=; \
	for config in $(wordlist 2,$(words $(CONFIGS)),$(CONFIGS)); do name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff/$$name.log 2>&1 & started="$$started $$!:$$name"; done; \
	signoff run $(firstword $(CONFIGS)) || status=1; \
	for run in $$started; do wait $${run%%:*} || status=1; echo; cat build/signoff/$${run#*:}.log; done; \
	exit $$status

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

# DVG2 against a conventional ROM on transistors, run once by hand and never from CI. Each image is
# read with the product rom_ctrl and with a copy in the run folder that releases both parities on
# every read, each run in its own folder and log. signoff rounds the figures it prints, so these
# targets read the bench's own output. Start one of them at a time: each rebuilds the layout and
# the edge row's extraction first, and two together have raced there.
DVG_CORNERS := tt ff_hot
DVG_IMAGES := xt_a xt_b droop margin
DVG_RUNS := $(foreach corner,$(DVG_CORNERS),$(foreach scheme,dvg2 conventional,$(foreach image,$(DVG_IMAGES),dvg/$(scheme)_$(image)/$(corner))))
TIMING_JOBS ?= 3

run_bench = $(word 2,$(subst /, ,$@))
run_corner = $(word 3,$(subst /, ,$@))
dvg_out = build/signoff/dvg_$(run_bench)_$(run_corner)

.PHONY: $(DVG_RUNS)

dvg-compare: all layout build/wires/rom_wires.sp
	mkdir -p build/signoff
	@$(MAKE) -k -j$(TIMING_JOBS) $(DVG_RUNS); status=$$?; \
	for run in $(DVG_RUNS); do set -- $$(echo $$run | tr / ' '); \
		printf '%-8s %-22s ' $$3 $$2; \
		grep -hoE '^(errors|read1_mv|read0_mv|victim_droop_mv|cp[0-9]_read1_mv|cp[0-9]_wrong) = [^ ]+' \
			$$(find build/signoff/dvg_$$2_$$3/spec -name command.log) | tr '\n' ' '; echo; done; \
	exit $$status

$(DVG_RUNS):
	@signoff sim sweeps/timing.toml $(run_bench) --corner $(run_corner) --samples 0 -j 1 \
		--out $(dvg_out) > $(dvg_out).log 2>&1; status=$$?; \
	echo "== $(run_bench) at $(run_corner), exit $$status"; cat $(dvg_out).log; \
	logs=$$(find $(dvg_out)/spec -name command.log); [ $$status -eq 0 ] && [ -n "$$logs" ] && grep -q '^errors = ' $$logs

# CLK high time stepped down at ss_hot with the period held at 10 ns, run once by hand. Each high time
# reads the function image in its own folder and log.
CLOCK_HIGHS ?= 4.5 4 3.875 3.75 3.5
CLOCK_RUNS := $(foreach high,$(CLOCK_HIGHS),clock/$(high))
clock_out = build/signoff/clock_high_$(word 2,$(subst /, ,$@))

.PHONY: $(CLOCK_RUNS)

clock-high: all layout build/wires/rom_wires.sp
	mkdir -p build/signoff
	@$(MAKE) -k -j$(TIMING_JOBS) $(CLOCK_RUNS); status=$$?; \
	for high in $(CLOCK_HIGHS); do printf 'high %-5s ' $$high; \
		grep -hoE '^(errors|land_code|latest_sense_ns|missed_sense|mux_to_clamp_ns|replica_swing_mv) = [^ ]+' \
			$$(find build/signoff/clock_high_$$high/spec -name command.log) | tr '\n' ' '; echo; done; \
	exit $$status

$(CLOCK_RUNS):
	@signoff sim sweeps/timing.toml clock_high --corner ss_hot --samples 0 -j 1 --at clock_high=$(word 2,$(subst /, ,$@)) \
		--out $(clock_out) > $(clock_out).log 2>&1; status=$$?; \
	echo "== CLK high $(word 2,$(subst /, ,$@)) ns at ss_hot, exit $$status"; cat $(clock_out).log; \
	logs=$$(find $(clock_out)/spec -name command.log); [ $$status -eq 0 ] && [ -n "$$logs" ] && grep -q '^errors = ' $$logs

# Address setup and hold around CLK's rise at the slow and fast hot corners, run once by hand, and
# in finer steps at ss_hot.
ADDRESS_RUNS := $(foreach corner,ss_hot ff_hot,$(foreach kind,setup hold,address/address_$(kind)/$(corner))) \
	$(foreach kind,setup hold,address/address_$(kind)_fine/ss_hot)
address_out = build/signoff/$(run_bench)_$(run_corner)

.PHONY: $(ADDRESS_RUNS)

address-timing: all layout build/wires/rom_wires.sp
	mkdir -p build/signoff
	@$(MAKE) -k -j$(TIMING_JOBS) $(ADDRESS_RUNS); status=$$?; \
	for run in $(ADDRESS_RUNS); do set -- $$(echo $$run | tr / ' '); \
		printf '%-7s %-14s ' $$3 $$2; \
		grep -hoE '^(errors|setup_pass_ns|setup_fail_ns|hold_pass_ns|hold_fail_ns) = [^ ]+' \
			$$(find build/signoff/$$2_$$3/spec -name command.log) | tr '\n' ' '; echo; done; \
	exit $$status

$(ADDRESS_RUNS):
	@signoff sim sweeps/timing.toml $(run_bench) --corner $(run_corner) --samples 0 -j 1 \
		--out $(address_out) > $(address_out).log 2>&1; status=$$?; \
	echo "== $(run_bench) at $(run_corner), exit $$status"; cat $(address_out).log; \
	logs=$$(find $(address_out)/spec -name command.log); [ $$status -eq 0 ] && [ -n "$$logs" ] && grep -q '^errors = ' $$logs

# Drift and mismatch together, run once by hand. landing-mismatch repeats the tt mismatch run of the
# landing bench to find its highest and lowest replica swing. drift-mismatch runs the drift cases on
# those two samples (DRIFT_SAMPLES, in the seeds of signoff's samples 1 and 2) at fs_hot and ff_hot,
# a corner a run, each in its own folder and log. Each drift run keeps two ngspice processes busy,
# so one corner runs at a time. DRIFT_SETTINGS passes solver settings (-D reltol=1e-4) and
# DRIFT_TAG names the folder of such a run.
DRIFT_SAMPLES ?= 6 2
DRIFT_SETTINGS ?=
DRIFT_TAG ?=
DRIFT_RUNS := $(foreach corner,fs_hot ff_hot,drift/$(corner))
drift_out = build/signoff/drift_sample_$(word 2,$(subst /, ,$@))$(DRIFT_TAG)

.PHONY: $(DRIFT_RUNS)

landing-mismatch: all layout build/wires/rom_wires.sp
	mkdir -p build/signoff
	signoff sim signoff/rom256.toml landing --corner tt --samples 20 -j $(TIMING_JOBS) \
		--out build/signoff/landing_mismatch > build/signoff/landing_mismatch.log 2>&1; status=$$?; \
	cat build/signoff/landing_mismatch.log; \
	for run in build/signoff/landing_mismatch/spec/landing/tt_sample_*; do printf '%-14s ' $${run##*/}; \
		grep -hoE '^(replica_swing_mv|land_code) = [^ ]+' $$run/post.log | tr '\n' ' '; echo; done; \
	exit $$status

drift-mismatch: all layout build/wires/rom_wires.sp
	mkdir -p build/signoff
	@$(MAKE) -k -j1 $(DRIFT_RUNS); status=$$?; \
	for corner in fs_hot ff_hot; do for log in $$(find build/signoff/drift_sample_$$corner$(DRIFT_TAG)/spec -name command.log | sort); do \
		printf '%-7s ' $$corner; grep -h '^drift cases on' $$log | tr '\n' ' '; \
		grep -hoE '^(replica_swing_mv|read1_mv|read0_mv|errors) = [^ ]+' $$log | tr '\n' ' '; echo; done; done; \
	exit $$status

$(DRIFT_RUNS):
	@signoff sim sweeps/timing.toml drift_sample --corner $(word 2,$(subst /, ,$@)) --samples 2 -j 1 $(DRIFT_SETTINGS) \
		--at landing_first=$(word 1,$(DRIFT_SAMPLES)) --at landing_second=$(word 2,$(DRIFT_SAMPLES)) \
		--out $(drift_out) > $(drift_out).log 2>&1; status=$$?; \
	echo "== drift cases on landing samples $(DRIFT_SAMPLES) at $(word 2,$(subst /, ,$@)), exit $$status"; cat $(drift_out).log; \
	logs=$$(find $(drift_out)/spec -name command.log); [ $$status -eq 0 ] && [ $$(grep -l '^errors = ' $$logs | wc -l) -eq 2 ]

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
