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

.PHONY: all logic test pytest signoff rot bench crossings rot-mismatch clean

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

# the drawn weighting array, and its picture from the GDS
.PHONY: layout
layout:
	rm -f build/layout/dp_warray.gds
	mkdir -p build/layout doc/plots
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/dp_warray.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/dp_warray.gds
	$(PYTHON_EXE) -c "import klayout.lay as lay; view = lay.LayoutView(); \
		view.load_layout('build/layout/dp_warray.gds'); \
		view.load_layer_props('$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp'); \
		view.max_hier(); view.zoom_fit(); view.save_image('doc/plots/dp_warray_layout.png', 900, 900)"

signoff: logic layout $(PYTHON)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# the 32-code proof at one corner, its table and its plot
# signoff sim also exits 1 for rows that rot feeds but cannot fill yet, so the run's own log and the function
# rows' status decide here.
ROT_RUN := build/rot/spec/rot/$(CORNER)
rot: logic layout $(PYTHON)
	rm -rf build/rot
	signoff sim $(CONFIG) rot --corner $(CORNER) --out build/rot -j 1 || true
	test -f $(ROT_RUN)/rot.png || { echo "rot: the transient or its measurement failed, see $(ROT_RUN)"; exit 1; }
	sed -n '/^code /,/^duty_pct/p' $(ROT_RUN)/command.log
	mkdir -p doc/plots
	cp $(ROT_RUN)/rot.png doc/plots/rot_error_$(CORNER).png
	grep "phase lies within half a step" build/rot/spec/table.md
	! grep "phase lies within half a step" build/rot/spec/table.md | grep -v "| met "

# one bench at one corner while designing
bench: logic layout $(PYTHON)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench_$(BENCH) -j 1

# each block's shortest bench at the crossings of the specification's ranges, one worker a run, outside CI
CROSSING_BENCHES := tune wcell lloop lstart wake
CROSSING_CORNERS := ff_hot_lowv ss_cold_lowrc ff_hot_highrc
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: logic layout $(PYTHON)
	rm -rf build/crossings
	$(MAKE) -j $(JOBS) $(CROSSING_RUNS)
	grep -h '^row \|^[a-z]* [a-z_]*\( temp=[-0-9]*\)\?: \|^exit ' $(CROSSING_RUNS)

build/crossings/%.log:
	mkdir -p build/crossings
	signoff sim studies/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/crossings/$* -j 1 > $@.part 2>&1 || echo "exit $$? from $*" >> $@.part
	mv $@.part $@

# the 32-code transient for five fixed-seed mismatch samples at typical, outside CI
rot-mismatch: logic layout $(PYTHON)
	signoff sim studies/mismatch.toml rot --corner tt --out build/rot_mismatch -j $(JOBS) > build/rot_mismatch.log 2>&1 || true
	grep '^row \|^rot ' build/rot_mismatch.log
	cat build/rot_mismatch/spec/values.csv

clean:
	rm -rf build
