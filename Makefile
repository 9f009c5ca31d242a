PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bootstrap ota comparator bias clkgen ladder mdac1_core capsw15 capsw3
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

.PHONY: all netlists rtl test adc clean layout extracted flow

all: netlists rtl layout extracted

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for a subcircuit line.
# xschem 3.4.7 writes no parameters on the top .subckt line, so a cell's parameters and their
# defaults are taken from the template line of its schematic's K block and appended there.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }
	@parameters=$$(sed -n 's/^template="\(.*\)"}\{0,1\}$$/\1/p' $<); \
	if [ -n "$$parameters" ]; then sed -i "s/^\.subckt $* .*/& $$parameters/" $@; fi

# Magic writes build/layout/mdac1_core.gds and the device cells beside it. It exits 0 after a
# script error, so the target checks that the layout is there.
layout:
	@rm -f build/layout/mdac1_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mdac1_core.tcl </dev/null
	@test -s build/layout/mdac1_core.gds || { echo "no layout in build/layout"; exit 1; }

# Magic's extraction of the core, as signoff extract writes it, with each set of parallel
# fingers as one instance. Drawn finger by finger, the core has 273 transistors where its
# schematic has 121, which made a stage-1 transfer run 1.7 times as long.
extracted: netlists layout
	signoff extract signoff/mdac1_core.toml mdac1_core -D core_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/mdac1_core.spice build/layout/mdac1_core.spice

rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/engine rtl/*.sv

# the engine's OpenROAD flow, with its results in build/flow
flow:
	bash flow/run.sh

adc: all
	signoff sim signoff/adc.toml adc --corner tt --samples 0

# The other configurations are short and run beside the converter's, each into its own log,
# which is printed after the converter's verdict.
OTHER_CONFIGS := $(filter-out signoff/adc.toml %.limits.toml,$(CONFIGS))

test: all
	$(PYTHON) -m pytest -q tests
	@status=0; pids=; \
	for config in $(OTHER_CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; done; \
	signoff run signoff/adc.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	$(PYTHON) benches/run_times.py build/signoff/adc $(OTHER_CONFIGS:signoff/%.toml=build/signoff/%) || status=1; \
	echo "pending list (signoff/pending):"; cat signoff/pending || status=1; \
	exit $$status

# The datasheet's curves, from the run folders that make test leaves. The model's curves convert
# 2^24 samples twice and take about a minute.
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py build/signoff/adc/spec
	$(PYTHON) doc/model_plots.py build/signoff/adc/spec/model/tt

clean:
	rm -rf build

# The crossings run outside CI, each bench at every crossing in turn and three benches at a
# time. A bench's runs share one folder under build/signoff, so its corners never overlap.
# Each corner is NAME:TEMP. The temperature is given again with --at, because a row's own
# list of temperatures would otherwise replace the corner's and start one run for each.
CROSSING_CORNERS := ss_hot:85 ff_low:85 ss_passives_low:-40 ff_passives_high:85
# the back-end settling deck also runs at the locked slow corner, cold, where no bench of CI runs it
BACKEND_CORNERS := $(CROSSING_CORNERS) ss:-40
CROSSING_NAMES := $(foreach corner,$(BACKEND_CORNERS),$(firstword $(subst :, ,$(corner))))
# longest first, since make starts them in this order
CROSSING_BENCHES := adc s1 model settle backend_settle loop startup comparator clkgen bootstrap flash noise

# The stage-1 transfer, the converter and the model are long, and run only at the low supply and
# 85 C, where the edge of phi2 moved the stage-1 residue most and gm is lowest.
LOW_SUPPLY_CORNERS := ss_hot:85 ff_low:85
crossing-s1 crossing-adc crossing-model: CROSSING_PAIRS = $(LOW_SUPPLY_CORNERS)
crossing-backend_settle: CROSSING_PAIRS = $(BACKEND_CORNERS)
crossing-%: CROSSING_PAIRS ?= $(CROSSING_CORNERS)

.PHONY: crossings

crossings: netlists layout
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@status=0; $(MAKE) --no-print-directory -k -j4 $(CROSSING_BENCHES:%=crossing-%) crossing-core || status=1; \
		cat build/crossings/*/*.figures > build/crossings/figures.txt; \
		cat build/crossings/figures.txt; \
		$(PYTHON) crossings/record.py build/crossings doc/crossings_figures.rst $(CROSSING_NAMES) || status=1; exit $$status

crossing-core: CROSSING_CONFIG = crossings/mdac1_core_crossings.toml
crossing-%: CROSSING_CONFIG ?= crossings/adc_crossings.toml

# a run that fails leaves its log and no figures, and fails the target after the others
crossing-%:
	@status=0; name=$$(basename $(CROSSING_CONFIG) .toml); \
	for pair in $(CROSSING_PAIRS); do \
		corner=$${pair%%:*}; temp=$${pair#*:}; \
		mkdir -p build/crossings/$$corner; \
		log=build/crossings/$$corner/$*.log; \
		if signoff sim $(CROSSING_CONFIG) $* --corner $$corner --at temp=$$temp --samples 0 > $$log 2>&1; then \
			grep "^$* $$corner[ :]" $$log > build/crossings/$$corner/$*.figures || status=1; \
		else \
			echo "$* $$corner: FAILED, see $$log" > build/crossings/$$corner/$*.figures; status=1; \
		fi; \
		rm -rf build/crossings/$$corner/$*.runs; \
		cp -r build/signoff/$$name.sim.$*/spec/$* build/crossings/$$corner/$*.runs 2>/dev/null; \
	done; exit $$status
