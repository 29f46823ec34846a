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

# Front-end layout: Magic draws both cells, then the resistor layers that
# Magic leaves out are added to the GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_GDS := $(BUILD)/layout/reg_amp.gds $(BUILD)/layout/input_stage.gds

.PHONY: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/frontend.tcl layout/gds_fixup.py
	@rm -rf $(BUILD)/layout/mag && mkdir -p $(BUILD)/layout/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frontend.tcl $(abspath $(BUILD)/layout/mag) > $(BUILD)/layout/magic.log 2>&1
	mv $(BUILD)/layout/mag/*.gds $(BUILD)/layout/
	$(PYTHON_EXE) layout/gds_fixup.py $(BUILD)/layout/reg_amp.gds ra_rz:rppd
	$(PYTHON_EXE) layout/gds_fixup.py $(BUILD)/layout/input_stage.gds is_rf:rhigh is_rcb:rppd

# Pictures of the drawn cells for the design notes
.PHONY: plot

plot: doc/reg_amp_layout.png doc/input_stage_layout.png

doc/%_layout.png: $(BUILD)/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 1400
