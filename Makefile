# sansdiode-rectifier build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/rectifier.toml
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
PYTHON ?= python3
SHELL := /bin/bash
CORNER ?= tt
SAMPLES ?= 300
# Commit of the checkout when make starts, for the records of long runs
RUN_COMMIT := $(shell $(PYTHON) scripts/run_label.py)

.PHONY: all deps netlist layout layout-png test pytest signoff results sim block lobes-long lobes-route lobes-histogram typical \
  trim-code crossings dc-transfer pins pins-table supply-dc sequencing trim-steps model-amplitude model-frequency model-temperature model-runs model-plots clean

all: netlist

# Netlist each leaf cell as a subcircuit with its junction areas
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }

# Draw the laid-out cells with the kit's device generators; any output on
# Magic's error stream fails the build
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := rect_cell mirror_bank

layout: $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>build/layout/$*.err \
	  || { cat build/layout/$*.err >&2; echo "error: Magic failed on $<" >&2; rm -f $@; exit 1; }
	@if [ -s build/layout/$*.err ]; then cat build/layout/$*.err >&2; \
	  echo "error: Magic reported errors on $< (build/layout/$*.log)" >&2; rm -f $@; exit 1; fi
	@test -s $@ || { echo "error: Magic wrote no $@" >&2; exit 1; }

# Pictures of the layouts for the documentation
layout-png: layout
	@test -n "$(PYTHON_EXE)" || { echo "error: set PYTHON_EXE to a Python with the klayout module" >&2; exit 2; }
	$(PYTHON_EXE) scripts/layout_png.py build/layout/rect_cell.gds doc/rect_cell_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/mirror_bank.gds doc/mirror_bank_layout.png --width 900

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# Whole sign-off of every configuration; the last line of each log is its verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist layout
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff: running $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; exit $$status

test: netlist pytest signoff

# Per-corner table of the last whole sign-off
results:
	$(PYTHON) scripts/results_table.py build/signoff/rectifier/spec/values.csv doc/results.md \
	  --run "signoff run $(CONFIG)"

# Rectifier at typical, with its waveforms plotted
typical: deps netlist layout
	signoff sim $(CONFIG) fw_dc --corner tt
	$(PYTHON) scripts/plot_fw_dc.py build/signoff/rectifier.sim.fw_dc/spec/fw_dc/tt/fw_dc.raw doc/fw_dc_tt.png

# Datasheet runs, outside CI
DATASHEET := benches/datasheet/datasheet.toml
DATASHEET_RUNS := build/signoff/datasheet.sim

dc-transfer: deps netlist layout
	signoff sim $(DATASHEET) dc_transfer --corner $(CORNER)
	$(PYTHON) scripts/plot_dc_transfer.py $(DATASHEET_RUNS).dc_transfer/spec/dc_transfer/$(CORNER)/dc_transfer.raw \
	  doc/dc_transfer_$(CORNER).png --corner $(CORNER)

# Keep each corner's figures, because the next pins run empties the run folder
pins: deps netlist layout
	signoff sim $(DATASHEET) pins --corner $(CORNER)
	cp $(DATASHEET_RUNS).pins/spec/pins/$(CORNER)/post.log build/pins_$(CORNER).log
	cp $(DATASHEET_RUNS).pins/spec/pins/$(CORNER)/cells.spice build/pins_$(CORNER).cells.spice
	$(PYTHON) scripts/pins_table.py --run $(CORNER) build/pins_$(CORNER).log build/pins_$(CORNER).cells.spice \
	  build/pins_$(CORNER).md

# Pin currents of the corners already run by make pins, side by side
PINS_CORNERS ?= tt ss_cold ff_hot

pins-table:
	$(PYTHON) scripts/pins_table.py \
	  $(foreach corner,$(PINS_CORNERS),--run $(corner) build/pins_$(corner).log build/pins_$(corner).cells.spice) \
	  build/pins_corners.md

# Supply and reference currents with a DC input, one corner a run
SUPPLY_DC_CORNERS ?= tt ss_cold ff_hot

supply-dc: deps netlist layout
	@mkdir -p build/supply_dc
	for corner in $(SUPPLY_DC_CORNERS); do \
	  signoff sim $(DATASHEET) supply_dc --corner $$corner --out build/supply_dc/$$corner || exit 1; \
	done
	$(PYTHON) scripts/figure_table.py supply_dc build/supply_dc $(SUPPLY_DC_CORNERS) \
	  --output build/supply_dc.md --command "make supply-dc SUPPLY_DC_CORNERS='$(SUPPLY_DC_CORNERS)'" \
	  --commit "$(RUN_COMMIT)"

# Pin currents while vdd ramps up under vcm, vcmo and vin already at 0.9 V,
# one corner a run, plotted at the first corner
SEQUENCING_CORNERS ?= tt ss_cold ff_hot

sequencing: deps netlist layout
	@mkdir -p build/sequencing
	for corner in $(SEQUENCING_CORNERS); do \
	  signoff sim $(DATASHEET) sequencing --corner $$corner --out build/sequencing/$$corner || exit 1; \
	done
	$(PYTHON) scripts/figure_table.py sequencing build/sequencing $(SEQUENCING_CORNERS) \
	  --output build/sequencing.md --command "make sequencing SEQUENCING_CORNERS='$(SEQUENCING_CORNERS)'" \
	  --commit "$(RUN_COMMIT)"
	corner=$(firstword $(SEQUENCING_CORNERS)); \
	$(PYTHON) scripts/plot_sequencing.py build/sequencing/$$corner/spec/sequencing/$$corner/sequencing.raw \
	  doc/power_sequencing_$$corner.png

