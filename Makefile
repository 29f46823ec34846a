# fujin-tally build and checks

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
RTL := rtl/conversion_control.sv
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists rtl channel test clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem writes the top level as a comment, so the .subckt lines are restored
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/root}/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o $(abspath $(@D)) -N $(@F) $< > $(BUILD)/xschem/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; exit 1; }

rtl: $(BUILD)/rtl/conversion_control.vvp

$(BUILD)/rtl/conversion_control.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

channel: all
	signoff sim signoff/channel.toml channel --corner typ

test: all
	signoff run signoff/channel.toml

clean:
	rm -rf $(BUILD)
