# Up-converter build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= tone
CORNER ?= tt
SAMPLES ?= 0
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all test layout extract layout-png signoff ci sim lock clean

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

layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/mixer_path.gds doc/layout.png

lock:
	signoff lock

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

ci: test extract
	@echo "== signoff/pending"; cat signoff/pending
	@$(MAKE) --no-print-directory signoff

sim: extract
	signoff sim signoff/upconverter.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

clean:
	rm -rf build
