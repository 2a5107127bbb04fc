PDK_ROOT ?= /opt/pdk
# A PDK left in the environment by another kit (sky130A) would load the wrong rc file.
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# The variable is top_is_subckt. Without it the .subckt and .ends lines come out commented.
# Cores for the recorded runs outside CI
JOBS ?= 4

XSCHEM ?= xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

NETLIST_DIR := build/netlist
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
# The high band's amplifier is not drawn in the core yet, so the core's LVS schematic leaves it out.
CORE_CELLS := $(filter-out lna_amp_hb,$(CELLS))

# The *.limits.toml files are included by the configurations, never run alone.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Each band's crossing configuration, crossings/CONFIG_crossings.toml, includes the corners of
# crossings/corners.toml and that band's configuration in signoff/.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' crossings/corners.toml)
CROSSING_RUNS := lna:held lna:whole lna:startup lna_hb:held_hb lna_hb:lowloss_hb lna_hb:startup_hb
BLOCKER_CORNERS := typical slow_cold
ESD_CORNERS := typical slow_hot

.PHONY: netlists gds layout-png typical test model-verilator codes crossings $(CROSSINGS:%=crossing-%) \
  linearity twotone blockers $(BLOCKER_CORNERS:%=blockers-%) esd $(ESD_CORNERS:%=esd-%) curves \
  datasheet mismatch coils clean
.DELETE_ON_ERROR:

# NETLISTS
netlists: $(NETLIST_DIR)/lna_core.spice $(CELLS:%=$(NETLIST_DIR)/%.spice)

# The core's schematic for signoff: the leaf netlists, then the hand-written core.
$(NETLIST_DIR)/lna_core.spice: $(CORE_CELLS:%=$(NETLIST_DIR)/%.spice) cells/lna_core.spice
	cat $^ > $@

# xschem exits 1 without a netlist when HOME/.xschem cannot be created, as on CI.
$(NETLIST_DIR)/%.spice: xschem/%.sch
	mkdir -p $$HOME/.xschem $(@D)
	$(XSCHEM) -o $(@D) -N $(@F) $<
	grep -q '^\.subckt $* ' $@

# LAYOUT
# Magic runs in build/layout, where it leaves its .mag files. It reads stdin after the script,
# so /dev/null ends it there; a Tcl error shows as a missing completion line in the log.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout
GDS := build/gds/lna_core.gds

gds: $(GDS)

