pd_current: the whole macro in power-down with the clock running at its pin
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

* A relative tolerance of 1e-3. KLU is left out: with the controller's supply switched off
* it gave the same figures at tt and ff_hot in the same time, and gained nothing.
.options reltol=1e-3

* supplies
* The bench's own cells sit on a supply of their own, so vsupply carries the macro alone.
vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}
vground vss 0 0
vreference vrefin_source 0 {vref}
rreference vrefin_source vrefin 50
vinput_p source_p 0 {vcm}
vinput_n source_n 0 {vcm}
rinput_p source_p vinp 50
rinput_n source_n vinn 50

* clock running, power-down held
vclock clock_source 0 pulse(0 {vdd} 0 30p 30p 3.095n 6.25n)
rclock clock_source clock_line 50
xclock_pin clk clock_line bench_vdd vss sg13g2_buf_2
vpower_down pd_source 0 {vdd}
rpd pd_source pd_line 50
xpd_pin pd pd_line bench_vdd vss sg13g2_buf_2

xadc vinp vinn vrefin clk pd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid ready vdd vss sar_adc

* Top plates and bootstrap capacitors float in power-down, so a 1 Tohm shunt on every
* node stands in for junction leakage to give an operating point. The shunts on the
* macro's nodes draw a few nA from vsupply.
.option rshunt=1e12
.ic v(xadc.xcore.xswitch_p.bottom)=0 v(xadc.xcore.xswitch_n.bottom)=0

.control
set num_threads=1
save vdd xadc.vctrl i(vsupply)
* eight periods, from 50 ns, since the current has settled by 25 ns
tran 100p 100n
meas tran supply_current avg i(vsupply) from=50n to=100n
let current = -supply_current*1e6
echo "ipd_ua = $&current"
meas tran vctrl_v avg v(xadc.vctrl) from=50n to=100n
.endc
.end
