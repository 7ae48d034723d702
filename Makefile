# Up-converter build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= tone
CORNER ?= tt

.PHONY: all test signoff ci sim lock clean

all: test

test:
	tclsh tests/all.tcl

lock:
	signoff lock

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

ci: test
	@echo "== signoff/pending"; cat signoff/pending
	@$(MAKE) --no-print-directory signoff

sim:
	signoff sim signoff/upconverter.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
