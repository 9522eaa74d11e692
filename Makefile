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

.PHONY: all logic model test pytest signoff rot bench crossings rot-mismatch clean

all: logic model

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib pytest

CELLS_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELLS_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
EVENTS_CORNERS := tt_025C_1v80 ss_n40C_1v60 ff_100C_1v95
EVENTS := build/dp_ctrl_events.vvp $(foreach corner,$(EVENTS_CORNERS),build/events/dp_ctrl_events_$(corner).spice)

logic: build/dp_ctrl.spice build/dp_ctrl.v $(EVENTS)

# the phase-domain model, compiled for ngspice
model: build/dp_model.osdi

build/dp_model.osdi: model/dp_model.va
	mkdir -p build
	openvaf $< -o $@

build/dp_ctrl.json build/dp_ctrl.v &: rtl/dp_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build
	yosys -q -c scripts/synth_ctrl.tcl

build/dp_ctrl.spice: build/dp_ctrl.json scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl $< $@

# the mapped netlist as an Icarus co-simulation, with the register's delay and edges and the input pins' load at
# three Liberty corners (EVENTS), for the 32-code transient's comparison with the transistor logic
build/dp_ctrl_events.vvp: benches/lib/dp_ctrl_events.sv build/dp_ctrl.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.001 -s dp_ctrl_events -o $@ $^ \
		$(CELLS_VERILOG)/primitives.v $(CELLS_VERILOG)/sky130_fd_sc_hd.v

build/events/dp_ctrl_events_%.spice: build/dp_ctrl.json scripts/ctrl_events.tcl build/dp_ctrl_events.vvp
	mkdir -p build/events
	tclsh scripts/ctrl_events.tcl $< $(CELLS_LIBERTY)/sky130_fd_sc_hd__$*.lib build/dp_ctrl_events.vvp $@

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# the drawn weighting array, its picture from the GDS, and the netlist that the benches simulate: Magic's
# extraction with each device's parallel fingers merged (scripts/merge_fingers.tcl)
.PHONY: layout
layout:
	rm -f build/layout/dp_warray.gds
	mkdir -p build/layout doc/plots
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/dp_warray.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/dp_warray.gds
	rm -f build/extracted/dp_warray.spice build/layout/dp_warray_merged.spice
	@# A layout that does not match its schematic gets no netlist, and signoff's lvs and pex checks fail on it;
	@# the build goes on so that the planted layout fault is judged by them.
	signoff extract -D pex= signoff/dp_warray.toml dp_warray > build/layout/extract.log || \
		{ cat build/layout/extract.log; echo "layout: no extracted netlist, the layout does not match its schematic"; }
	if [ -f build/extracted/dp_warray.spice ]; then \
		tclsh scripts/merge_fingers.tcl build/extracted/dp_warray.spice build/layout/dp_warray_merged.spice; fi
	$(PYTHON_EXE) -c "import klayout.lay as lay; view = lay.LayoutView(); \
		view.load_layout('build/layout/dp_warray.gds'); \
		view.load_layer_props('$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp'); \
		view.max_hier(); view.zoom_fit(); view.save_image('doc/plots/dp_warray_layout.png', 900, 900)"

signoff: logic model layout $(PYTHON)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# the 32-code proof at one corner, its table and its plot
# signoff sim also exits 1 for rows that rot feeds but cannot fill yet, so the run's own log and the function
# rows' status decide here.
ROT_RUN := build/rot/spec/rot/$(CORNER)
rot: logic model layout $(PYTHON)
	rm -rf build/rot
	signoff sim $(CONFIG) rot --corner $(CORNER) --out build/rot -j 1 || true
	test -f $(ROT_RUN)/rot.png || { echo "rot: the transient or its measurement failed, see $(ROT_RUN)"; exit 1; }
	sed -n '/^code /,/^duty_pct/p' $(ROT_RUN)/command.log
	mkdir -p doc/plots
	cp $(ROT_RUN)/rot.png doc/plots/rot_error_$(CORNER).png
	grep "phase lies within half a step" build/rot/spec/table.md
	! grep "phase lies within half a step" build/rot/spec/table.md | grep -v "| met "

# one bench at one corner while designing
bench: logic model layout $(PYTHON)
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

