# Up-converter build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= tone
CORNER ?= tt
SAMPLES ?= 0
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all test layout extract coupling layout-png signoff ci sim records lock clean

# the main job: the whole circuit's tone at the typical corner, extracted core
all: extract
	signoff sim signoff/upconverter.toml tone --corner tt --samples 0

test:
	tclsh tests/all.tcl

# Magic reads no input here, so a script error ends the run without a GDS
layout:
	rm -f build/mixer_path.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_path.tcl </dev/null
	tclsh layout/extblock.tcl build/mixer_path.gds

# Magic's extraction, with each device's fingers merged for the whole-circuit benches
extract: layout
	signoff extract signoff/mixer_path.toml mixer_path
	tclsh tcl/merge_netlist.tcl build/extracted/mixer_path.spice build/extracted/mixer_path_merged.spice

# the drawn cascodes' coupling from each output line to each pair source
coupling: extract
	tclsh tcl/coupling.tcl build/extracted/mixer_path.spice

layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/mixer_path.gds doc/layout.png

# Runs too long for CI, recorded in doc/design_review.rst: every block's
# shortest bench and the whole circuit at the crossed corners, the segment
# array's own bench there, then the supply and enable sequences, the
# cascode-gate block, loop, restart and vddhv collapse benches, the LO
# stopped in each state and the tone from rest
CROSSINGS := slow_hot,fast_cold_low_hv,ss_bcs,ff_wcs
records: extract
	for bench in bias lo startup pump tone; do \
	  signoff sim signoff/records/upconverter.toml $$bench --corner $(CROSSINGS) --samples 0 || exit 1; \
	done
	signoff sim signoff/records/mixer_path.toml segments --corner $(CROSSINGS) --samples 0
	signoff sim signoff/records/upconverter.toml sequence --corner tt,slow,fast --samples 0
	signoff sim signoff/records/upconverter.toml casc --corner tt,slow,fast --samples 0
	signoff sim signoff/records/upconverter.toml casc_loop --corner tt,slow,fast --samples 0
	signoff sim signoff/records/upconverter.toml casc_restart --corner tt,slow,fast --samples 0
	signoff sim signoff/records/upconverter.toml casc_collapse --corner tt,slow,fast --samples 0
	signoff sim signoff/records/upconverter.toml lo_stopped --corner tt,slow,fast --samples 0
	signoff sim signoff/records/upconverter.toml tone_rest --corner tt,slow,fast --samples 0

lock:
	signoff lock

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

ci: test coupling
	@echo "== signoff/pending"; cat signoff/pending
	@$(MAKE) --no-print-directory signoff

sim: extract model
	signoff sim signoff/upconverter.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

clean:
	rm -rf build

# Real-number model and its records, with the parameters that the gain bench
# wrote at tt in a whole sign-off run and the tone bench's point beside them
RUN ?= build/signoff/upconverter
PARAMS ?= $(RUN)/spec/gain/tt/model.params
TRANSISTOR ?= $(RUN)/spec/tone/tt/post.log
MODEL_BENCH := build/model/upconverter_tb
MODEL_SOURCES := model/upconverter.sv model/upconverter_tb.sv

.PHONY: model linearity spectrum

model: $(MODEL_BENCH)

$(MODEL_BENCH): $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary -j 2 -CFLAGS -O2 --top-module upconverter_tb --Mdir build/model/obj -o ../upconverter_tb $(MODEL_SOURCES)

test: model

linearity: model
	tclsh model/linearity.tcl $(MODEL_BENCH) $(PARAMS) build/linearity $(TRANSISTOR)

spectrum: model
	tclsh model/spectrum.tcl $(MODEL_BENCH) $(PARAMS) build/spectrum

# Datasheet plots into doc/ from a whole sign-off run and the model's linearity record
LINEARITY ?= build/linearity

.PHONY: plots

plots:
	tclsh tcl/plots.tcl $(RUN) doc -linearity $(LINEARITY)

# The model bench at tt alone and its step from 2 to 4 units against the
# step bounds, the check that the planted fault segment2_one_unit must fail
MODEL_LOG := build/signoff/upconverter.sim.model/spec/model/tt/command.log

.PHONY: model-steps

model-steps: model
	rm -f $(MODEL_LOG)
	signoff sim signoff/upconverter.toml model --corner tt --samples 0
	tclsh tcl/model_steps.tcl $(MODEL_LOG)
