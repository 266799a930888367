PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists logic test resonator clean

all: netlists logic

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
