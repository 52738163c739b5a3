sar_comparator input offset, its spread over common mode and its signed step from 0 V to 0.4 V

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/sar_comparator.spice

.param vdd=1.2 vref=0.8 vcm=0.4

* Each trial samples the input onto floating top plates and makes one decision. A binary
* search over +-40 mV in nine trials brings the offset to 0.16 mV at vcm. The other common
* modes search +-5 mV around it in six trials on the same grid, so they land where the wide
* search would, and a result in the window's outer step is searched again over +-40 mV.
* A level equal to vcm takes its offset. Sources are changed with alter, so the mismatch
* sample stays the same.

vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 1.5n 50p 50p 4n 20n)
vsample sample 0 pulse({vdd} 0 1n 50p 50p 20n 40n)
vactive active 0 {vdd}

* input
vcommon common 0 {vcm}
vhalf_p source_p common 0
vhalf_n source_n common 0
rsource_p source_p switch_p 50
rsource_n source_n switch_n 50
xswitch_p switch_p sample top_p vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.67p ad=1.9p ps=16.9u pd=11.52u
xswitch_n switch_n sample top_n vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.67p ad=1.9p ps=16.9u pd=11.52u
xarray_p top_p vss cap_cmim w=26.9u l=26.9u
xarray_n top_n vss cap_cmim w=26.9u l=26.9u
xwire_p top_p vss cparasitic c=60f
xwire_n top_n vss cparasitic c=60f

* comparator and its request gates
xclock clk clock_source vdd vss sg13g2_buf_2
xdut top_p top_n clk outp outn vdd vss sar_comparator
xrequest_p request_p outp active vdd vss sg13g2_nand2_1
xrequest_n request_n outn active vdd vss sg13g2_nand2_1

.control
set num_threads=1
save v(outp) v(outn)
let vcm_netlist = @vcommon[dc]
compose levels values $&vcm_netlist 0 0.1 0.2 0.3 0.4
let offsets = vector(6)
let index = 0

foreach level $&levels
  let this_level = $level
  let found = offsets[0]*1e-3
  let wide = 1
  let narrow = 0
  if index > 0
    let wide = 0
    let narrow = 1
  end
  if abs(this_level - vcm_netlist) < 1e-6
    if index > 0
      let narrow = 0
    end
  end
  alter vcommon dc = $level

  while wide + narrow > 0
    * half a step keeps the narrow grid on the wide one
    let center = found + 0.078125e-3
    let span = 5e-3
    let trials = 6
    if wide > 0
      let center = 0
      let span = 40e-3
      let trials = 9
    end
    let low = center - span
    let high = center + span
    let trial = 0
    while trial < trials
      let trial = trial + 1
      let half_p = (low + high)/4
      let half_n = -half_p
      alter vhalf_p dc = $&half_p
      alter vhalf_n dc = $&half_n
      tran 10p 5.5n
      let last = length(v(outp)) - 1
      if v(outp)[last] > v(outn)[last]
        let high = (low + high)/2
      else
        let low = (low + high)/2
      end
      destroy all
    end
    let found = (low + high)/2
    let wide = 0
    if abs(found - center) > span - (high - low)
      let wide = narrow
    end
    let narrow = 0
  end

  * rounded to 1 nV, so that equal offsets reached on the two grids subtract to zero
  let offsets[index] = floor(1e9*found + 0.5)/1e6
  let index = index + 1
end

let offset_mv = offsets[0]
let sweep = offsets[1,5]
let offset_drift_mv = maximum(sweep) - minimum(sweep)
* The signed step from 0 V to 0.4 V: the MSB decides near 0.43 V and the last bits near 0 V, so
* this step widens or narrows the codes beside mid-scale, and a fixed trim cannot remove it.
let offset_step_mv = offsets[5] - offsets[1]
echo "offset_mv = $&offset_mv"
echo "offset_drift_mv = $&offset_drift_mv"
echo "offset_step_mv = $&offset_step_mv"
* each level's offset, for pairs other than 0 V and 0.4 V (not a figure)
echo "offsets from 0 V to 0.4 V common mode (mV): $&sweep"
.endc

.end
