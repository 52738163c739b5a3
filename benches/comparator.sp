sar_comparator decision and capture time at +1 mV and -1 mV

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/sar_comparator.spice

.param vdd=1.2 vref=0.8 vcm=0.4
.param vdiff=1m

* supplies and timing
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 1.5n 50p 50p 3.5n 20n)
vsample sample 0 pulse({vdd} 0 1n 50p 50p 20n 40n)
vactive active 0 {vdd}
* The bit latch's clear, as the controller gives it: high from the start, so the operating point
* holds both bits low, and released 0.65 ns before the fire.
vclear clear 0 pulse({vdd} 0 0.8n 50p 50p 20n 40n)

* One decision slot. Each input is a top plate (1.09 pF array, 60 fF of switch and wiring)
* sampled through 50 ohm and an NMOS switch, which opens 0.5 ns before the fire and leaves
* the plate floating, so kickback lands on it as in the converter. The outputs drive the
* controller's capture path of kit cells: capture buffer, request gate, the bit's cross-coupled
* latch, cleared before the fire, and its plate driver.
.subckt decision_slot source_p source_n clock_source sample active clear outp outn drive_p drive_n vdd vss
xclock clk clock_source vdd vss sg13g2_buf_2
rsource_p source_p switch_p 50
rsource_n source_n switch_n 50
xswitch_p switch_p sample top_p vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.67p ad=1.9p ps=16.9u pd=11.52u
xswitch_n switch_n sample top_n vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.67p ad=1.9p ps=16.9u pd=11.52u
xarray_p top_p vss cap_cmim w=26.9u l=26.9u
xarray_n top_n vss cap_cmim w=26.9u l=26.9u
xwire_p top_p vss cparasitic c=60f
xwire_n top_n vss cparasitic c=60f
xdut top_p top_n clk outp outn vdd vss sar_comparator
xcapture_p decision_p outp vdd vss sg13g2_buf_4
xcapture_n decision_n outn vdd vss sg13g2_buf_4
xfanout_p decision_p vss cparasitic c=25f $ nine more request gates and wire
xfanout_n decision_n vss cparasitic c=25f
xrequest_p request_p decision_p active active vdd vss sg13g2_and3_1
xrequest_n request_n decision_n active active vdd vss sg13g2_and3_1
xkeep_p hold_p request_p bit_p vdd vss sg13g2_nor2_1
xkeep_n hold_n request_n bit_n vdd vss sg13g2_nor2_1
xlatch_p bit_p clear bit_n hold_p vdd vss sg13g2_nor3_1
xlatch_n bit_n clear bit_p hold_n vdd vss sg13g2_nor3_1
xdrive_p drive_p bit_p vdd vss sg13g2_buf_2
xdrive_n drive_n bit_n vdd vss sg13g2_buf_2
xload_p drive_p vss cparasitic c=30f $ MSB driver gates and wire
xload_n drive_n vss cparasitic c=30f
.ends decision_slot

* inputs vdiff either side of voffset, opposite signs
* The model's fit centres them on the comparator's measured offset, so that a small input
* decides the way it is meant to; the sign-off's rows take them about 0 V.
.param voffset=0
vplus_p plus_p 0 {vcm+(voffset+vdiff)/2}
vplus_n plus_n 0 {vcm-(voffset+vdiff)/2}
vminus_p minus_p 0 {vcm+(voffset-vdiff)/2}
vminus_n minus_n 0 {vcm-(voffset-vdiff)/2}
xplus plus_p plus_n clock_source sample active clear outp_plus outn_plus drive_p_plus drive_n_plus vdd vss decision_slot
xminus minus_p minus_n clock_source sample active clear outp_minus outn_minus drive_p_minus drive_n_minus vdd vss decision_slot

.control
set num_threads=1
save v(vdd) v(xplus.clk) v(outp_plus) v(outn_plus) v(drive_p_plus)
save v(xminus.clk) v(outp_minus) v(outn_minus) v(drive_n_minus)
tran 2p 7n

* fire is clk at the comparator pin crossing vdd/2, the decision is the rising output crossing vdd/2
let half = v(vdd)[0]/2
meas tran delay_plus TRIG v(xplus.clk) VAL=half RISE=1 TARG v(outp_plus) VAL=half RISE=1
meas tran delay_minus TRIG v(xminus.clk) VAL=half RISE=1 TARG v(outn_minus) VAL=half RISE=1
meas tran capture_plus TRIG v(xplus.clk) VAL=half RISE=1 TARG v(drive_p_plus) VAL=half RISE=1
meas tran capture_minus TRIG v(xminus.clk) VAL=half RISE=1 TARG v(drive_n_minus) VAL=half RISE=1
meas tran reset_plus TRIG v(xplus.clk) VAL=half FALL=1 TARG v(outp_plus) VAL=half FALL=1
meas tran reset_minus TRIG v(xminus.clk) VAL=half FALL=1 TARG v(outn_minus) VAL=half FALL=1
meas tran losing_plus MAX v(outn_plus) from=1n to=7n
meas tran losing_minus MAX v(outp_minus) from=1n to=7n

* A losing output that crosses vdd/2 is a wrong decision, so its slot prints no figures.
if losing_plus < half
  let delay_ns = 1e9*delay_plus
  let capture_ns = 1e9*capture_plus
  let reset_ns = 1e9*reset_plus
  echo "delay_ns = $&delay_ns"
  echo "capture_ns = $&capture_ns"
  echo "reset_ns = $&reset_ns"
else
  echo "+1 mV decided the wrong way"
end
if losing_minus < half
  let delay_ns = 1e9*delay_minus
  let capture_ns = 1e9*capture_minus
  let reset_ns = 1e9*reset_minus
  echo "delay_ns = $&delay_ns"
  echo "capture_ns = $&capture_ns"
  echo "reset_ns = $&reset_ns"
else
  echo "-1 mV decided the wrong way"
end
.endc

.end