# the logic as events against the logic as transistors on the same decks at every corner, outside CI: the 32-code
# transient at the CI's largest step, at a fifth and at a tenth of it, and fmax's code changes
EVENTS_BENCHES := rot_events rot_transistors rot_events_fine rot_transistors_fine rot_events_finer \
	rot_transistors_finer fmax_events fmax_transistors
COMPARISON_CORNERS := tt ss_cold ff_hot
COMPARISON := build/events_comparison
COMPARISON_RUNS := $(foreach bench,$(EVENTS_BENCHES),$(foreach corner,$(COMPARISON_CORNERS),$(COMPARISON)/$(bench).$(corner).log))
comparison_log = $(COMPARISON)/$(1).$(2)/spec/$(1)/$(2)/command.log
agreement = PYTHONPATH=python $(PYTHON) -m diophase.agreement

.PHONY: events-comparison
events-comparison: logic model layout $(PYTHON)
	rm -rf $(COMPARISON)
	$(MAKE) -j $(JOBS) $(COMPARISON_RUNS)
	@status=0; for corner in $(COMPARISON_CORNERS); do \
		echo "$$corner: 32 codes at the CI's step, events against transistors"; \
		$(agreement) phases $(call comparison_log,rot_events,$$corner) \
			$(call comparison_log,rot_transistors,$$corner) || status=1; \
		echo "$$corner: 32 codes at a fifth of the step, events against transistors"; \
		$(agreement) phases $(call comparison_log,rot_events_fine,$$corner) \
			$(call comparison_log,rot_transistors_fine,$$corner) || status=1; \
		echo "$$corner: 32 codes at a tenth of the step, events against transistors"; \
		$(agreement) phases $(call comparison_log,rot_events_finer,$$corner) \
			$(call comparison_log,rot_transistors_finer,$$corner) || status=1; \
		echo "$$corner: 32 codes, transistors at the CI's step against a fifth of it"; \
		$(agreement) phases $(call comparison_log,rot_transistors,$$corner) \
			$(call comparison_log,rot_transistors_fine,$$corner) || status=1; \
		echo "$$corner: code changes at 300 MHz, events against transistors"; \
		$(agreement) counts $(call comparison_log,fmax_events,$$corner) \
			$(call comparison_log,fmax_transistors,$$corner) || status=1; \
	done; exit $$status

$(COMPARISON)/%.log:
	mkdir -p $(COMPARISON)
	signoff sim studies/events.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out $(COMPARISON)/$* -j 1 > $@.part 2>&1 || echo "exit $$? from $*" >> $@.part
	mv $@.part $@

# the model's block run with fewer periods a state or a shorter first wait, against the sign-off's, at the slow
# corner, outside CI
CYCLES_BENCHES := model_hold_1p5 model_hold_1p25 model_hold_1p75 model_start_100 model_hold_1p75_start_100 model_start_60

.PHONY: cycles-comparison
cycles-comparison: model layout $(PYTHON)
	rm -rf build/cycles
	signoff sim studies/cycles.toml model $(CYCLES_BENCHES) --corner ss_cold --out build/cycles -j $(JOBS) \
		> build/cycles.log 2>&1 || true
	@status=0; for bench in $(CYCLES_BENCHES); do \
		echo "$$bench against model:"; \
		$(agreement) phasors build/cycles/spec/$$bench/ss_cold/model_parameters.txt \
			build/cycles/spec/model/ss_cold/model_parameters.txt || status=1; \
	done; exit $$status

