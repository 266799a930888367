PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists logic test resonator clean

all: netlists logic layout

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

clean:
	rm -rf $(BUILD)

logic: $(BUILD)/logic/rake_cal

# d_cosim loads the compiled logic by a lower-case name with no extension
$(BUILD)/logic/rake_cal: rtl/rake_cal.sv rtl/rake_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s rake_cal_cosim -o $@ $^

test: all
	python3 -m pytest -q -p no:cacheprovider tests

resonator: all
	signoff sim signoff/rake_tune.toml resonator --corner tt --samples 0

# outside CI: each block's shortest bench once at the crossings of the ranges
CROSSINGS := cross_ss_cold,cross_ff_hot,cross_ss_rc_low,cross_ff_rc_high
CROSSING_BENCHES := follower_loop buffer_loop vlp_buffer_loop comparator startup inductor

.PHONY: crossings

crossings: netlists layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 --out $(BUILD)/crossings

# outside CI: calibration and gain at both ends of supply and temperature, 12 runs of the whole circuit
ENDS := tt,ss_hot,ff_cold

.PHONY: ends

ends: all
	signoff sim benches/crossings.toml resonator_ends --corner $(ENDS) --at vdd=1.62,1.98 --at temp=-40,125 -j 2 --out $(BUILD)/ends

# rake_core drawn by Magic from the follower and ladder netlists
LAYOUT := $(BUILD)/layout

.PHONY: layout

layout: $(LAYOUT)/rake_core.gds

$(LAYOUT)/rake_core_units.tcl $(LAYOUT)/rake_core.spice &: layout/rake_core_plan.py spice/rake_core.spice $(BUILD)/xschem/rake_follower.spice $(BUILD)/xschem/rake_ladder.spice
	python3 layout/rake_core_plan.py $(BUILD)/xschem spice/rake_core.spice $(LAYOUT)

$(LAYOUT)/rake_core.gds: layout/rake_core.tcl $(LAYOUT)/rake_core_units.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/rake_core.tcl
	@test -s $@

# rake_cal through the stock OpenROAD flow, into build/flow
.PHONY: flow

flow:
	python3 -m rake.flow
