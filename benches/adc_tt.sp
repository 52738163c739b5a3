adc_tt: DC set through the whole macro with the controller on transistors, from ready
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vref=0.8 vcm=0.4

.include ../design/sar_adc.spice
.include ../design/sar_core.spice
.include ../design/sar_bootstrap.spice
.include ../design/sar_cdac.spice
.include ../design/sar_comparator.spice
.include ../design/sar_refbuf.spice
.include ../design/sar_bias.spice
.include ../design/sar_power.spice
.include $ROOT/build/ctrl/sar_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include dc_inputs.inc

* At reltol 1e-3 steps of up to 100 ps ran through the latch's regeneration and
* flipped decisions. 3e-4 gives the codes of 1e-4.
.options reltol=3e-4 klu

* Top plates and bootstrap capacitors float while smp is low at power-up, so a
* 1 Tohm shunt on every node stands in for junction leakage to give an operating point.
.option rshunt=1e12

* supplies
* The bench's own cells sit on a supply of their own, so vsupply carries the macro alone.
vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}
vground vss 0 0
vreference vrefin_source 0 {vref}
rreference vrefin_source vrefin 50

* clock and power-down from the bench
vclock clock_source 0 pulse(0 {vdd} 0 30p 30p 3.095n 6.25n)
rclock clock_source clock_line 50
xclock_pin clk clock_line bench_vdd vss sg13g2_buf_2
vpower_down pd_source 0 0
rpd pd_source pd_line 50
xpd_pin pd pd_line bench_vdd vss sg13g2_buf_2

* macro
xadc vinp vinn vrefin clk pd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid ready vdd vss sar_adc

* output loads
xload9 load9 dout9 bench_vdd vss sg13g2_buf_1
xload8 load8 dout8 bench_vdd vss sg13g2_buf_1
xload7 load7 dout7 bench_vdd vss sg13g2_buf_1
xload6 load6 dout6 bench_vdd vss sg13g2_buf_1
xload5 load5 dout5 bench_vdd vss sg13g2_buf_1
xload4 load4 dout4 bench_vdd vss sg13g2_buf_1
xload3 load3 dout3 bench_vdd vss sg13g2_buf_1
xload2 load2 dout2 bench_vdd vss sg13g2_buf_1
xload1 load1 dout1 bench_vdd vss sg13g2_buf_1
xload0 load0 dout0 bench_vdd vss sg13g2_buf_1
xload_valid load_valid dvalid bench_vdd vss sg13g2_buf_1
xload_ready load_ready ready bench_vdd vss sg13g2_buf_1

* The run starts where the wake count ends. The controller's flip-flops start in the state
* that its gate-level netlist holds just after ready, so the bias and the buffer start
* settled with en high, and the bank starts charged. The wake count itself runs in the
* wake bench and in benches/gen_ready_state.py.
.include $ROOT/build/ctrl/ready_state.inc
.ic v(xadc.xcore.vref)=0.8 v(xadc.xcore.xswitch_p.bottom)=0 v(xadc.xcore.xswitch_n.bottom)=0
.ic v(xadc.vctrl)={vdd}

.control
set num_threads=1
save dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd xadc.vctrl i(vsupply)
* A 1 ns print step gives the codes of 100 ps.
tran 1n 805n
let supply_power = -i(vsupply)*v(vdd)*1e3
meas tran power_mw avg supply_power from=4n to=804n
meas tran vctrl_min_v min v(xadc.vctrl) from=4n to=804n
wrdata codes.txt dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
