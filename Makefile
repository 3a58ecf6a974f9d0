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
# the leaves' layout scripts, then the top assembly, which reads their GDS and pin files
LAYOUTS := $(sort $(filter-out layout/presco_top.tcl,$(wildcard layout/presco_*.tcl))) \
           $(wildcard layout/presco_top.tcl)
LAYOUT_DONE := build/layout/.done

.PHONY: all osc netlists model layout rules lean gatecap test check signoff couplings wireload pending junction crossings sweep long curves \
        curves-sweep pictures clean

all: osc

# The osc bench reads every leaf's lean extraction, so osc needs all that make lean writes.
# signoff sim exits 1 when a row misses at this point although every figure was printed:
# that still counts as a run. No figure, a void run or any other failure stops make.
osc: netlists model layout lean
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

netlists: $(NETLISTS) build/netlist/presco_top.spice

# The top's LVS schematic: the SPICE levels over the leaves' netlists, without the wire-load
# estimates, which stand for the routing that the top's layout draws.
LEVELS := spice/presco_sce.spice spice/presco_osc.spice spice/presco_top.spice
build/netlist/presco_top.spice: $(NETLISTS) $(LEVELS)
	@{ echo "* presco_top.spice: written by make from $(LEVELS) and build/netlist, wire loads left out"; \
	   cat $(NETLISTS) $(LEVELS) | grep -v ' cparasitic '; } > $@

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
crossings: netlists model layout lean
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do corner=$${c%%:*}; temp=$${c##*:}; \
	  signoff sim signoff/crossings/presco_crossings.toml sce xloop ota mcap interp comp core osc \
	    --corner $$corner --samples 0 --at temp=$$temp -j $(JOBS) --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1; echo "$$corner at $$temp C: signoff sim exit $$?"; \
	done

# Long records and the jitter estimate on the model at tt, run once outside CI, on block
# parameters that the blocks bench gives first (its printed lines go to BLOCKS). A missed row
# still leaves the figures, and presco.records refuses a file that lacks one.
BLOCKS  := build/blocks/tt.log
RECORDS := build/records
long: netlists model layout lean
	@mkdir -p doc/records $(dir $(BLOCKS))
	signoff sim signoff/presco.toml blocks --corner tt --samples 0 > $(BLOCKS) || \
	  echo "blocks: signoff sim exit $$?"
	@set -o pipefail; status=0; \
	PRESCO_BLOCKS=$(abspath $(BLOCKS)) signoff sim signoff/records/presco_records.toml long jitter \
	  --corner tt --samples 0 -j 2 --out $(RECORDS) | tee build/long.log || status=$$?; \
	for b in long jitter; do \
	  csv=$$(find $(RECORDS)/spec/$$b -name $$b.csv | head -1); \
	  if [ -z "$$csv" ]; then echo "bench $$b wrote no records"; status=1; continue; fi; \
	  cp $$csv doc/records/$$b.csv; \
	  if grep -q '^failed,' $$csv; then echo "bench $$b failed:"; grep '^failed,' $$csv; status=1; fi; \
	done; \
	png=$$(find $(RECORDS)/spec/long -name long.png | head -1); \
	if [ -n "$$png" ]; then cp $$png doc/records/spectrum.png; else echo "no spectrum plot"; status=1; fi; \
	exit $$status

# Model frequency from -20 to 85 C in 5 C steps at each corner, block parameters taken at
# each temperature, with the whole circuit at -20, 27 and 85 C (about an hour on two cores).
SWEEP_JOBS ?= 2
sweep: netlists model layout lean
	python3 -m presco.sweep doc/model_sweep.csv --out build/sweep -j $(SWEEP_JOBS)

junction: netlists model layout lean
	signoff sim signoff/presco.toml junction --corner tt --samples 0 --at temp=85

test:
	python3 -m pytest -q tests

# Extraction rules: a copy of the kit's Magic folder whose gate poly area and well overlap
# lines skip the FET types, because the device models already hold the gate capacitance.
KIT_MAGIC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
RULES     := build/magic
rules: $(RULES)/ihp-sg13g2-extract.tech
$(RULES)/ihp-sg13g2-extract.tech: presco/rules.py $(KIT_MAGIC)/ihp-sg13g2-extract.tech
	python3 -m presco.rules $(KIT_MAGIC) $(RULES)

# Simulated netlists. signoff extract matches every drawn cell and the top under the kit's rules
# and names their nets; presco.recap extracts the same flat layouts under the corrected rules,
# checks that each net pair lost its gates' area term and nothing else, and gives the named
# netlists those capacitors (build/lean). signoff takes the area term for wiring and refuses
# presco_mcap and presco_sce_cap without it, so those two are also written under the kit's rules
# (build/lean_kit; signoff/pending). presco.lean leaves out every dummy whose four terminals are
# one net and joins the units of an array that share their nets and sizes into one device with m
# (the kit scales its mismatch by 1/sqrt(m W L), as for m units). It runs again only when a
# layout, a netlist, the rules or its scripts change.
LEAN_CELLS := $(CELLS) presco_top
KIT_CELLS  := presco_mcap presco_sce_cap
RECAP      := python3 -m presco.recap --rc $(RULES)/ihp-sg13g2.magicrc
LEAN_DONE  := build/lean/.done
lean: $(LEAN_DONE)
$(LEAN_DONE): $(LAYOUT_DONE) $(NETLISTS) build/netlist/presco_top.spice $(RULES)/ihp-sg13g2-extract.tech \
              signoff/extract/presco_extract.toml presco/recap.py presco/lean.py presco/wave.py
	@mkdir -p build/logs
	@signoff extract signoff/extract/presco_extract.toml > build/logs/extract.log 2>&1 || { cat build/logs/extract.log; exit 1; }
	$(RECAP) --work build/rules cells --matched build/signoff/presco_extract.extract/cells \
	  --named build/extracted --out build/corrected $(LEAN_CELLS)
	python3 -m presco.lean build/corrected build/lean $(LEAN_CELLS)
	python3 -m presco.lean build/extracted build/lean_kit $(KIT_CELLS)
	@touch $@

# One presco_mcap unit extracted under both rule sets: the only change must be its gate area
# times the area cap, from TOP to VSS.
gatecap: rules
	@mkdir -p build/rules/unit
	@cd build/rules/unit && magic -dnull -noconsole -rcfile $(KIT_MAGIC)/ihp-sg13g2.magicrc \
	  ../../../tests/cases/rules/mcap_unit.tcl > draw.log 2>&1 && test -s mcap_unit.gds \
	  || { tail -20 draw.log; exit 1; }
	$(RECAP) --work build/rules/unit unit --kit-rc $(KIT_MAGIC)/ihp-sg13g2.magicrc \
	  build/rules/unit/mcap_unit.gds mcap_unit

# Every configuration runs at once: the spec check on SPEC_JOBS, and beside it one lane that runs
# the top's configuration and then the leaves' one after another on LANE_JOBS. A leaf runs its
# bench at three corners, which three jobs finish in one round; while both run, the two take one
# job more than JOBS (doc/notes/ci-time-table.md, section 9). A configuration's log goes to
# build/logs.
LANE_JOBS ?= 3
SPEC_JOBS ?= $(shell echo $$(( $(JOBS) > 3 ? $(JOBS) - 2 : 1 )))
LEAVES    := $(filter-out signoff/presco.toml signoff/top.toml,$(CONFIGS))
signoff: netlists model layout lean
	@mkdir -p build/logs
	@( status=0; for c in signoff/top.toml $(LEAVES); do \
	     signoff run $$c -j $(LANE_JOBS) > build/logs/$$(basename $$c .toml).log 2>&1 || { echo "signoff run $$c failed"; status=1; }; \
	   done; exit $$status ) & lane=$$!; \
	signoff run signoff/presco.toml -j $(SPEC_JOBS) > build/logs/presco.log 2>&1; main=$$?; \
	wait $$lane; others=$$?; \
	for c in signoff/presco.toml signoff/top.toml $(LEAVES); do echo "== signoff run $$c"; cat build/logs/$$(basename $$c .toml).log; done; \
	[ $$main -eq 0 ] || echo "signoff run signoff/presco.toml failed"; \
	[ $$main -eq 0 ] && [ $$others -eq 0 ]

# Routing capacitance of the top's nets that the SPICE levels carry as wire loads: the top's
# flat extraction less each leaf's own, all under the corrected rules (make lean).
TOP_NETLIST := build/signoff/top/netlists/presco_top.spice
LEAF_NETLISTS := $(CELLS:%=build/lean/%.spice)
wireload:
	@echo "== routing capacitance, $(TOP_NETLIST) less build/lean"
	@python3 -m presco.wireload $(TOP_NETLIST) $(LEAF_NETLISTS) --nets V1,V2,T_C2,CLK

# Couplings from CLK and T_C2 onto the comparator's inputs (V1, V2) in its extraction from the
# comp configuration's run, against the layout budgets of 0.3 fF each.
COMP_NETLIST := build/signoff/comp/netlists/presco_comp.spice
couplings:
	@echo "== couplings onto V1 and V2 inside presco_comp ($(COMP_NETLIST))"
	@python3 -m presco.couplings $(COMP_NETLIST) CLK:INP:0.3 CLK:INN:0.3 T_C2:INP:0.3 T_C2:INN:0.3 \
	  --list INP,INN
	@echo "== couplings from CLK and T_C2 in the top ($(TOP_NETLIST))"
	@python3 -m presco.couplings $(TOP_NETLIST) CLK:V1:0.3 CLK:V2:0.3 CLK:PB:0.5 CLK:VREFF:2.5 \
	  T_C2:V1:0.3 T_C2:V2:0.3 T_C2:PB:0.5 T_C2:VREFF:2.5

pending:
	@echo "== signoff/pending (rows not met yet and parts not built yet)"
	@cat signoff/pending

check: netlists model layout gatecap test signoff couplings wireload pending

# Datasheet curves. The top's curves (supply, start-up, supply current) come from the flat top
# (signoff/top.toml); the histograms and the C-V markers read a finished sign-off run of
# signoff/presco.toml, which alone has mismatch samples; the C-V curve is the schematic's.
SPEC_RUN    ?= build/signoff/presco/spec
COMMIT      := $(shell git describe --always --dirty 2>/dev/null || echo unknown)
SPEC_LABEL  ?= signoff run signoff/presco.toml at $(COMMIT)
RUN_LABEL   ?= signoff sim signoff/top.toml at $(COMMIT)
CV_LABEL    ?= signoff sim signoff/presco.toml --schematic at $(COMMIT)
SWEEP_CSV   ?= doc/model_sweep.csv
SWEEP_LABEL ?= make sweep at $(COMMIT)
CURVE_JOBS  ?= 2
CURVES      := python3 -m presco.curves

# signoff sim exits 1 when a row misses at a point, so only a point without figures stops make
# (presco.curves then checks every frequency itself).
curves: netlists model layout lean
	@mkdir -p build/curves
	@status=0; \
	signoff sim signoff/top.toml osc --corner tt --samples 0 --at vdd=3.0,3.1,3.2,3.3,3.4,3.5,3.6 \
	  --at temp=27 -j $(CURVE_JOBS) --out build/curves/vdd > build/curves/vdd.log 2>&1 || status=$$?; \
	if [ $$status -ne 0 ] && { [ $$(grep -c '^osc tt' build/curves/vdd.log) -ne 7 ] \
	     || grep -q '^row [^,]*, not measured' build/curves/vdd.log; }; then \
	  tail -20 build/curves/vdd.log; echo "supply sweep failed (signoff sim exit $$status)"; exit 1; \
	fi
	signoff sim signoff/top.toml startup --corner tt --samples 0 --out build/curves/startup \
	  > build/curves/startup.log 2>&1 || { tail -20 build/curves/startup.log; exit 1; }
	signoff sim signoff/presco.toml mcap --corner tt --samples 0 --schematic --out build/curves/mcap \
	  > build/curves/mcap.log 2>&1 || { tail -20 build/curves/mcap.log; exit 1; }
	$(CURVES) vdd build/curves/vdd doc/freq_vdd.png --run "$(RUN_LABEL)"
	$(CURVES) startup build/curves/startup/spec/startup/tt doc/startup.png --run "$(RUN_LABEL)"
	$(CURVES) idd build/curves/vdd/spec/osc/tt_temp_27.0_vdd_3.3 doc/idd.png --run "$(RUN_LABEL)"
	$(CURVES) mismatch $(SPEC_RUN) doc/freq_mismatch.png --run "$(SPEC_LABEL)"
	$(CURVES) cv build/curves/mcap/spec/mcap/tt/run.log $(SPEC_RUN) doc/mcap_cv.png \
	  --run "$(CV_LABEL)" --spec-run "$(SPEC_LABEL)"

# Layout pictures in doc/, drawn by KLayout from the GDS that make layout writes.
pictures: layout
	klayout -b -r layout/png.py -rd out=doc/layout_sce.png \
	  -rd gds=build/layout/presco_sce_core.gds,build/layout/presco_sce_amp.gds
	@for cell in ota_lin ota_nl mcap comp interp sce_cap; do \
	  klayout -b -r layout/png.py -rd out=doc/layout_$$cell.png -rd gds=build/layout/presco_$$cell.gds \
	    -rd size=1000x640 || exit 1; \
	done
	klayout -b -r layout/png.py -rd out=doc/layout_mirror.png -rd gds=build/layout/presco_mirror.gds \
	  -rd size=900x600
	klayout -b -r layout/png.py -rd out=doc/layout_top.png -rd gds=build/layout/presco_top.gds \
	  -rd size=1100x700

curves-sweep:
	$(CURVES) sweep $(SWEEP_CSV) doc/freq_temp.png --run "$(SWEEP_LABEL)"

clean:
	rm -rf build

# Each script writes the GDS that its own `gds write` lines name. They run together, when any
# script changes (a patched script is newer than the stamp), in the order of LAYOUTS.
layout: $(LAYOUT_DONE)
$(LAYOUT_DONE): $(LAYOUTS) layout/draw.tcl layout/extract_flat.tcl
	@mkdir -p build/layout
	@for script in $(LAYOUTS); do \
	  name=$$(basename $$script .tcl); \
	  echo "magic $$script"; \
	  ( cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	      ../../$$script > $$name.log 2>&1 ) || { tail -20 build/layout/$$name.log; exit 1; }; \
	  for gds in $$(sed -n 's/^gds write \([^ ]*\.gds\).*/\1/p' $$script); do \
	    test -s build/layout/$$gds || { echo "magic wrote no $$gds"; tail -20 build/layout/$$name.log; exit 1; }; \
	  done; \
	done
	@touch $@
