# fujin-tally build and checks

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

BUILD := build
KIT := $(PDK_ROOT)/ihp-sg13g2
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
RTL := rtl/conversion_control.sv
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all kit netlists rtl model model-smoke unit channel test test-flow-reader flow crossings overload clean

all: netlists rtl model layout

kit:
	@[ -d "$(KIT)" ] || { echo "missing kit: $(KIT) (set PDK_ROOT)"; exit 1; }
	@[ -f "$(XSCHEMRC)" ] || { echo "missing xschem setup of the kit: $(XSCHEMRC)"; exit 1; }

netlists: $(NETLISTS)

$(XSCHEMRC): | kit

# xschem writes the top level as a comment, so the .subckt lines are restored.
# It also skips lines that it cannot read and still exits 0, so the schematic
# is saved back and every line of the source must reappear there.
$(BUILD)/xschem/%.spice: xschem/%.sch $(XSCHEMRC) | kit
	@mkdir -p $(@D) $${HOME:-/root}/.xschem
	@cd $(@D) && $(XSCHEM) -o $(abspath $(@D)) -N $(@F) $(abspath $<) > $*.log 2>&1 \
	  || { cat $*.log; echo "$<: netlisting failed"; exit 1; }
	@cd $(@D) && $(XSCHEM) --command 'xschem saveas $(abspath $(@D))/$*.resaved.sch schematic; exit' $(abspath $<) \
	  >> $*.log 2>&1 || { cat $*.log; echo "$<: resave failed"; exit 1; }
	@unread=$$(comm -23 <(grep -v '^v {' $< | sort) <(sort $(BUILD)/xschem/$*.resaved.sch)); \
	  if [ -n "$$unread" ]; then echo "$<: lines that xschem did not read:"; echo "$$unread"; rm -f $@; exit 1; fi
	@sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { cat $(BUILD)/xschem/$*.log; echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@echo "netlisted $<"

rtl: $(BUILD)/rtl/conversion_control.vvp

$(BUILD)/rtl/conversion_control.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Real-number model under the conversion control
MODEL := model/channel_model.sv model/sweep_tb.sv

model: $(BUILD)/model/sweep.vvp

$(BUILD)/model/sweep.vvp: $(MODEL) $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# A few conversions of the model, each against the code it predicts
model-smoke: $(BUILD)/model/sweep.vvp
	vvp -n $< +stimulus=tests/cases/model_smoke.txt +out=$(BUILD)/model/smoke.txt > $(BUILD)/model/smoke.log
	@awk 'NF != 9 { bad = 1 } $$6 - $$8 > 1 || $$8 - $$6 > 1 { bad = 1; print "off prediction:", $$0 } END { exit bad || NR != 8 }' \
	  $(BUILD)/model/smoke.txt || { cat $(BUILD)/model/smoke.log; echo "model smoke test failed"; exit 1; }
	@echo "model smoke test: 8 conversions within one count of the prediction"

# Tests of the model bench's measurements and of the model's parameter file
unit: model-smoke
	python3 -m unittest discover -s model -p 'test_*.py'

channel: all
	signoff sim signoff/channel.toml channel --corner typ

# Every configuration is run whole, and the target fails if any of them fails
test: all unit test-flow-reader
	@failed=""; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

# Stock OpenROAD flow of the conversion control, with OpenSTA at slow and fast
flow:
	flow/run.sh

test-flow-reader:
	tclsh tests/flow/figures_test.tcl

# Runs outside CI, each bench at each crossing of the corners, one bench a job
# (make -j3 crossings). Results stay in build/offline.
OFFLINE := offline/offline.toml
CROSSING_BENCHES := bandwidth regulation_loop integrator_loop servo_loop disc_offset disc_loop trigger hit_timing gain_code psrr startup
CROSSING_CORNERS := slow_cold fast_hot_low slow_bcs fast_wcs

crossings: $(patsubst %,$(BUILD)/offline/crossing_%.txt,$(CROSSING_BENCHES))
	@cat $^

$(BUILD)/offline/crossing_%.txt: all
	@mkdir -p $(@D)
	@rm -f $@.part; for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(OFFLINE) $* --corner $$corner >> $@.part 2>&1 || echo "$* $$corner: signoff sim failed" >> $@.part; \
	done; mv $@.part $@

overload: all
	@mkdir -p $(BUILD)/offline
	signoff sim $(OFFLINE) overload --corner typ 2>&1 | tee $(BUILD)/offline/overload.txt

clean:
	rm -rf $(BUILD)

# Front-end layout: Magic draws both cells, then the resistor layers that
# Magic leaves out are added to the GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_GDS := $(BUILD)/layout/reg_amp.gds $(BUILD)/layout/input_stage.gds
LAYOUT_SPICE := $(BUILD)/layout/reg_amp_merged.spice $(BUILD)/layout/input_stage_merged.spice

.PHONY: layout

layout: $(LAYOUT_GDS) $(LAYOUT_SPICE)

$(LAYOUT_GDS) &: layout/frontend.tcl layout/gds_fixup.py
	@rm -rf $(BUILD)/layout/mag && mkdir -p $(BUILD)/layout/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frontend.tcl $(abspath $(BUILD)/layout/mag) > $(BUILD)/layout/magic.log 2>&1
	mv $(BUILD)/layout/mag/*.gds $(BUILD)/layout/
	$(PYTHON_EXE) layout/gds_fixup.py $(BUILD)/layout/reg_amp.gds ra_rz:rppd
	$(PYTHON_EXE) layout/gds_fixup.py $(BUILD)/layout/input_stage.gds is_rb:rppd is_rcb:rppd

# The netlists that the channel simulates, with the fingers of each array merged
$(LAYOUT_SPICE) &: $(LAYOUT_GDS) layout/extract.tcl $(BUILD)/xschem/reg_amp.spice $(BUILD)/xschem/input_stage.spice
	@rm -f $(LAYOUT_SPICE)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl $(abspath $(BUILD)/layout) $(abspath $(BUILD)/xschem) > $(BUILD)/layout/extract.log 2>&1
	@for netlist in $(LAYOUT_SPICE); do \
	  grep -q '^\.ends' $$netlist 2>/dev/null || { cat $(BUILD)/layout/extract.log; echo "extraction failed: $$netlist"; exit 1; }; \
	done

# Pictures of the drawn cells for the design notes
.PHONY: plot datasheet results

plot: doc/reg_amp_layout.png doc/input_stage_layout.png

doc/%_layout.png: $(BUILD)/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 1400

# Datasheet curves from the run folders of a whole signoff run of the channel
# (make datasheet RUN=path/to/build/signoff/channel/spec). matplotlib is
# installed here, in a virtual environment of its own.
RUN ?= $(BUILD)/signoff/channel/spec
PLOTENV := $(BUILD)/plotenv

$(PLOTENV)/bin/python:
	python3 -m venv $(PLOTENV)
	$(PLOTENV)/bin/pip install -q matplotlib

datasheet: $(PLOTENV)/bin/python plot
	$(PLOTENV)/bin/python doc/datasheet_plots.py $(RUN) doc

# Results tables of the README and the datasheet, written between their
# markers from the report and run folders of a whole signoff run of the channel
RESULTS_RUN ?= $(BUILD)/signoff/channel

results:
	python3 doc/results.py $(RESULTS_RUN)
