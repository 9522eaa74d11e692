CORNER ?= tt
JOBS ?= $(shell nproc)
CONFIG := signoff/diophase.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python

# the benches call python3 for the measurement, so the project's venv goes first on the path
export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLCONFIGDIR := $(abspath build/matplotlib)
export TMPDIR ?= /tmp

.PHONY: all logic test pytest signoff rot bench clean

all: logic

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib pytest

logic: build/dp_ctrl.spice

build/dp_ctrl.json: rtl/dp_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build
	yosys -q -c scripts/synth_ctrl.tcl

build/dp_ctrl.spice: build/dp_ctrl.json scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl $< $@

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: logic $(PYTHON)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# the 32-code proof at one corner, its table and its plot
rot: logic $(PYTHON)
	rm -rf build/rot
	signoff sim $(CONFIG) rot --corner $(CORNER) --out build/rot -j 1
	sed -n '/^code /,/^duty_pct/p' build/rot/spec/rot/$(CORNER)/command.log
	mkdir -p doc/plots
	cp build/rot/spec/rot/$(CORNER)/rot.png doc/plots/rot_error_$(CORNER).png

# one bench at one corner while designing
bench: logic $(PYTHON)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench_$(BENCH) -j 1

clean:
	rm -rf build
