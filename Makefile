KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG := signoff/rutwake_sar.toml
CTRL := build/ctrl

.PHONY: all sim test pytest signoff clean

all: design/sar_cdac.spice benches/adc_dc_inputs.inc $(CTRL)/sar_ctrl.spice $(CTRL)/sar_ctrl.vvp

design/sar_cdac.spice: design/gen_cdac.py
	python3 design/gen_cdac.py

benches/adc_dc_inputs.inc: benches/gen_adc_dc_inputs.py benches/dc_inputs.inc
	python3 benches/gen_adc_dc_inputs.py

$(CTRL)/sar_ctrl_syn.v: rtl/sar_ctrl.sv rtl/synth.tcl
	mkdir -p $(CTRL)
	OUT=$(CTRL) TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l $(CTRL)/synth.log

$(CTRL)/sar_ctrl.spice: $(CTRL)/sar_ctrl_syn.v scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

$(CTRL)/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sim/kit_cells.sv
	mkdir -p $(CTRL)
	iverilog -g2012 -o $@ $^

sim: all
	signoff sim $(CONFIG) adc_tt --corner tt

pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: all pytest signoff

clean:
	rm -rf build
