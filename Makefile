# ==============================================================================
# Makefile   PRESCO netlists, benches, tests and sign-off
# ==============================================================================
# Only a last line SIGNOFF PASS from signoff run is a sign-off.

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

.PHONY: all osc netlists model layout test check signoff pending junction crossings clean

all: osc

# signoff sim exits 1 when a row misses at this point although every figure was printed:
# that still counts as a run. No figure, a void run or any other failure stops make.
osc: netlists model layout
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

model: build/model/presco_vdp.osdi

build/model/presco_vdp.osdi: model/presco_vdp.va
	@mkdir -p build/model
	openvaf $< -o $@

# Crossings, run once outside CI: each block's shortest bench at every crossing, at the
# crossing's own temperature (doc/crossings.md).
CROSSINGS := ss_hot:85 ff_cold:-20 ff_hot_3v0:85 ss_bcs:-20 ff_wcs:85
crossings: netlists model layout
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do corner=$${c%%:*}; temp=$${c##*:}; \
	  signoff sim signoff/crossings/presco_crossings.toml sce xloop ota mcap interp comp core osc \
	    --corner $$corner --samples 0 --at temp=$$temp -j $(JOBS) --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1; echo "$$corner at $$temp C: signoff sim exit $$?"; \
	done

junction: netlists model
	signoff sim signoff/presco.toml junction --corner tt --samples 0 --at temp=85

test:
	python3 -m pytest -q tests

signoff: netlists model layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c -j $(JOBS) || exit 1; done

pending:
	@echo "== signoff/pending (rows not met yet and parts not built yet)"
	@cat signoff/pending

check: netlists model layout test signoff pending

clean:
	rm -rf build

# Magic runs every time (two seconds), so a patched script always rebuilds.
layout:
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  ../../layout/presco_sce.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/presco_sce_core.gds -a -s build/layout/presco_sce_amp.gds || \
	  { echo "magic wrote no GDS"; tail -20 build/layout/magic.log; exit 1; }
