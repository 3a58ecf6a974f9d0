# PRESCO: untrimmed 1 MHz OTA-C frequency reference on IHP SG13G2 (sg13_hv, 3.3 V).
#   make            the osc bench at typical, 27 C (netlists built first); prints its figures
#   make netlists   xschem leaf netlists into build/netlist/
#   make junction  the junction-area check of doc/notes/junction-areas.md
#   make test       pytest (measurement code and ACM equations)
#   make check      everything CI runs: netlists, pytest,
#                   signoff run on each configuration,
#                   then prints signoff/pending
# Tools: xschem, ngspice, signoff, python3 with requirements.txt. Only the last line
# SIGNOFF PASS of `signoff run` is a sign-off.

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := presco_sce_core presco_sce_cap presco_sce_amp presco_mirror presco_interp \
            presco_ota_lin presco_ota_nl presco_mcap presco_comp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# xschem wants a ~/.xschem folder; CI runs with an empty HOME, so it gets its own.
XHOME    := $(CURDIR)/build/xhome
JOBS     ?= $(shell nproc)

.PHONY: all osc netlists test check signoff pending junction clean

all: osc

# signoff sim exits 1 when a row misses at this point although every figure was printed:
# that still counts as a run. No figure, a void run or any other failure stops make.
osc: netlists
	@mkdir -p build
	@set -o pipefail; status=0; \
	signoff sim signoff/presco.toml osc --corner tt --samples 0 --at temp=27 | tee build/osc.log || status=$$?; \
	if [ $$status -ne 0 ]; then \
	  if grep -q '^osc tt' build/osc.log && grep -q '^row [^,]*, missed' build/osc.log \
	     && ! grep -q '^row [^,]*, not measured' build/osc.log; then \
	    echo "osc ran at tt, 27 C; rows missed there:"; \
	    sed -n 's/^row \([^,]*\), missed.*/  \1/p' build/osc.log; \
	  else \
	    echo "osc bench failed (signoff sim exit $$status)"; exit $$status; \
	  fi; \
	fi

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(XHOME)/.xschem
	HOME=$(XHOME) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

junction: netlists
	signoff sim signoff/presco.toml junction --corner tt --samples 0 --at temp=85

test:
	python3 -m pytest -q tests

signoff: netlists
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c -j $(JOBS) || exit 1; done

pending:
	@echo "== signoff/pending (rows not met yet and parts not built yet)"
	@cat signoff/pending

check: netlists test signoff pending

clean:
	rm -rf build
