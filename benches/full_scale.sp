full_scale: code transitions near both ends of full scale, controller co-simulated
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vref=0.8 vcm=0.4

.include cosim_core.inc
.include full_scale_inputs.inc

vpower_down pd_source 0 pwl(0 0 1n {vdd} 10n {vdd} 10.03n 0)
.ic v(xcore.vref)=0.8

.control
set num_threads=1
save dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 100p 4.74u
wrdata codes.txt dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
