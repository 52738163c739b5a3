* tracking units settling to the input by the end of sampling after a full-scale step
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/sar_core.spice
.include ../design/sar_bootstrap.spice
.include ../design/sar_cdac.spice
.include ../design/sar_comparator.spice
.include ../design/sar_refbuf.spice
.include ../design/sar_bias.spice
.param vdd=1.2 vref=0.8 vcm=0.4

* Frames of 100 ns as the converter's: smp high for 18.75 ns, then 81.25 ns of hold with every
* bottom plate on vref, the input changing 50 ns into the hold. The samples read -0.72, +0.31,
* +0.72, +0.31, +0.72, -0.31, -0.72 and -0.31 V, so each level near 0.31 V follows a full-scale
* step from either end. At +0.31 V vinp sits near 0.555 V, where both devices of a tracking gate
* are near threshold at ss_cold, and at -0.31 V vinn does.
.param high=0.72 low=-0.72 level=0.3095
vinput_p source_p 0 pwl(0 {vcm+low/2} 150n {vcm+low/2} 151n {vcm+level/2} 250n {vcm+level/2} 251n {vcm+high/2}
+ 350n {vcm+high/2} 351n {vcm+level/2} 450n {vcm+level/2} 451n {vcm+high/2} 550n {vcm+high/2} 551n {vcm-level/2}
+ 650n {vcm-level/2} 651n {vcm+low/2} 750n {vcm+low/2} 751n {vcm-level/2})
vinput_n source_n 0 pwl(0 {vcm-low/2} 150n {vcm-low/2} 151n {vcm-level/2} 250n {vcm-level/2} 251n {vcm-high/2}
+ 350n {vcm-high/2} 351n {vcm-level/2} 450n {vcm-level/2} 451n {vcm-high/2} 550n {vcm-high/2} 551n {vcm+level/2}
+ 650n {vcm+level/2} 651n {vcm-low/2} 750n {vcm-low/2} 751n {vcm+level/2})
rinput_p source_p vinp 50
rinput_n source_n vinn 50

* smp through a kit cell, as the controller drives it; the comparator stays in reset
vsupply vdd 0 {vdd}
vreference vrefin 0 {vref}
ven en 0 {vdd}
vsample sample_in 0 pulse(0 {vdd} 81.25n 30p 30p 18.72n 100n)
xsample smp sample_in vdd 0 sg13g2_buf_4
xcore vinp vinn vrefin smp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en cmp_p cmp_n vdd 0 sar_core
.ic v(xcore.vref)={vref} v(xcore.xswitch_p.bottom)=0 v(xcore.xswitch_n.bottom)=0

* The top plates float while smp is low at power-up, as in the co-simulated benches.
.option rshunt=1e12

.control
set num_threads=1
save vinp vinn smp xcore.xdac_p.bot5 xcore.xdac_p.bot3 xcore.xdac_n.bot5 xcore.xdac_n.bot3 xcore.topp xcore.topn
tran 100p 801n
let p5 = v(xcore.xdac_p.bot5) - v(vinp)
let p3 = v(xcore.xdac_p.bot3) - v(vinp)
let n5 = v(xcore.xdac_n.bot5) - v(vinn)
let n3 = v(xcore.xdac_n.bot3) - v(vinn)
let tp = v(xcore.topp) - v(vinp)
let tn = v(xcore.topn) - v(vinn)

* each plate just before smp falls at 200, 400, 600 and 800 ns, in LSB of 1.5625 mV
let units = 0
let tops = 0
foreach fall 199.99n 399.99n 599.99n 799.99n
  foreach plate p5 p3 n5 n3
    meas tran plate_error_v find $plate at=$fall
    let units = max(units, abs(plate_error_v)/1.5625e-3)
  end
  foreach plate tp tn
    meas tran plate_error_v find $plate at=$fall
    let tops = max(tops, abs(plate_error_v)/1.5625e-3)
  end
end
echo "tracking_error_lsb = $&units"
echo "top_plate_error_lsb = $&tops"
.endc
.end
