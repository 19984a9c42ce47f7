# ikabb build: netlists from the xschem leaf cells, the typical benches, and the tests

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac thd noise supply loop crest_step function switch_ron headroom fullscale

.PHONY: all netlists layout typical crossings unit signoff test clean

all: netlists typical

netlists: $(NETLISTS)

# the core's schematic is typed out by its script
xschem/ccii1_core.sch: xschem/ccii1_core.py xschem/schematic.py
	cd xschem && python3 ccii1_core.py

# so is zout's
xschem/zout.sch: xschem/zout.py xschem/schematic.py
	cd xschem && python3 zout.py

# so is the bias cell's, which copies the core's unit and cascode sizes
xschem/bias.sch: xschem/bias.py xschem/schematic.py xschem/ccii1_core.py xschem/zout.py
	cd xschem && python3 bias.py

# xschem comments out the top cell's .subckt lines, so they are restored here for plain ngspice runs
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice > $@
	@rm -f build/netlist/$*.raw.spice

# the drawn core from its Magic script; Magic exits without writing the GDS if the script stops
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: layout/ccii1_core.tcl
	@rm -f build/layout/ccii1_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ccii1_core.tcl < /dev/null
	@test -s build/layout/ccii1_core.gds

# every bench once at the typical corner, as while designing
typical: netlists
	@set -e; for bench in $(BENCHES); do signoff sim signoff/ikabb.toml $$bench --corner tt --samples 0; done

# the shortest benches at the crossings of the specified ranges, outside CI; see doc/crossings.md.
# The corner's two extremes are then run under 10 mismatch samples: the highest at ss, 1.62 V,
# -40 C with low RC, and the lowest at ff_hot_high_rc.
CROSSINGS := slow_hot_fast_passives fast_cold_slow_passives fast_hot_low_supply slow_hot_slow_passives low_rc_cold high_rc_hot slow_cold_fast_passives_low_supply
crossings: netlists
	@set -e; for corner in $(CROSSINGS); do for bench in ac loop crest_step switch_ron; do \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0; done; done
	signoff sim signoff/ikabb.toml ac --corner ss_cold_low_rc --at vdd=1.62 --samples 10 --out build/signoff/crossings.mismatch.high
	signoff sim signoff/ikabb.toml ac --corner ff_hot_high_rc --samples 10 --out build/signoff/crossings.mismatch.low

.PHONY: datasheet

# the datasheet's plots and figures table from their own runs, outside CI; needs matplotlib
datasheet: netlists
	python3 doc/datasheet_plots.py

unit:
	python3 -m pytest -q tests

# the control decode: its testbench and power-up test, then the stock OpenROAD flow
.PHONY: logic flow
logic:
	@tb/run.sh

flow:
	@flow/run.sh

# the whole sign-off on each configuration; only SIGNOFF PASS is signed off
signoff: netlists layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: unit signoff

clean:
	rm -rf build

# the model's full gain and range sweep at every corner and its noise against the noise bench, outside CI;
# results and failures go to doc/model_sweep.md
.PHONY: model-sweep
model-sweep: netlists
	python3 -m ikabb.model_bench sweep
