PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bootstrap ota comparator bias clkgen ladder mdac1_core capsw15 capsw3
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

.PHONY: all netlists rtl test adc clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for a subcircuit line
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/engine rtl/*.sv

adc: all
	signoff sim signoff/adc.toml adc --corner tt --samples 0

test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; done

clean:
	rm -rf build