# Trim step of the trim_dac testbench at each locked corner, one corner a run
TRIM_CORNERS ?= tt ss_cold ss_hot ff_hot

trim-steps: netlist
	@mkdir -p build/trim_steps
	for corner in $(TRIM_CORNERS); do \
	  signoff sim benches/blocks/blocks.toml trim_dac --corner $$corner --out build/trim_steps/$$corner || exit 1; \
	done
	$(PYTHON) scripts/figure_table.py trim_dac build/trim_steps $(TRIM_CORNERS) --log run.log \
	  --output build/trim_steps.md --command "make trim-steps TRIM_CORNERS='$(TRIM_CORNERS)'" --commit "$(RUN_COMMIT)"

# One bench at one corner while designing
sim: netlist layout
	@test -n "$(BENCH)" || { echo "error: give BENCH=name (see $(CONFIG))" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Held-code lobes over many mismatch samples at one corner, outside CI. The
# summary is written even when a row misses, so that a failing run is recorded too.
LOBES_RUNS := build/signoff/rectifier.sim.lobes/spec/lobes

lobes-long: netlist layout
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG) lobes --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) 2>&1 \
	  | tee build/lobes_$(CORNER)_$(SAMPLES).log; status=$$?; \
	$(PYTHON) -m sansdiode.lobes summary $(LOBES_RUNS) $(CORNER) $(SAMPLES) build/lobes_$(CORNER)_$(SAMPLES).md \
	  && exit $$status

# Lobes at tt with the vcmo route at 1 and at 10 ohm, over the same seeds. The
# command bench reads the route from signoff's --at, which sets SIGNOFF_VCMO_ROUTE.
ROUTE_SAMPLES ?= 30
ROUTE_RUNS := build/lobes_route

lobes-route: netlist layout
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG) lobes --corner tt --samples $(ROUTE_SAMPLES) -j 2 \
	  --at vcmo_route=1,10 --out $(ROUTE_RUNS) 2>&1 | tee build/lobes_route.log; status=$$?; \
	$(PYTHON) scripts/lobes_route.py $(ROUTE_RUNS)/spec/lobes tt 1 10 $(ROUTE_SAMPLES) build/lobes_route_tt.md \
	  --command "make lobes-route ROUTE_SAMPLES=$(ROUTE_SAMPLES)" --commit "$(RUN_COMMIT)" && exit $$status

# Histogram of the lobe asymmetry that make lobes-long leaves
lobes-histogram: deps
	$(PYTHON) scripts/plot_lobes_histogram.py $(LOBES_RUNS) $(CORNER) $(SAMPLES) \
	  doc/lobe_asymmetry_$(CORNER)_$(SAMPLES).png

# One block testbench at one corner
block: netlist
	@test -n "$(BLOCK)" || { echo "error: give BLOCK=name (see benches/blocks/blocks.toml)" >&2; exit 2; }
	signoff sim benches/blocks/blocks.toml $(BLOCK) --corner $(CORNER)

# Typical trim code: the trim search at tt without mismatch
trim-code: netlist layout
	signoff sim $(CONFIG) lobes --corner tt --samples 0
	cp build/signoff/rectifier.sim.lobes/spec/lobes/tt/trim_code.sp top/trim_code.sp
	@head -2 top/trim_code.sp

# Every block testbench and the short macro benches once at the crossings of
# the ranges outside the locked corners (benches/crossings/corners.toml)
CROSSINGS := ss_cold_nominal,ff_hot_low,ff_cold_high,sf,fs,ss_hot_passives_low,ff_hot_passives_high
# res_array has no supply, so its deck never reads the corner supply and signoff
# refuses it at corners that differ in vdd; its resistors see only res high
# and low, which the locked corners already reach
BLOCK_BENCHES := ccii rect_cell mirror_bank bias_dist trim_dac
MACRO_BENCHES := fw_dc fw_small offset wakeup supply powerdown stability headroom
JOBS ?= 4

crossings: netlist layout
	@mkdir -p build/crossings
	set -o pipefail; signoff sim benches/crossings/blocks.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) \
	  -j $(JOBS) --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log
	set -o pipefail; signoff sim benches/crossings/macro.toml $(MACRO_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings/macro 2>&1 | tee build/crossings/macro.log

# Long model runs, each with a few transistor points beside the model's curve
MODEL_RUNS := benches/model/long.toml

model-amplitude model-frequency model-temperature: model-%: netlist layout
	@mkdir -p build/model
	set -o pipefail; signoff sim $(MODEL_RUNS) model_$* --corner tt 2>&1 | tee build/model/$*.log
	cp build/signoff/model_runs.sim.model_$*/spec/model_$*/tt/cells.spice \
	  build/model/$(if $(filter temperature,$*),offset_temperature,$*).cells.spice

model-runs: model-amplitude model-frequency model-temperature
	$(MAKE) model-plots

# Curves of the last model runs, without running them again
model-plots: deps
	$(PYTHON) scripts/plot_model_runs.py --amplitude build/model/amplitude.csv doc/fw_vs_amplitude.png \
	  --frequency build/model/frequency.csv doc/fw_vs_frequency.png \
	  --temperature build/model/offset_temperature.csv doc/offset_vs_temperature.png

clean:
	rm -rf build
