adc_dc: DC set and full-scale staircases through sar_core, controller co-simulated
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vref=0.8 vcm=0.4

.include cosim_core.inc
.include adc_dc_inputs.inc

* The staircases resolve less than an LSB. At reltol
* 1e-3 four staircase codes moved at tt, while 3e-4 gave the same figures as 1e-4 at tt
* and ff_hot. KLU is left out because it lost the operating point at ff_hot.
.options reltol=3e-4

vpower_down pd_source 0 pwl(0 0 1n {vdd} 10n {vdd} 10.03n 0)

* The input levels are timed from the release at 10 ns, so the controller leaves reset
* with pd here. The wake bench puts sar_power's held reset in this path.
vcontroller_pd controller_pd pd 0

* The bank starts charged here; the wake bench starts it at vdd and empties it in sleep.
.ic v(xcore.vref)=0.8

.control
set num_threads=1
save clk smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
* A 1 ns print step lets the quiet spans between edges take long steps. Against 100 ps it
* gave the same figures at tt and ff_hot, and one staircase code moved at ff_hot.
tran 1n 5.73u
wrdata codes.txt dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
wrdata edges.txt clk smp
.endc
.end
