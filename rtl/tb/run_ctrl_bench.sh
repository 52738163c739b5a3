#!/bin/sh
# The controller's self-checking bench around the real-number model, in Icarus.
# Prints failures and unknown_outputs; exits non-zero when either simulation step fails.
set -eu

work=${SIGNOFF_DIR:-build/ctrl_bench}
netlist=${SIGNOFF_NETLIST:-build/ctrl/sar_ctrl.spice}
mkdir -p "$work"

# The sign-off judges the synthesized netlist, so it must hold the RTL's ports and bit latches.
python3 rtl/tb/check_ctrl_netlist.py "$netlist"

iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions -o "$work/sar_ctrl_tb.vvp" \
    rtl/tb/sar_ctrl_tb.sv model/sar_adc_model.sv rtl/sar_ctrl.sv rtl/sim/kit_cells.sv \
    > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log"; exit 1; }

vvp -n "$work/sar_ctrl_tb.vvp" +model_params=tests/cases/model_params_typical.txt > "$work/sar_ctrl_tb.log" 2>&1 || { cat "$work/sar_ctrl_tb.log"; exit 1; }
cat "$work/sar_ctrl_tb.log"

# A run that stops before its summary prints no figures and fails here.
grep -q '^failures = ' "$work/sar_ctrl_tb.log"
grep -q '^unknown_outputs = ' "$work/sar_ctrl_tb.log"
