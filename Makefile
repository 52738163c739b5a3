KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG := signoff/rutwake_sar.toml
CONFIGS := $(CONFIG) signoff/sar_bootstrap.toml signoff/sar_comparator.toml
DRAWN := sar_bootstrap sar_comparator
CTRL := build/ctrl
LAYOUT := build/layout
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all layout lvs-bootstrap plots rules sim test pytest signoff crossings mismatch carries linearity datasheet ctrl-bench flow clean

all: design/sar_cdac.spice benches/adc_dc_inputs.inc $(CTRL)/sar_ctrl.spice $(CTRL)/sar_ctrl.vvp $(CTRL)/ready_state.inc layout

layout: $(DRAWN:%=$(LAYOUT)/%.gds) $(LAYOUT)/sar_bootstrap.extracted.spice

# The isolbox size must equal Xisolation's l and w in design/sar_bootstrap.spice.
$(LAYOUT)/isolbox.gds: layout/isolbox.py
	mkdir -p $(LAYOUT)
	$(PYTHON) layout/isolbox.py 10u 6u $@

$(LAYOUT)/sar_bootstrap.gds: layout/sar_bootstrap.tcl $(LAYOUT)/isolbox.gds
	rm -f $@
	$(MAGIC) layout/sar_bootstrap.tcl > $(LAYOUT)/sar_bootstrap.log 2>&1
	test -s $@

# signoff takes this netlist as the drawn switch's 'extracted', since Magic
# cannot extract the isolbox.
$(LAYOUT)/sar_bootstrap.extracted.spice: layout/extract_bootstrap.tcl $(LAYOUT)/sar_bootstrap.gds design/sar_bootstrap.spice
	rm -f $@
	$(MAGIC) layout/extract_bootstrap.tcl > $(LAYOUT)/extract_bootstrap.log 2>&1
	test -s $@

# The kit's KLayout LVS deck in place of signoff's, which knows no isolbox
lvs-bootstrap: $(LAYOUT)/sar_bootstrap.gds $(LAYOUT)/sar_bootstrap.extracted.spice
	$(PYTHON) layout/lvs_bootstrap.py

$(LAYOUT)/sar_comparator.gds: layout/sar_comparator.tcl
	mkdir -p $(LAYOUT)
	rm -f $@
	$(MAGIC) layout/sar_comparator.tcl > $(LAYOUT)/sar_comparator.log 2>&1
	test -s $@

plots: $(DRAWN:%=doc/%_layout.png) doc/controller_flow.png

doc/sar_bootstrap_layout.png: $(LAYOUT)/sar_bootstrap.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

doc/sar_comparator_layout.png: $(LAYOUT)/sar_comparator.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@ 420 900

design/sar_cdac.spice: design/gen_cdac.py
	python3 design/gen_cdac.py

benches/adc_dc_inputs.inc: benches/gen_adc_dc_inputs.py benches/dc_inputs.inc
	python3 benches/gen_adc_dc_inputs.py

$(CTRL)/sar_ctrl_syn.v: rtl/sar_ctrl.sv rtl/synth.tcl
	mkdir -p $(CTRL)
	OUT=$(CTRL) TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l $(CTRL)/synth.log

$(CTRL)/sar_ctrl.spice: $(CTRL)/sar_ctrl_syn.v scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

$(CTRL)/ready_state.inc: $(CTRL)/sar_ctrl_syn.v benches/gen_ready_state.py
	python3 benches/gen_ready_state.py $< $@

$(CTRL)/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sim/kit_cells.sv
	mkdir -p $(CTRL)
	iverilog -g2012 -o $@ $^

# The controller through the kit's OpenROAD flow, at its slow and fast corners
FLOW_GDS := build/flow/results/ihp-sg13g2/sar_ctrl/base/6_final.gds

flow:
	python3 flow/ctrl_flow.py

$(FLOW_GDS):
	python3 flow/ctrl_flow.py

doc/controller_flow.png: $(FLOW_GDS) layout/plot.py
	$(PYTHON) layout/plot.py $< $@ 600 600

sim: all
	signoff sim $(CONFIG) adc_tt --corner tt

pytest:
	python3 -m pytest -q tests

rules: layout
	python3 -m measure.layout_rules $(DRAWN:%=$(LAYOUT)/%.gds)

# Every configuration runs even when an earlier one fails, so CI shows them all. The
# runs sum to far more than two jobs finish in CI's 120 minutes. Five run at once: with
# a job on each of eight cores the runs slowed each other so much that adc_tt, the
# longest, came near its limit.
SIGNOFF_JOBS ?= 5

signoff: all
	status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

test: all pytest rules lvs-bootstrap signoff

crossings: all
	crossings/run.sh

mismatch: all
	signoff sim crossings/crossings.toml adc_dc adc_carry_mirrored --corner tt,ss_cold --samples 5 -j $(SIGNOFF_JOBS) --out build/crossings/mismatch

# Code widths across the three carries at 0.125 LSB steps, for the datasheet
carries: all
	signoff sim crossings/crossings.toml adc_carry_fine --corner tt,ss_cold,ff_hot -j 3 --out build/crossings/carries

# The model bench of the last `signoff run` leaves its parameters in these run folders.
MODEL_RUNS ?= build/signoff/rutwake_sar/spec/model

linearity:
	python3 scripts/model_linearity.py $(MODEL_RUNS) doc/model_inl_dnl.png

# The datasheet's table and curves, from the run folders of the last `signoff run`
RUN_NAME ?= the last signoff run in build/signoff

datasheet:
	python3 scripts/plot_datasheet.py build/signoff/rutwake_sar/spec "$(RUN_NAME)"
	python3 scripts/gen_datasheet.py build/signoff "$(RUN_NAME)"

ctrl-bench: $(CTRL)/sar_ctrl.spice
	sh rtl/tb/run_ctrl_bench.sh

clean:
	rm -rf build
