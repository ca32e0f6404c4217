PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout layout-png wiring test unit signoff demo clean

all: netlists layout

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist is checked for its subcircuit.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; cat build/xschem/$*.log; rm -f $@; exit 1; }

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/amp1.gds build/layout/int1.gds build/layout/int1.spice

# Magic reads commands from stdin after its script, so stdin is closed.
build/layout/amp1.gds: layout/amp1.tcl layout/procs.tcl
	rm -rf build/layout
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/amp1.tcl </dev/null >build/amp1_layout.log 2>&1
	@test -s $@ || { echo "Magic wrote no amp1.gds"; cat build/amp1_layout.log; exit 1; }

# int1 places amp1 from its GDS
build/layout/int1.gds: layout/int1.tcl layout/procs.tcl build/layout/amp1.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl </dev/null >build/int1_layout.log 2>&1
	@test -s $@ || { echo "Magic wrote no int1.gds"; cat build/int1_layout.log; exit 1; }

# The simulation netlist of int1, flat, parallel fingers joined; signoff checks it against the
# schematic.
build/layout/int1.spice: layout/int1_extract.tcl layout/merge_fingers.py build/layout/int1.gds
	rm -f $@ build/layout/int1.flat.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/int1_extract.tcl </dev/null >../int1_extract.log 2>&1
	@grep -q '^\.subckt int1_flat ' build/layout/int1.flat.spice || { echo "Magic wrote no int1 netlist"; cat build/int1_extract.log; exit 1; }
	python3 layout/merge_fingers.py build/layout/int1.flat.spice build/layout/int1.joined.spice
	sed 's/^\.subckt int1_flat /.subckt int1 /' build/layout/int1.joined.spice >$@

# the datasheet's plots, from the last sign-off run
.PHONY: datasheet-plots
datasheet-plots:
	python3 doc/plots.py --run build/signoff/ibads --out doc

layout-png: build/layout/amp1.gds build/layout/int1.gds
	klayout -zz -r layout/amp1_png.py -rd gds=build/layout/amp1.gds -rd png=doc/amp1_layout.png
	klayout -zz -r layout/amp1_png.py -rd gds=build/layout/int1.gds -rd png=doc/int1_layout.png

# Wiring capacitance of the drawn first integrator by net, from its extraction
wiring: build/layout/int1.spice
	python3 layout/wiring.py build/layout/int1.flat.spice

unit:
	python3 -m pytest -q tests

# The drawn core's short run goes beside the long one; its log is printed when both are done.
signoff: netlists layout
	signoff run signoff/int1.toml >build/int1-signoff.log 2>&1 & drawn=$$!; \
	signoff run signoff/ibads.toml; whole=$$?; \
	wait $$drawn; core=$$?; cat build/int1-signoff.log; \
	[ $$whole -eq 0 ] && [ $$core -eq 0 ]

test: netlists unit signoff

# Both half-scale points at the typical corner; each prints its bitstream mean.
demo: netlists
	signoff sim signoff/ibads.toml modulator --corner tt --at vin=-0.4,0.4 --out build/signoff/demo

clean:
	rm -rf build

# DECIMATOR
# Bench and reset test in Icarus, then the stock OpenROAD flow on sky130hd (4 cores, about
# 2 minutes); each prints the figures that its bench gives the sign-off.
.PHONY: decimator decimator-flow

decimator:
	python3 benches/decimator/run_bench.py build/decimator

decimator-flow:
	python3 flow/run_flow.py build/decimator-flow

# RECORDED SWEEPS
# Longer than CI allows; their results are recorded in the README, misses too.
.PHONY: sweeps modulator-sweep settle-sweep mean-mismatch startup-checks ratio-samples ratio-cm-sweep

sweeps: modulator-sweep settle-sweep mean-mismatch startup-checks ratio-samples ratio-cm-sweep

# Own modulator rows at the points CI leaves out: 0.9 of full scale at every corner, range B at
# both ends of the input common-mode range at both extreme corners.
modulator-sweep: netlists layout
	signoff run sweeps/modulator.toml --out build/signoff/sweep-modulator -j 8

# Both ranges' left-plate settling at input common modes of 0.6, 0.8 and 1.2 V, every corner.
settle-sweep: netlists
	signoff sim signoff/ibads.toml settle --corner tt,ss_cold,ff_hot --at vcm=0.6,0.8,1.2 \
	  --out build/signoff/sweep-settle -j 2

# Sixteen mismatch samples of the modulator at tt, zero input: the random offset.
mean-mismatch: netlists layout
	signoff sim sweeps/mean_mismatch.toml modulator --out build/signoff/sweep-mean-mismatch -j 8

# Trim step, reach and trimmed ratio over 30 mismatch samples at tt, extracted first integrator.
ratio-samples: netlists layout
	signoff sim sweeps/ratio_samples.toml ratio --out build/signoff/sweep-ratio-samples -j 2

# Both ranges by charge transfer at code 16, input common modes 0.6, 0.8 and 1.2 V, every
# corner: what the capacitance-only ratio bench cannot see.
ratio-cm-sweep: netlists layout
	signoff sim sweeps/ratio_cm.toml ratio_transfer --corner tt,ss_cold,ff_hot --at vcm=0.6,0.8,1.2 \
	  --out build/signoff/sweep-ratio-cm -j 3

# Start-up with every summing node pulled to 0 V or to VDD through the ramp (ss_cold), and a hold
# with 1 nA drawn from every summing node, a hundred times the junction leakage estimate (ff_hot).
startup-checks: netlists layout
	-signoff sim signoff/ibads.toml modulator --corner ss_cold --at rangeb=0 --at vin=0.4 \
	  --at preseton=1 --at presetv=0,1 --out build/signoff/sweep-preset -j 2
	signoff sim signoff/ibads.toml modulator --corner ff_hot --at rangeb=0 --at vin=0.4 \
	  --at ileak=1n --out build/signoff/sweep-leak -j 1

# Each block's shortest bench at the corner crossings (slow and cold at 1.98 V, fast and hot at
# 1.62 V, passives against transistors), held to the project's rows on those benches.
.PHONY: crossings
crossings: netlists layout
	signoff run sweeps/crossings.toml --out build/signoff/crossings -j 2
