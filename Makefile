PYTHON ?= python3
PYTHON_EXE ?= python3
BENCHES := function droop margin calibration power xt_a xt_b
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard rom256/*.py) $(wildcard tests/cases/*.hex)

.PHONY: all netlists cases read test unit signoff clean layout plot wires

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

# rom_wires is scaled from the extracted edge row. CI rebuilds it and signoff compares it with the
# committed copy, so a layout change that moves the bitline load shows up as a failed check.
build/wires/rom_wires.sp: layout rom256/wires.py
	signoff extract signoff/rom_core.toml rom_edge
	$(PYTHON) -m rom256.wires build/extracted/rom_edge.spice $@

wires: build/wires/rom_wires.sp
	cp build/wires/rom_wires.sp sp/rom_wires.sp

plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/rom_core.gds rom_core doc/rom_core.png 700

unit:
	$(PYTHON) -m pytest -q tests

signoff: all layout build/wires/rom_wires.sp
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build
