export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

BUILD := build
CELLS := necia_bias necia_dac necia_integrator necia_midrail necia_comparator
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists layout snapshots logic test-logic logic-bench flow-bench test check convert dc-inputs second-trial \
  crossings records model-records plots datasheet-plots datasheet test-plots clean

RTL := rtl/necia_ctrl.sv
LOGIC_TESTS := tb_ramp tb_search tb_reset
MODEL := model/necia_model.sv
IDEAL_BLOCKS := model/ideal_blocks.txt
LOGIC_MODELS := $(MODEL) tests/logic/search_model.sv

all: netlists layout logic

netlists: $(CELLS:%=$(BUILD)/spice/%.spice)

# drawn cells, one magic script each, run from the project's root
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/necia_*.tcl)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { echo "$@: not written, see $(@D)/$*.log" >&2; exit 1; }

# xschem comments out the top-level subckt lines, so they are restored here
$(BUILD)/spice/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@

# pictures of the drawn cells for the datasheet, written into doc/images
PYTHON_EXE ?= python3

snapshots: layout
	$(PYTHON_EXE) layout/snapshot.py

logic: $(BUILD)/logic/necia_ctrl_cosim.so

# vlnggen names its library after a .v source, so the .sv sources give a bare .so
$(BUILD)/logic/necia_ctrl_cosim.so: rtl/necia_ctrl_cosim.sv $(RTL)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath $^) > vlnggen.log 2>&1
	mv $(@D)/.so $@

test-logic: $(LOGIC_TESTS:%=$(BUILD)/logic-tests/%.log)

$(BUILD)/logic-tests/%.log: tests/logic/%.sv tests/logic/harness.svh $(LOGIC_MODELS) $(RTL) $(IDEAL_BLOCKS)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I tests/logic -o $(BUILD)/logic-tests/$* $(RTL) $(LOGIC_MODELS) $<
	vvp -n $(BUILD)/logic-tests/$* +params=$(IDEAL_BLOCKS) > $@.tmp
	mv $@.tmp $@
	@grep -qE '^failures = [0-9]+$$' $@ || { echo "$@: no failures figure" >&2; exit 1; }

# the wrapper in ngspice, with the library just built
$(BUILD)/logic-tests/cosim_pins.log: tests/logic/cosim_pins.sp spice/necia_ctrl.spice $(BUILD)/logic/necia_ctrl_cosim.so
	@mkdir -p $(@D)
	sed 's#$$ROOT#$(CURDIR)#g' spice/necia_ctrl.spice > $(@D)/necia_ctrl.spice
	cp tests/logic/cosim_pins.sp $(@D)/
	cd $(@D) && ngspice -b cosim_pins.sp > cosim_pins.log.tmp 2>&1
	mv $@.tmp $@

# figures of the logic bench: each test's failures, and the reset test's unknown outputs
logic-bench: $(LOGIC_TESTS:%=$(BUILD)/logic-tests/%.log) $(BUILD)/logic-tests/cosim_pins.log
	@for log in $^; do grep -E '^failures = [0-9]+$$' $$log || { echo "$$log: no failures figure" >&2; exit 1; }; done
	@grep -E '^unknown_outputs = [0-9]+$$' $(BUILD)/logic-tests/tb_reset.log || { echo "tb_reset printed no unknown_outputs" >&2; exit 1; }

# the logic through the stock OpenROAD flow from clean, into build/flow, and the figures of its reports
flow-bench:
	@sh flow/run.sh

test: test-logic
	for test in tests/measure/test_*.tcl; do tclsh $$test || exit 1; done

check:
	@mkdir -p $(HOME)/.xschem
	tclsh tests/check.tcl

IIN ?= 1.5e-8

# one conversion at the typical corner, through the sign-off tool's simulation of one bench
convert: all
	signoff sim signoff/necia.toml conversion --corner tt --at iin=$(IIN)

# runs kept out of CI, whose results are recorded in doc/runs.rst
OFFLINE := signoff/offline/necia_offline.toml
JOBS ?= 3

# conversions of dc inputs half an lsb inside codes between the test currents, at tt
DC_INPUTS := -1.765625e-8,-1.078125e-8,-4.21875e-9,2.34375e-9,8.90625e-9,1.796875e-8

dc-inputs: all
	signoff sim signoff/necia.toml conversion --corner tt --at iin=$(DC_INPUTS) -j $(JOBS) --out $(BUILD)/runs/dc-inputs

# each block's shortest bench at the crossings, and conversions where the dac sink sags most
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs

crossings: all
	signoff sim $(OFFLINE) iref_input bias_ratio bias_wakeup dac_current midrail_level integrator_ratio comparator_window wakeup \
	  --corner $(CROSSINGS) -j $(JOBS) --out $(BUILD)/runs/crossings
	signoff sim $(OFFLINE) conversion --corner ff_hot_low,ss_cold_high --at iin=-1.5e-8,0,1.5e-8 \
	  -j $(JOBS) --out $(BUILD)/runs/crossings-conversion