$(GDS): $(wildcard layout/*.tcl)
	rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR) $(@D)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl \
	  < /dev/null > magic.log 2>&1
	grep -q '^layout written' $(LAYOUT_DIR)/magic.log || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$@

# The committed picture of the layout
layout-png: $(GDS)
	klayout -zz -r layout/png.py -rd gds=$(GDS) -rd png=doc/lna_core_layout.png -rd size=700

# MAIN JOB AT TYPICAL
typical: netlists gds
	signoff sim signoff/lna.toml whole --corner typical
	signoff sim signoff/lna.toml held --corner typical

# TESTS
test: netlists gds
	python3 -m unittest discover -s tests -v
	status=0; \
	if [ -z "$(CONFIGS)" ]; then echo "no configuration in signoff/"; status=1; fi; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# MODEL IN VERILATOR
# The testbench and the measuring top on the hand-made parameters. Verilator stops on any lint
# warning, and a warning from the C++ compiler fails the target too.
VERILATOR_DIR := build/model-verilator
MODEL_PARAMS := tests/cases/model_params.txt
# Every delay in the model and its benches is positive, which Verilator 5.046 must be told
# (ZERODLY). Debian's 5.032 has no such option and does not ask.
VERILATOR_ZERO_DELAY := $(shell verilator --no-sched-zero-delay --version > /dev/null 2>&1 && \
  echo --no-sched-zero-delay)
VERILATOR_FLAGS := --binary -Wall $(VERILATOR_ZERO_DELAY) --build-jobs 2

model-verilator:
	rm -rf $(VERILATOR_DIR) && mkdir -p $(VERILATOR_DIR)
	for top in lna_tb lna_measure; do \
	  verilator $(VERILATOR_FLAGS) --top-module $$top --Mdir $(VERILATOR_DIR)/$$top model/lna.sv \
	    model/$$top.sv > $(VERILATOR_DIR)/$$top.build.log 2>&1; status=$$?; \
	  if [ $$status -ne 0 ] || grep -qi warning $(VERILATOR_DIR)/$$top.build.log; then \
	    cat $(VERILATOR_DIR)/$$top.build.log; echo "model-verilator: $$top did not build cleanly"; exit 1; \
	  fi; \
	done
	$(VERILATOR_DIR)/lna_tb/Vlna_tb +lna_params=$(MODEL_PARAMS) > $(VERILATOR_DIR)/lna_tb.log 2>&1; \
	  status=$$?; cat $(VERILATOR_DIR)/lna_tb.log; \
	  [ $$status -eq 0 ] && grep -q '^failures = 0$$' $(VERILATOR_DIR)/lna_tb.log
	$(VERILATOR_DIR)/lna_measure/Vlna_measure +lna_params=$(MODEL_PARAMS) +code=8 \
	  > $(VERILATOR_DIR)/lna_measure.log 2>&1; status=$$?; cat $(VERILATOR_DIR)/lna_measure.log; \
	  [ $$status -eq 0 ] && grep -q '^iip3_dbm = ' $(VERILATOR_DIR)/lna_measure.log

# ALL 16 CODES FOR EACH MISMATCH SAMPLE, OUTSIDE CI
# Both bands, each corner's figures kept in runs/ (codes_CORNER and codes_hb_CORNER), failures
# too. The process ends take 60 samples, since the trim must reach 14 dB on every sample there.
CODES_SAMPLES := typical:20 slow_cold:60 fast_hot:60
CODES_RUNS := lna:codes lna_hb:codes_hb

codes: netlists gds
	mkdir -p runs
	for run in $(CODES_RUNS); do \
	  config=$${run%%:*}; bench=$${run##*:}; \
	  for entry in $(CODES_SAMPLES); do \
	    corner=$${entry%%:*}; samples=$${entry##*:}; out=build/codes/$${bench}_$$corner; rm -rf $$out; \
	    signoff sim signoff/$$config.toml $$bench --corner $$corner --samples $$samples -j $(JOBS) \
	      --out $$out > runs/$${bench}_$$corner.log 2>&1; \
	    echo "sample,figure,value" > runs/$${bench}_$$corner.csv; \
	    for sample in $$out/spec/$$bench/*/; do \
	      awk -v sample=$$(basename $$sample) -F' = ' 'NF == 2 {print sample "," $$1 "," $$2}' \
	        $$sample/command.log; \
	    done >> runs/$${bench}_$$corner.csv; \
	  done; \
	done

# HELD WITH MISMATCH OVER SUPPLY AND TEMPERATURE, OUTSIDE CI
# Each sample is trimmed at 27 C and 1.2 V, then held at both ends of the supply and of the
# temperature range, at each process end, in both bands. Three seeds give draws of their own,
# apart from CI's, and each band's figures at a corner go to one file with the seed beside them.
# benches/mismatch_summary.tcl then writes runs/mismatch_summary.txt: the spread at each process
# end and the drift of each sample's gain with its code held, from all the files in runs/.
MISMATCH_SAMPLES := 10
MISMATCH_SEEDS := 101 102 103
MISMATCH_CORNERS := slow_cold slow_hot fast_cold fast_hot
MISMATCH_RUNS := lna:held lna_hb:held_hb
MISMATCH_FIGURES := code s21_centre_db s21_min_db nf_max_db m1_headroom_v m2_headroom_v

mismatch: netlists gds
	mkdir -p runs
	status=0; \
	for run in $(MISMATCH_RUNS); do \
	  config=$${run%%:*}; bench=$${run##*:}; \
	  for corner in $(MISMATCH_CORNERS); do \
	    record=runs/mismatch_$${bench}_$$corner; : > $$record.log; \
	    echo "seed,run,figure,value" > $$record.csv; \
	    for seed in $(MISMATCH_SEEDS); do \
	      out=build/mismatch/$$bench/$$corner/$$seed; rm -rf $$out; \
	      signoff sim signoff/$$config.toml $$bench --corner $$corner --at vdd=1.14,1.26 \
	        --samples $(MISMATCH_SAMPLES) --seed $$seed -j $(JOBS) --out $$out \
	        >> $$record.log 2>&1; [ $$? -lt 2 ] || status=1; \
	      for sample in $$out/spec/$$bench/*/; do \
	        [ -f $$sample/command.log ] || { echo "no command.log in $$sample"; status=1; continue; }; \
	        awk -v seed=$$seed -v run=$$(basename $$sample) -v names="$(MISMATCH_FIGURES)" -F' = ' \
	          'BEGIN {split(names, list, " "); for (i in list) keep[list[i]] = 1} \
	           NF == 2 && ($$1 in keep) {print seed "," run "," $$1 "," $$2}' $$sample/command.log; \
	      done >> $$record.csv; \
	    done; \
	  done; \
	done; \
	if grep -q 'not measured\|runs failed' runs/mismatch_*.log; then status=1; fi; \
	tclsh benches/mismatch_summary.tcl runs > runs/mismatch_summary.txt || status=1; \
	cat runs/mismatch_summary.txt; exit $$status

# PI-MODEL COILS, OUTSIDE CI
# Both bands at every corner, one run folder each
COILS_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
COILS_RUNS := lna:coils lna_hb:coils_hb

coils: netlists gds
	mkdir -p runs
	status=0; \
	for run in $(COILS_RUNS); do \
	  config=$${run%%:*}; bench=$${run##*:}; out=build/coils/$$bench; rm -rf $$out; \
	  signoff sim signoff/$$config.toml $$bench --corner $$(echo $(COILS_CORNERS) | tr ' ' ,) \
	    -j $(JOBS) --out $$out > runs/$${bench}.log 2>&1 || status=1; \
	  for corner in $(COILS_CORNERS); do \
	    echo "figure,value" > runs/$${bench}_$$corner.csv; \
	    awk -F' = ' '/^[A-Za-z_][A-Za-z0-9_]* = [-+.0-9]/ {print $$1 "," $$2}' \
	      $$out/spec/$$bench/$$corner/command.log >> runs/$${bench}_$$corner.csv || status=1; \
	  done; \
	done; exit $$status

# CROSSINGS OF THE RANGES, OUTSIDE CI
# Several crossings at a time, each running its benches in turn on one core. Each crossing's
# figures and log are kept in runs/, failures too.
crossings: netlists gds
	mkdir -p runs
	$(MAKE) -j $(JOBS) -k $(CROSSINGS:%=crossing-%)

# signoff judges every row at a crossing, the typical-only ones too, and exits 1 on any miss.
# A miss is a finding to read in the log, so only a bench that gave no figure (not measured)
# or a configuration error (exit 2) fails the target. Figures are the "name = number" lines of
# each bench's own log: the deck's run.log or the command's command.log.
$(CROSSINGS:%=crossing-%): crossing-%:
	rm -rf build/crossings/$*
	status=0; : > runs/crossing_$*.log; echo "bench,figure,value" > runs/crossing_$*.csv; \
	for entry in $(CROSSING_RUNS); do \
	  config=$${entry%%:*}; bench=$${entry##*:}; \
	  signoff sim crossings/$${config}_crossings.toml $$bench --corner $* -j 1 \
	    --out build/crossings/$*/$$bench >> runs/crossing_$*.log 2>&1; [ $$? -lt 2 ] || status=1; \
	  run=build/crossings/$*/$$bench/spec/$$bench/$*; \
	  cat $$run/run.log $$run/command.log 2>/dev/null | \
	    awk -v bench=$$bench '/^[A-Za-z_][A-Za-z0-9_]* *= *[-+]?[.0-9]/ { \
	      split($$0, side, "="); name = side[1]; gsub(/ /, "", name); \
	      split(side[2], word, " "); print bench "," name "," word[1] }' >> runs/crossing_$*.csv; \
	done; \
	if grep -q 'not measured' runs/crossing_$*.log; then status=1; fi; exit $$status

# LINEARITY OF THE MODEL, OUTSIDE CI
# The model bench fits each corner's parameters in its own run folder, then the model's power
# and two-tone sweeps are recorded in runs/. A corner that fails is logged and the target fails.
LINEARITY_CORNERS := typical slow_cold slow_hot fast_cold fast_hot

linearity: netlists gds
	mkdir -p runs
	status=0; \
	for corner in $(LINEARITY_CORNERS); do \
	  rm -rf build/linearity/$$corner; \
	  signoff sim signoff/lna.toml model --corner $$corner -j 1 --out build/linearity/$$corner \
	    > runs/linearity_$$corner.log 2>&1 || status=1; \
	  tclsh model/linearity.tcl build/linearity/$$corner/spec/model/$$corner $$corner \
	    runs/linearity_$$corner.csv >> runs/linearity_$$corner.log 2>&1 || status=1; \
	done; exit $$status

# TWO TONES ON THE TRANSISTORS AT TYPICAL, OUTSIDE CI
# A check of the model's IIP3, which the model takes from a fit to a one-tone sweep.
twotone: netlists gds
	mkdir -p runs
	rm -rf build/twotone
	signoff sim signoff/lna.toml twotone --corner typical -j 1 --out build/twotone \
	  > runs/twotone_typical.log 2>&1; [ $$? -lt 2 ]
	echo "figure,value" > runs/twotone_typical.csv
	awk -F' = ' 'NF == 2 {print $$1 "," $$2}' build/twotone/spec/twotone/typical/command.log \
	  >> runs/twotone_typical.csv

# BLOCKERS AND THE ESD DIODES, OUTSIDE CI
# One run folder for each bench and corner, two corners at a time on one core each. Neither
# bench feeds a row, so signoff exits non-zero only when the bench failed, and that fails the
# target. Each corner's figures and log are kept in runs/, failures too; the blockers log ends
# with the levels that each search ran.
blockers: netlists gds
	mkdir -p runs
	$(MAKE) -j 2 -k $(BLOCKER_CORNERS:%=blockers-%)

esd: netlists gds
	mkdir -p runs
	$(MAKE) -j 2 -k $(ESD_CORNERS:%=esd-%)

$(BLOCKER_CORNERS:%=blockers-%) $(ESD_CORNERS:%=esd-%):
	bench=$(firstword $(subst -, ,$@)); corner=$(word 2,$(subst -, ,$@)); out=build/$$bench/$$corner; \
	rm -rf $$out; \
	signoff sim signoff/lna.toml $$bench --corner $$corner -j 1 --out $$out \
	  > runs/$${bench}_$$corner.log 2>&1; status=$$?; \
	run=$$out/spec/$$bench/$$corner; \
	for search in $$run/blockers_*.csv; do \
	  [ -f $$search ] && { echo "# $$(basename $$search)"; cat $$search; } >> runs/$${bench}_$$corner.log; \
	done; \
	echo "figure,value" > runs/$${bench}_$$corner.csv; \
	awk -F' = ' 'NF == 2 {print $$1 "," $$2}' $$run/command.log >> runs/$${bench}_$$corner.csv; \
	exit $$status

# CURVES FOR THE DATASHEET, OUTSIDE CI
# One bench at a time on one core. As for the crossings, a missed row is a finding and leaves
# its curves, so only a bench that gave no figure or a configuration error fails the target,
# and the recorder fails on any data file that is missing. runs/curves is replaced only once
# every bench has been recorded.
CURVE_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
CURVE_RUNS := $(CURVE_CORNERS:%=held:%) p1db:typical turn_on:typical

curves: netlists gds
	rm -rf build/curves && mkdir -p build/curves/csv
	for entry in $(CURVE_RUNS); do \
	  bench=$${entry%%:*}; corner=$${entry##*:}; out=build/curves/$${bench}_$$corner; \
	  signoff sim signoff/lna.toml $$bench --corner $$corner -j 1 --out $$out > $$out.log 2>&1; \
	  status=$$?; cat $$out.log; \
	  if [ $$status -ge 2 ] || grep -q 'not measured' $$out.log; then exit 1; fi; \
	  python3 benches/curves.py $$bench $$corner $$out/spec/$$bench/$$corner build/curves/csv || exit 1; \
	done
	rm -rf runs/curves && cp -r build/curves/csv runs/curves

# TOUCHSTONE FILES AT EVERY CORNER, OUTSIDE CI
# Two corners at a time, each bench on one core in its own run folder. The .s2p files are
# copied to build/touchstone, and a corner whose bench fails or misses a row fails the target.
TOUCHSTONE_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
.PHONY: touchstone $(TOUCHSTONE_CORNERS:%=touchstone-%)

touchstone: netlists gds
	rm -rf build/touchstone build/touchstone_runs && mkdir -p build/touchstone build/touchstone_runs
	$(MAKE) -j 2 -k $(TOUCHSTONE_CORNERS:%=touchstone-%)

$(TOUCHSTONE_CORNERS:%=touchstone-%): touchstone-%:
	signoff sim signoff/lna.toml touchstone --corner $* -j 1 --out build/touchstone_runs/$* \
	  > build/touchstone_runs/$*.log 2>&1; status=$$?; cat build/touchstone_runs/$*.log; exit $$status
	cp build/touchstone_runs/$*/spec/touchstone/$*/lna_top_$*.s2p build/touchstone/

# DATASHEET PLOTS, OUTSIDE CI
# The plots read only the committed curves and codes, so no simulation runs here.
VENV := build/venv
MATPLOTLIB_VERSION := 3.11.2

$(VENV)/matplotlib-$(MATPLOTLIB_VERSION):
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib==$(MATPLOTLIB_VERSION)
	touch $@

datasheet: layout-png $(VENV)/matplotlib-$(MATPLOTLIB_VERSION)
	$(VENV)/bin/python doc/plots.py

# CLEAN
clean:
	rm -rf build
