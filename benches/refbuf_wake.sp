* sar_refbuf wake-up from a discharged bank and from vref left at vdd
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/sar_bias.spice
.include ../design/sar_refbuf.spice
.param vdd=1.2 vref=0.8 vcm=0.4

vbench bench_vdd 0 {vdd}
vsupply_empty vdd_empty 0 {vdd}
vsupply_full vdd_full 0 {vdd}
vboard vrefin_board 0 {vref}
rboard vrefin_board vrefin 50
ven en_in 0 pwl(0 0 1u 0 1.00005u {vdd})
xen en en_in bench_vdd 0 sg13g2_buf_1

* bank discharged
xbias_empty en ibias_empty vdd_empty 0 sar_bias
xref_empty vrefin vref_empty ibias_empty en vdd_empty 0 sar_refbuf

* vref left at vdd by leakage during a long sleep
xbias_full en ibias_full vdd_full 0 sar_bias
xref_full vrefin vref_full ibias_full en vdd_full 0 sar_refbuf

.ic v(vref_empty)=0 v(vref_full)={vdd}

.control
set num_threads=1
save en vref_empty vref_full i(vsupply_empty)
tran 1n 5u
meas tran en_rise when v(en)=0.5 rise=1

* bank discharged
meas tran final_empty avg v(vref_empty) from=4.9u to=5u
meas tran peak_empty max v(vref_empty) from=$&en_rise to=5u
let error_empty = abs(v(vref_empty) - final_empty)
meas tran out_empty when error_empty=1m cross=last
let settle_empty = (out_empty - en_rise)*1e6
let overshoot_empty = (peak_empty - final_empty)*1e3
echo "settle_us = $&settle_empty"
echo "overshoot_mv = $&overshoot_empty"
echo "final_v = $&final_empty"

* vref starting at vdd
meas tran final_full avg v(vref_full) from=4.9u to=5u
meas tran peak_full max v(vref_full) from=$&en_rise to=5u
let error_full = abs(v(vref_full) - final_full)
meas tran out_full when error_full=1m cross=last
let settle_full = (out_full - en_rise)*1e6
let overshoot_full = (peak_full - final_full)*1e3
echo "settle_us = $&settle_full"
echo "overshoot_mv = $&overshoot_full"
echo "final_v = $&final_full"

* supply current of bias and buffer, asleep and running
meas tran asleep avg i(vsupply_empty) from=0.8u to=1u
meas tran running avg i(vsupply_empty) from=4.9u to=5u
let pd_ua = -asleep*1e6
let supply_ua = -running*1e6
echo "pd_ua = $&pd_ua"
echo "supply_ua = $&supply_ua"
.endc

.end