# trial 2 at code 96, a third of an lsb below the input, after the full-scale residue of trial 1
second-trial: all
	signoff sim $(OFFLINE) conversion --corner ss_cold --at iin=1.01e-8 -j 1 --out $(BUILD)/runs/second-trial

# transistor records for the datasheet's plots, each headed by its run, corner, figures and schematic cells
RECORDS := $(BUILD)/records
RECORD_IIN := 1.5e-8
CONVERSION_RUN := signoff sim $(OFFLINE) conversion_waves --corner tt --at iin=$(RECORD_IIN) -j 1 --out $(RECORDS)/conversion
WAKEUP_RUN := signoff sim $(OFFLINE) wakeup_waves --corner tt,ss_cold -j 2 --out $(RECORDS)/wakeup

# $(call record,LOG,RUN VARIABLE,WAVES,FIGURES PREFIX,CORNER,OUTPUT,EXTRA COMMENT)
# The cells simulated as schematics are read from the last line that signoff sim prints, so a
# change in its wording stops the target rather than leaving the plots without their netlist.
define record
	test -s $(3) || { echo "$(3): no waveforms" >&2; exit 1; }
	grep -q '^$(4): ' $(1) || { echo "$(1): no figures of $(4)" >&2; exit 1; }
	{ echo '# run = $($(2))'; echo '# corner = $(5)'; $(if $(7),echo '# $(7)';) \
	  sed -n 's/^$(4): /# figures = /p' $(1); \
	  sed -n -e 's/^Not a sign-off\. Schematic of \(.*\); runs in .*/# schematic = \1/p' \
	    -e 's/^Not a sign-off\. Configured netlists; runs in .*/# schematic = none/p' $(1); \
	  cat $(3); } > $(6).tmp
	grep -q '^# schematic = ' $(6).tmp || { echo "$(1): no line naming the schematic cells" >&2; exit 1; }
	mv $(6).tmp $(6)
endef

records: all
	@mkdir -p $(RECORDS)
	$(CONVERSION_RUN) > $(RECORDS)/conversion.log 2>&1 || { cat $(RECORDS)/conversion.log; exit 1; }
	@cat $(RECORDS)/conversion.log
	$(call record,$(RECORDS)/conversion.log,CONVERSION_RUN,$(RECORDS)/conversion/spec/conversion_waves/tt_*/conversion_waves.txt,conversion_waves tt[^:]*,tt,$(RECORDS)/conversion_tt.txt,iin = $(RECORD_IIN))
	$(WAKEUP_RUN) > $(RECORDS)/wakeup.log 2>&1 || { cat $(RECORDS)/wakeup.log; exit 1; }
	@cat $(RECORDS)/wakeup.log
	$(call record,$(RECORDS)/wakeup.log,WAKEUP_RUN,$(RECORDS)/wakeup/spec/wakeup_waves/tt/wakeup_waves.txt,wakeup_waves tt,tt,$(RECORDS)/wakeup_tt.txt)
	$(call record,$(RECORDS)/wakeup.log,WAKEUP_RUN,$(RECORDS)/wakeup/spec/wakeup_waves/ss_cold/wakeup_waves.txt,wakeup_waves ss_cold,ss_cold,$(RECORDS)/wakeup_ss_cold.txt)

# datasheet plots in doc/images from what build/records holds; PLOTS names some of them
VENV := $(BUILD)/venv
PLOT_SCRIPT := $(VENV)/bin/python doc/plots/datasheet_plots.py --records $(RECORDS) --images doc/images

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib numpy docutils
	touch $@

plots: $(VENV)/installed
	$(PLOT_SCRIPT) $(PLOTS)

datasheet-plots: records model-records $(VENV)/installed
	$(PLOT_SCRIPT)

# the datasheet as html, with its plots made again from new records
datasheet: datasheet-plots
	@mkdir -p $(BUILD)/doc
	cp -r doc/images $(BUILD)/doc/
	$(VENV)/bin/python -m docutils --strict doc/datasheet.rst $(BUILD)/doc/datasheet.html

test-plots: $(VENV)/installed
	$(VENV)/bin/python -m unittest discover -s tests/plots -v

# the model's longer records at each corner; the plots take the slow corner's
MODEL_RECORDS := $(BUILD)/runs/model-records

model-records: all
	signoff sim $(OFFLINE) model_records --corner ss_cold,tt,ff_hot -j $(JOBS) --out $(MODEL_RECORDS)
	@mkdir -p $(BUILD)/records
	cp $(addprefix $(MODEL_RECORDS)/spec/model_records/ss_cold/,model_ramp.txt model_linearity.txt model_single_ramp.txt \
	  model_single_linearity.txt model_sine.txt) $(BUILD)/records/

clean:
	rm -rf $(BUILD)