# the 32-code transient for five fixed-seed mismatch samples at typical, outside CI
rot-mismatch: logic model layout $(PYTHON)
	signoff sim studies/mismatch.toml rot --corner tt --out build/rot_mismatch -j $(JOBS) > build/rot_mismatch.log 2>&1 || true
	grep '^row \|^rot ' build/rot_mismatch.log
	for log in build/rot_mismatch/spec/rot/*/command.log; do \
		grep -q '^duty_pct = ' $$log || { echo "no duty figures in $$log"; exit 1; }; \
		echo "$$(basename $$(dirname $$log)):" $$(grep '^duty_' $$log); \
	done
	cat build/rot_mismatch/spec/values.csv

# the datasheet's phase error and wake-up plots from the folders of a signoff run
.PHONY: plots
RUNS ?= build/signoff/diophase
PLOT_DIR ?= doc/plots
plots: $(PYTHON)
	test -d $(RUNS)/spec || { echo "plots: $(RUNS) holds no signoff run, run make signoff or give RUNS"; exit 1; }
	PYTHONPATH=python $(PYTHON) -m diophase.plots rotation $(RUNS) --out $(PLOT_DIR)
	PYTHONPATH=python $(PYTHON) -m diophase.plots wake $(RUNS) --corner tt --out $(PLOT_DIR)

# the ring's tuning curve at each corner's own temperature and its plot, one run a corner, outside CI
.PHONY: tuning-curve
TUNING_CORNERS := tt ss_cold ff_hot
TUNING_JOBS ?= 3
TUNING_RUNS ?= build/tuning
tuning-curve: layout $(PYTHON)
	rm -rf $(TUNING_RUNS)
	$(MAKE) -j $(TUNING_JOBS) $(foreach corner,$(TUNING_CORNERS),$(TUNING_RUNS)/$(corner).log)
	grep -h '^row ' $(foreach corner,$(TUNING_CORNERS),$(TUNING_RUNS)/$(corner).log)
	PYTHONPATH=python $(PYTHON) -m diophase.plots tuning $(TUNING_RUNS) --out $(PLOT_DIR)

$(TUNING_RUNS)/%.log:
	mkdir -p $(TUNING_RUNS)
	signoff sim studies/tuning.toml tune_curve --corner $* --out $(TUNING_RUNS)/$* -j 1 > $@.part 2>&1 \
		|| { cat $@.part; echo "tuning-curve: signoff sim failed at $*"; exit 1; }
	mv $@.part $@

# the logic through the stock OpenROAD flow, with timing at its slow and fast corners
.PHONY: flow
flow:
	tclsh flow/run.tcl build/flow

clean:
	rm -rf build

# the datasheet's table of characteristics from a signoff run, named by RUN
.PHONY: datasheet-table
datasheet-table: $(PYTHON)
	test -n "$(RUN)" || { echo "datasheet-table: name the run, for example RUN='the CI run of commit abc1234'"; exit 1; }
	PYTHONPATH=python $(PYTHON) -m diophase.datasheet $(dir $(RUNS:/=)) $(foreach config,$(CONFIGS),--config $(config)) \
		--run "$(RUN)" --out doc/characteristics.rst

# the datasheet's own runs (studies/datasheet.toml), one worker a run, outside CI
# A run's name is BENCH.CORNER, or BENCH.CORNER.SWEEP for a sweep of DATASHEET_SWEEP_SWEEP at that corner.
.PHONY: datasheet-runs
DATASHEET_SWEEP_temp := temp=-20,27,85
DATASHEET_SWEEP_vdd := vdd=1.62,1.8,1.98
DATASHEET_RUNS := $(foreach bench,ds_cycle ds_cycle_slow ds_noctl ds_pins,$(foreach corner,tt ss_cold ff_hot,build/datasheet/$(bench).$(corner).log)) \
	$(foreach corner,tt_drift ss_cold_drift ff_hot_drift,build/datasheet/ds_drift.$(corner).temp.log) \
	build/datasheet/ds_drift.tt_drift.vdd.log build/datasheet/ds_area.tt.log

datasheet-runs: logic layout $(PYTHON)
	rm -rf build/datasheet
	$(MAKE) -j $(JOBS) $(DATASHEET_RUNS)
	grep -r --include=command.log --include=run.log -E '^[a-z][a-z0-9_]* += +[-+0-9.e]+$$' build/datasheet | sed 's|^build/datasheet/||'
	! grep -h '^exit ' $(DATASHEET_RUNS)

build/datasheet/%.log:
	mkdir -p build/datasheet
	signoff sim studies/datasheet.toml $(word 1,$(subst ., ,$*)) \
		--corner $(word 2,$(subst ., ,$*)) \
		$(if $(word 3,$(subst ., ,$*)),--at $(DATASHEET_SWEEP_$(word 3,$(subst ., ,$*)))) \
		--out build/datasheet/$* -j 1 > $@.part 2>&1 || echo "exit $$? from $*" >> $@.part
	mv $@.part $@
