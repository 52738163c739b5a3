wake: a 2 us sleep that starts with the bank at vdd, then release at +90 % of full scale, controller co-simulated
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vref=0.8 vcm=0.4 input=0.72

.include cosim_core.inc

* KLU is left out: with it the operating point found a singular matrix at ff_hot.
.options reltol=1e-3

vinput_p source_p 0 {vcm+input/2}
vinput_n source_n 0 {vcm-input/2}
rinput_p source_p vinp 50
rinput_n source_n vinn 50

* MDIS empties the bank from vdd during the sleep, so the release at 2 us is the
* discharged-bank wake, and the post script prints vref at release to show it.
vpower_down pd_source 0 pwl(0 0 1n {vdd} 2u {vdd} 2.00003u 0)
.ic v(xcore.vref)={vdd}

* The controller leaves reset when sar_power's held reset falls, as on transistors, and
* sar_power clamps the outputs of the kit cells that stand in for the controller's.
xpower pd controller_pd vctrl en smp cmp_clk swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid ready vdd vss sar_power

* The run ends two codes after the first code after ready, the earliest that the
* wake figure can be judged on.
.control
set num_threads=1
save dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xcore.vref
* a 1 ns print step, whose figures equal those of 100 ps at tt and ff_hot
tran 1n 3.875u
wrdata codes.txt dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
wrdata vref.txt xcore.vref
.endc
.end
