PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test unit signoff demo clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist is checked for its subcircuit.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; cat build/xschem/$*.log; rm -f $@; exit 1; }

unit:
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/ibads.toml

test: netlists unit signoff

# Both half-scale points at the typical corner; each prints its bitstream mean.
demo: netlists
	signoff sim signoff/ibads.toml modulator --corner tt --at vin=-0.4,0.4 --out build/signoff/demo

clean:
	rm -rf build
