sar_comparator input-referred noise, pre-amplifier estimate

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/sar_comparator.spice

.param vdd=1.2 vref=0.8 vcm=0.4

* ngspice has no periodic noise analysis and its devices are silent in transient, so noise_mv is an estimate from .noise.

* The clocked copy resolves +1 mV once and gives the integration window: from dip and din
* leaving ground to the first peak of their difference, after which the latch takes over. The biased copy has clk high and dip, din held through noiseless inductors
* at half the level they reach at that peak. Its input noise is integrated from 10 kHz (the bin
* of a 1024-point record at 10 MS/s) to 1/(2 Tint), the noise bandwidth of an integrator.

vdd vdd 0 {vdd}
vss vss 0 0

* clocked copy
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)
xclock clock clock_source vdd vss sg13g2_buf_2
vclocked_p clocked_source_p 0 {vcm+0.5m}
vclocked_n clocked_source_n 0 {vcm-0.5m}
rclocked_p clocked_source_p clocked_p 50
rclocked_n clocked_source_n clocked_n 50
xplate_p clocked_p vss cap_cmim w=26.9u l=26.9u
xplate_n clocked_n vss cap_cmim w=26.9u l=26.9u
xclocked clocked_p clocked_n clock clocked_outp clocked_outn vdd vss sar_comparator
xclocked_load_p clocked_outp vss cparasitic c=3f
xclocked_load_n clocked_outn vss cparasitic c=3f

* biased copy
vhigh high_source 0 {vdd}
xhigh high high_source vdd vss sg13g2_buf_2
vnoise_p biased_p 0 dc {vcm} ac 1
vnoise_n biased_n 0 dc {vcm}
xbiased biased_p biased_n high biased_outp biased_outn vdd vss sar_comparator
xbiased_load_p biased_outp vss cparasitic c=3f
xbiased_load_n biased_outn vss cparasitic c=3f

* The inductors start small so that the transient sees a stiff hold, and are raised before .noise.
vhold hold 0 {vdd/4}
lhold_p xbiased.dip hold 1n
lhold_n xbiased.din hold 1n

.control
set num_threads=1
* KLU gives wrong .noise results
option sparse
save v(vdd) v(clock) v(xclocked.dip) v(xclocked.din) v(clocked_outp)
tran 2p 6n

let half = v(vdd)[0]/2
let start_level = v(vdd)[0]/50
let common = (v(xclocked.dip) + v(xclocked.din))/2
let difference = v(xclocked.din) - v(xclocked.dip)
meas tran fire when v(clock)=half rise=1
meas tran decision when v(clocked_outp)=half rise=1
meas tran start when common=start_level rise=1
* The window ends at the first peak of the difference. The latch kicks back onto dip and din
* through the second stage's inputs and can make a later, larger peak, which would stretch the
* window and understate the noise.
let slope = deriv(difference)
meas tran growing when difference=0.3e-3 rise=1
meas tran first_top when slope=0 fall=1 from=$&growing
let window_end = first_top
if window_end > decision
  let window_end = decision
end
meas tran peak max difference from=$&fire to=$&window_end
let peak_level = 0.98*peak
meas tran peak_time when difference=peak_level rise=1
meas tran peak_common find common at=$&peak_time
let window = peak_time - start
let bandwidth = 1/(2*window)
let hold_level = peak_common/2
set bandwidth = "$&bandwidth"
set hold_level = "$&hold_level"
echo "integration window $&window s, held at $&hold_level V"

delete all
alter vhold dc = $hold_level
alter lhold_p = 1e3
alter lhold_n = 1e3
noise v(xbiased.dip,xbiased.din) vnoise_p dec 50 10k $bandwidth

* the log sweep stops below the band edge, so the last decade fraction is added at the last density
let last = length(noise1.frequency) - 1
let variance = inoise_total^2 + noise1.inoise_spectrum[last]^2*($bandwidth - noise1.frequency[last])
let noise_mv = 1e3*sqrt(variance)
echo "noise_mv = $&noise_mv"
.endc

.end
