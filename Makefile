# Up-converter build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= tone
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all test layout layout-png signoff ci sim lock clean

all: test

test:
	tclsh tests/all.tcl

# Magic reads no input here, so a script error ends the run without a GDS
layout:
	rm -f build/mixer_path.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_path.tcl </dev/null
	tclsh layout/extblock.tcl build/mixer_path.gds

layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/mixer_path.gds doc/layout.png

lock:
	signoff lock

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

ci: test layout
	@echo "== signoff/pending"; cat signoff/pending
	@$(MAKE) --no-print-directory signoff

sim:
	signoff sim signoff/upconverter.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
