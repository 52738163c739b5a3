* sar_refbuf loop gain and phase margin at idle, 100 uA and the 1.6 mA wake-up current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/sar_bias.spice
.include ../design/sar_refbuf.spice
.param vdd=1.2 vref=0.8 vcm=0.4

vsup vdd 0 {vdd}
vboard vrefin_board 0 {vref}
rboard vrefin_board vrefin 50
ven en_in 0 {vdd}
xen en en_in vdd 0 sg13g2_buf_1
xbias en ibias vdd 0 sar_bias
xref vrefin vref ibias en vdd 0 sar_refbuf
iload vref 0 dc 0

* Loop break at the OTA's feedback gate. The cell's own feedback resistor
* keeps the bias point, and 1 F passes the test signal from 1 uHz up.
cbreak xref.fb inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
foreach load 0 100u 1.6m
  alter iload dc = $load
  op
  ac dec 40 100 1g
  let loop_mag = mag(v(vref))
  let loop_phase = 180/pi*cph(v(vref))
  let shift = loop_phase - loop_phase[0]

  * A positive gain at DC is positive feedback, and then the margin reads below zero.
  let negative = real(v(vref)[0]) lt 0
  meas ac ugf when loop_mag=1 fall=1
  meas ac shift_ugf find shift at=ugf
  let pm = shift_ugf + 180*negative
  let ugf_mhz = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
end
.endc

.end
