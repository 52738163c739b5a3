sar_bootstrap on-resistance, hold error and stress
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/sar_bootstrap.spice

.param vdd=1.2 vref=0.8 vcm=0.4
.param start=10n frame=100n track=18.75n edge=100p iprobe=20u
.csparam start={start} frame={frame} track={track} iprobe={iprobe}

* supplies
Vdd vdd 0 {vdd}
Vreference dac_bottom 0 {vref}

* sampling clock through a kit buffer, high for 3 of 16 periods
Vsample sample 0 PULSE(0 {vdd} {start} {edge} {edge} {track-edge} {frame})
Xbuffer smp sample vdd 0 sg13g2_buf_2

* input through the board's 50 ohm
* Frames 0 to 8 track 0 to 0.8 V in 0.1 V steps. Frame 9 holds 0.04 V while the input ramps to 0.76 V,
* and frame 10 holds 0.76 V while it ramps back, each over 80 ns of hold.
Vsource source 0 PWL(0 0
+ {start+1*frame-60n} 0   {start+1*frame-59n} 0.1
+ {start+2*frame-60n} 0.1 {start+2*frame-59n} 0.2
+ {start+3*frame-60n} 0.2 {start+3*frame-59n} 0.3
+ {start+4*frame-60n} 0.3 {start+4*frame-59n} 0.4
+ {start+5*frame-60n} 0.4 {start+5*frame-59n} 0.5
+ {start+6*frame-60n} 0.5 {start+6*frame-59n} 0.6
+ {start+7*frame-60n} 0.6 {start+7*frame-59n} 0.7
+ {start+8*frame-60n} 0.7 {start+8*frame-59n} 0.8
+ {start+9*frame-60n} 0.8 {start+9*frame-59n} 0.04
+ {start+9*frame+track+0.5n} 0.04 {start+9*frame+track+80.5n} 0.76
+ {start+10*frame+track+0.5n} 0.76 {start+10*frame+track+80.5n} 0.04)
Rsource source vin 50
XCinput vin 0 cparasitic c=10f

Xdut vin vout smp vdd 0 sar_bootstrap

* The kit's isolbox model has a second operating point at 125 C with the well near -0.9 V and mA
* flowing, which the solver finds first. Pinning the well for the operating point avoids it.
.ic v(xdut.bottom)=0

* top plate: the DAC as one cap_cmim of 1.09 pF, the comparator input and the top-plate wire
* The comparator gate is a plain estimate so that its own gate leakage stays out of the hold error.
XCdac vout dac_bottom cap_cmim w=26.9u l=26.9u
XCcomparator vout 0 cparasitic c=20f
XCwire vout 0 cparasitic c=15f

* Ron probe
* Ron only exists while the bootstrap capacitor holds its charge, so it is taken in the transient: a 20 uA
* step into the top plate 12 ns into each track frame, Ron = change of v(vout)-v(vin) over 6 ns / 20 uA.
* The 50 ohm source drops out of the difference, and the bottom plate has settled by 12 ns.
Iprobe 0 vout PWL(0 0
+ {start+0*frame+12n} 0 {start+0*frame+12.1n} {iprobe} {start+0*frame+18n} {iprobe} {start+0*frame+18.1n} 0
+ {start+1*frame+12n} 0 {start+1*frame+12.1n} {iprobe} {start+1*frame+18n} {iprobe} {start+1*frame+18.1n} 0
+ {start+2*frame+12n} 0 {start+2*frame+12.1n} {iprobe} {start+2*frame+18n} {iprobe} {start+2*frame+18.1n} 0
+ {start+3*frame+12n} 0 {start+3*frame+12.1n} {iprobe} {start+3*frame+18n} {iprobe} {start+3*frame+18.1n} 0
+ {start+4*frame+12n} 0 {start+4*frame+12.1n} {iprobe} {start+4*frame+18n} {iprobe} {start+4*frame+18.1n} 0
+ {start+5*frame+12n} 0 {start+5*frame+12.1n} {iprobe} {start+5*frame+18n} {iprobe} {start+5*frame+18.1n} 0
+ {start+6*frame+12n} 0 {start+6*frame+12.1n} {iprobe} {start+6*frame+18n} {iprobe} {start+6*frame+18.1n} 0
+ {start+7*frame+12n} 0 {start+7*frame+12.1n} {iprobe} {start+7*frame+18n} {iprobe} {start+7*frame+18.1n} 0
+ {start+8*frame+12n} 0 {start+8*frame+12.1n} {iprobe} {start+8*frame+18n} {iprobe} {start+8*frame+18.1n} 0)

* switch capacitance on the top plate in hold, from the charge of a 0.1 V step on a second instance
Vheld held_input 0 {vcm}
Vplate held_plate 0 PWL(0 {vcm} 500n {vcm} 501n {vcm+0.1})
Xcapacitance held_input held_plate 0 vdd 0 sar_bootstrap
.ic v(xcapacitance.bottom)=0

.control
set num_threads=1
save v(vdd) v(vin) v(vout) v(smp) i(vplate)
save v(xdut.hold) v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.control) v(xdut.middle)
save v(xdut.delay1) v(xdut.delay2) v(xdut.delay3) v(xdut.hold_late)
tran 10p 1110n

