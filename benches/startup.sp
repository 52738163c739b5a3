* sar_bias start-up from zero state, fast and slow supply ramps
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/sar_bias.spice
.include ../design/sar_refbuf.spice
.param vdd=1.2 vref=0.8 vcm=0.4

* fast ramp, 10 ns, en rises 100 ns after it
vsup_fast vdd_fast 0 pwl(0 0 10n {vdd})
ven_fast en_in_fast 0 pwl(0 0 110n 0 110.05n {vdd})
xen_fast en_fast en_in_fast vdd_fast 0 sg13g2_buf_1
xbias_fast en_fast ibias_fast vdd_fast 0 sar_bias
vm_fast ibias_fast ibias_load_fast 0
vrefin_fast vrefin_src_fast 0 {vref}
rrefin_fast vrefin_src_fast vrefin_fast 50
xref_fast vrefin_fast vref_fast ibias_load_fast en_fast vdd_fast 0 sar_refbuf

* slow ramp, 10 us, en rises 100 ns after it
vsup_slow vdd_slow 0 pwl(0 0 10u {vdd})
ven_slow en_in_slow 0 pwl(0 0 10.1u 0 10.10005u {vdd})
xen_slow en_slow en_in_slow vdd_slow 0 sg13g2_buf_1
xbias_slow en_slow ibias_slow vdd_slow 0 sar_bias
vm_slow ibias_slow ibias_load_slow 0
vrefin_slow vrefin_src_slow 0 {vref}
rrefin_slow vrefin_src_slow vrefin_slow 50
xref_slow vrefin_slow vref_slow ibias_load_slow en_slow vdd_slow 0 sar_refbuf

* slow ramp with en held high throughout
vsup_high vdd_high 0 pwl(0 0 10u {vdd})
xen_high en_high vdd_high vdd_high 0 sg13g2_buf_1
xbias_high en_high ibias_high vdd_high 0 sar_bias
vm_high ibias_high ibias_load_high 0
vrefin_high vrefin_src_high 0 {vref}
rrefin_high vrefin_src_high vrefin_high 50
xref_high vrefin_high vref_high ibias_load_high en_high vdd_high 0 sar_refbuf

.control
set num_threads=1
save vdd_fast vdd_slow en_fast en_slow i(vm_fast) i(vm_slow) i(vm_high)
tran 1n 11.2u uic

* fast ramp
meas tran fast_final avg i(vm_fast) from=11.1u to=11.2u
meas tran fast_supply find v(vdd_fast) at=11.2u
let fast_half = fast_supply/2
meas tran fast_en when v(en_fast)=fast_half rise=1
let fast_level = 0.9*fast_final
meas tran fast_on when i(vm_fast)=fast_level rise=1 td=$&fast_en
let start_fast = (fast_on - fast_en)*1e9
let bias_fast = fast_final*1e6
echo "start_ns = $&start_fast"
echo "bias_ua = $&bias_fast"

* slow ramp
meas tran slow_final avg i(vm_slow) from=11.1u to=11.2u
meas tran slow_supply find v(vdd_slow) at=11.2u
let slow_half = slow_supply/2
meas tran slow_en when v(en_slow)=slow_half rise=1
let slow_level = 0.9*slow_final
meas tran slow_on when i(vm_slow)=slow_level rise=1 td=$&slow_en
let start_slow = (slow_on - slow_en)*1e9
let bias_slow = slow_final*1e6
echo "start_ns = $&start_slow"
echo "bias_ua = $&bias_slow"

* en high during the slow ramp
meas tran high_final avg i(vm_high) from=11.1u to=11.2u
let bias_high = high_final*1e6
echo "ramp_bias_ua = $&bias_high"
.endc

.end