* largest voltage across two terminals of any device in the block, taken before resampling
let stress = 0
foreach across v(xdut.hold)-v(smp) v(xdut.hold)-v(vdd) v(smp)-v(vdd) v(xdut.hold) v(smp) v(vout)-v(xdut.gate) v(vout)-v(vin) v(vout)-v(xdut.bottom) v(xdut.gate)-v(vin) v(xdut.gate)-v(xdut.bottom) v(vin)-v(xdut.bottom)
  let stress = max(stress, vecmax(abs($across)))
end
foreach across v(xdut.control)-v(xdut.gate) v(xdut.control)-v(xdut.bottom) v(xdut.control)-v(smp) v(xdut.control) v(smp)-v(xdut.bottom) v(xdut.bottom) v(xdut.control)-v(vdd) v(xdut.control)-v(xdut.top) v(xdut.gate)-v(xdut.top) v(xdut.top)-v(vdd) v(xdut.gate)-v(vdd)
  let stress = max(stress, vecmax(abs($across)))
end
foreach across v(xdut.gate)-v(xdut.middle) v(vdd)-v(xdut.middle) v(vdd)-v(xdut.bottom) v(xdut.middle)-v(xdut.bottom) v(xdut.middle)-v(xdut.hold) v(xdut.middle) v(xdut.bottom)-v(xdut.hold) v(xdut.bottom)-v(xdut.hold_late) v(xdut.hold_late)
  let stress = max(stress, vecmax(abs($across)))
end
foreach across v(xdut.delay1)-v(xdut.hold) v(xdut.delay1)-v(vdd) v(xdut.delay1) v(xdut.delay2)-v(xdut.delay1) v(xdut.delay2)-v(vdd) v(xdut.delay2) v(xdut.delay3)-v(xdut.delay2) v(xdut.delay3)-v(vdd) v(xdut.delay3) v(xdut.hold_late)-v(xdut.delay3) v(xdut.hold_late)-v(vdd)
  let stress = max(stress, vecmax(abs($across)))
end
let gate_peak = vecmax(v(xdut.gate))
echo "gate_peak_v = $&gate_peak"
echo "stress_v = $&stress"

* uniform 10 ps grid, so that a time is an index
linearize v(vdd) v(vin) v(vout) v(xdut.gate) i(vplate)
let step = 10p
let lsb = 0.8/512

* Ron at nine levels
let ron = vector(9)
let level = 0
while level < 9
  let before = floor((start + level*frame + 11.9n)/step + 0.5)
  let after = floor((start + level*frame + 17.9n)/step + 0.5)
  let ron[level] = ((v(vout)[after] - v(vin)[after]) - (v(vout)[before] - v(vin)[before]))/iprobe
  let level = level + 1
end
let ron_0mv = ron[0]
let ron_100mv = ron[1]
let ron_200mv = ron[2]
let ron_300mv = ron[3]
let ron_400mv = ron[4]
let ron_500mv = ron[5]
let ron_600mv = ron[6]
let ron_700mv = ron[7]
let ron_800mv = ron[8]
let ron_mid = ron[4]
let ron_dev = 100*vecmax(abs(ron/ron_mid - 1))

* bootstrap capacitor against its gate load, from the gate boost at 0 V input
let boost = v(xdut.gate)[floor((start + 11.9n)/step + 0.5)] - v(vin)[floor((start + 11.9n)/step + 0.5)]
let cb_ratio = boost/(v(vdd)[0] - boost)

* hold error and settling after a full-range step, frames 9 and 10
let hold_error = 0
let settle_error = 0
let level = 9
while level < 11
  let sampled = start + level*frame + track
  let first = floor((sampled + 0.5n)/step + 0.5)
  let last = floor((sampled + 80.5n)/step + 0.5)
  let held = v(vout)[first,last]
  let hold_error = max(hold_error, max(vecmax(held) - held[0], held[0] - vecmin(held)))
  let edge_index = floor((sampled - 50p)/step + 0.5)
  let settle_error = max(settle_error, abs(v(vout)[edge_index] - v(vin)[edge_index]))
  let level = level + 1
end

* switch capacitance on vout in hold
let first = floor(499n/step + 0.5)
let last = floor(503n/step + 0.5)
let cout = -1e15*mean(i(vplate)[first,last])*4n/0.1
let hold_error = hold_error/lsb
let settle_error = settle_error/lsb

echo "ron_dev_pct = $&ron_dev"
echo "ron_mid_ohm = $&ron_mid"
echo "hold_error_lsb = $&hold_error"
echo "ron_0mv_ohm = $&ron_0mv"
echo "ron_100mv_ohm = $&ron_100mv"
echo "ron_200mv_ohm = $&ron_200mv"
echo "ron_300mv_ohm = $&ron_300mv"
echo "ron_400mv_ohm = $&ron_400mv"
echo "ron_500mv_ohm = $&ron_500mv"
echo "ron_600mv_ohm = $&ron_600mv"
echo "ron_700mv_ohm = $&ron_700mv"
echo "ron_800mv_ohm = $&ron_800mv"
echo "cb_ratio = $&cb_ratio"
echo "cout_ff = $&cout"
echo "settle_error_lsb = $&settle_error"
.endc
.end
