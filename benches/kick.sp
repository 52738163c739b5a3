sar_comparator fire kick on the real arrays at the 768 and 256 carries
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/sar_core.spice
.include ../design/sar_bootstrap.spice
.include ../design/sar_cdac.spice
.include ../design/sar_comparator.spice
.include ../design/sar_refbuf.spice
.include ../design/sar_bias.spice

.param vdd=1.2 vref=0.8 vcm=0.4
.param carry=0.424

* Four cores run side by side, each with its own input, so that each search below moves one
* input only. Cores plus_early and minus_early hold bit 8's decision at the 768 carry and at
* its mirror, the 255/256 carry. Cores plus_late and minus_late hold the last decision of code
* 768 and of its mirror, P side bits 8 and 7 and N side bits 6 to 0 on ground, moved just
* after smp falls so that they have settled by the same fire, as a late state has.

* Each core starts in hold, tracks for three periods from 2 ns, fires the MSB half a period
* after smp falls and bit 8 one period later. The MSB's plate moves 1.3 ns after its fire,
* about the capture time at tt.

* controller's edges
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vrefin_source 0 {vref}
ven en_source 0 {vdd}
vsample sample_source 0 pwl(0 0 2n 0 2.03n {vdd} 20.75n {vdd} 20.78n 0)
vfire fire_source 0 pwl(0 0 23.875n 0 23.905n {vdd} 25.375n {vdd} 25.405n 0 30.125n 0 30.155n {vdd})
vmove move 0 pwl(0 0 25.175n 0 25.205n {vdd})
vlate late 0 pwl(0 0 21.2n 0 21.23n {vdd})

* one converter with its controller's cells
.subckt carry_core vinp_source vinn_source vrefin_source en_source sample_source fire_source
+ select_p8 select_p7 select_p6 select_p5 select_p4 select_p3 select_p2 select_p1 select_p0
+ select_n8 select_n7 select_n6 select_n5 select_n4 select_n3 select_n2 select_n1 select_n0 vdd vss
rinput_p vinp_source vinp 50
rinput_n vinn_source vinn 50
rreference vrefin_source vrefin 50
xen en en_source vdd vss sg13g2_buf_2
xsmp smp sample_source vdd vss sg13g2_buf_4
xfire cmp_clk fire_source vdd vss sg13g2_buf_4
xcore vinp vinn vrefin smp cmp_clk swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 en cmp_p cmp_n vdd vss sar_core
xcapture_p decision_p cmp_p vdd vss sg13g2_buf_4
xcapture_n decision_n cmp_n vdd vss sg13g2_buf_4
xfanout_p decision_p vss cparasitic c=25f
xfanout_n decision_n vss cparasitic c=25f
xdrive_p8 swp8 select_p8 vdd vss sg13g2_buf_2
xdrive_p7 swp7 select_p7 vdd vss sg13g2_buf_2
xdrive_p6 swp6 select_p6 vdd vss sg13g2_buf_2
xdrive_p5 swp5 select_p5 vdd vss sg13g2_buf_2
xdrive_p4 swp4 select_p4 vdd vss sg13g2_buf_2
xdrive_p3 swp3 select_p3 vdd vss sg13g2_buf_2
xdrive_p2 swp2 select_p2 vdd vss sg13g2_buf_2
xdrive_p1 swp1 select_p1 vdd vss sg13g2_buf_2
xdrive_p0 swp0 select_p0 vdd vss sg13g2_buf_2
xdrive_n8 swn8 select_n8 vdd vss sg13g2_buf_2
xdrive_n7 swn7 select_n7 vdd vss sg13g2_buf_2
xdrive_n6 swn6 select_n6 vdd vss sg13g2_buf_2
xdrive_n5 swn5 select_n5 vdd vss sg13g2_buf_2
xdrive_n4 swn4 select_n4 vdd vss sg13g2_buf_2
xdrive_n3 swn3 select_n3 vdd vss sg13g2_buf_2
xdrive_n2 swn2 select_n2 vdd vss sg13g2_buf_2
xdrive_n1 swn1 select_n1 vdd vss sg13g2_buf_2
xdrive_n0 swn0 select_n0 vdd vss sg13g2_buf_2
.ends carry_core


* cores
vinput_p_plus_early source_p_plus_early 0 {vcm+carry/2}
vinput_n_plus_early source_n_plus_early 0 {vcm-carry/2}
xplus_early source_p_plus_early source_n_plus_early vrefin_source en_source sample_source fire_source
+ move vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vdd vss carry_core
.ic v(xplus_early.xcore.xswitch_p.bottom)=0 v(xplus_early.xcore.xswitch_n.bottom)=0 v(xplus_early.xcore.vref)={vref}

vinput_p_plus_late source_p_plus_late 0 {vcm+carry/2}
vinput_n_plus_late source_n_plus_late 0 {vcm-carry/2}
xplus_late source_p_plus_late source_n_plus_late vrefin_source en_source sample_source fire_source
+ late late vss vss vss vss vss vss vss
+ vss vss late late late late late late late vdd vss carry_core
.ic v(xplus_late.xcore.xswitch_p.bottom)=0 v(xplus_late.xcore.xswitch_n.bottom)=0 v(xplus_late.xcore.vref)={vref}

vinput_p_minus_early source_p_minus_early 0 {vcm-carry/2}
vinput_n_minus_early source_n_minus_early 0 {vcm+carry/2}
xminus_early source_p_minus_early source_n_minus_early vrefin_source en_source sample_source fire_source
+ vss vss vss vss vss vss vss vss vss
+ move vss vss vss vss vss vss vss vss vdd vss carry_core
.ic v(xminus_early.xcore.xswitch_p.bottom)=0 v(xminus_early.xcore.xswitch_n.bottom)=0 v(xminus_early.xcore.vref)={vref}

vinput_p_minus_late source_p_minus_late 0 {vcm-carry/2}
vinput_n_minus_late source_n_minus_late 0 {vcm+carry/2}
xminus_late source_p_minus_late source_n_minus_late vrefin_source en_source sample_source fire_source
+ vss vss late late late late late late late
+ late late vss vss vss vss vss vss vss vdd vss carry_core
.ic v(xminus_late.xcore.xswitch_p.bottom)=0 v(xminus_late.xcore.xswitch_n.bottom)=0 v(xminus_late.xcore.vref)={vref}

* The kit's isolation well has a second operating point with the well below vss, so both
* switch wells start at vss, and the bank starts charged. With smp low at the operating point
* the top plates float, and a 1 Tohm shunt on every node stands in for junction leakage.
.option rshunt=1e12

* The latch regenerates in 10 to 20 ps and the kick is read to a tenth of an LSB.
.options reltol=1e-4

* levels read by the searches
vcommon common 0 {vcm}
vcarry carry_level 0 {carry}

.control
set num_threads=1
let lsb = 2*@vreference[dc]/1024
let carry_level = @vcarry[dc]
let vcm_level = @vcommon[dc]
save v(vdd)
foreach core plus_early plus_late minus_early minus_late
  save v(x{$core}.cmp_clk) v(x{$core}.xcore.topp) v(x{$core}.xcore.topn)
  save v(x{$core}.xcore.xcomparator.dip) v(x{$core}.xcore.xcomparator.din)
  save v(x{$core}.xcore.xcomparator.lp) v(x{$core}.xcore.xcomparator.ln)
end

* Each core's threshold is the plate differential for which din - dip is zero when the second
* stage fires, found by secant steps on the input: three runs, where a bisection on the
* decision would need about eight for 0.1 mV. din - dip compresses at large inputs, so the
* last step is taken between two runs near the threshold, at least 0.5 mV apart. Read earlier,
* when dip and din reach vdd/5, it misses the kick that follows and put the ss_cold threshold
* 1.4 mV away from the one that the decisions bracket.
let offset = vector(4)*0
let residue = vector(4)*0
let separation = vector(4)*0
let residue_old = vector(4)*0
let separation_old = vector(4)*0
let kick = vector(4)*0
let window = vector(4)*0
let offset_old = vector(4)*0
let run = 0

while run < 3
  let index = 0
  foreach core plus_early plus_late minus_early minus_late
    let sign = 1
    if index > 1
      let sign = -1
    end
    let level_p = vcm_level + sign*carry_level/2 + offset[index]/2
    let level_n = vcm_level - sign*carry_level/2 - offset[index]/2
    alter vinput_p_{$core} dc = $&level_p
    alter vinput_n_{$core} dc = $&level_n
    let index = index + 1
  end

  tran 5p 32.5n 0 20p
  let half = v(vdd)[0]/2
  let fired_level = 0.9*v(vdd)[0]

  let index = 0
  foreach core plus_early plus_late minus_early minus_late
    let difference = v(x{$core}.xcore.topp) - v(x{$core}.xcore.topn)
    let spread = v(x{$core}.xcore.xcomparator.din) - v(x{$core}.xcore.xcomparator.dip)
    let lp = v(x{$core}.xcore.xcomparator.lp)
    let ln = v(x{$core}.xcore.xcomparator.ln)
    let lowest = (lp + ln)/2 - abs(lp - ln)/2
    * The integration window runs from the fire, clk at vdd/2, until lp or ln has fallen by
    * a tenth of vdd, when the second stage fires.
    meas tran fire when v(x{$core}.cmp_clk)=half rise=2
    meas tran fired when lowest=fired_level fall=1 from=$&fire
    meas tran at_fire find difference at=$&fire
    let before = fire - 0.5n
    meas tran at_before find difference at=$&before
    meas tran mean avg difference from=$&fire to=$&fired
    meas tran apart find spread at=$&fired
    * A plate still settling from the MSB's move drifts through the window, so the residue is
    * the array's differential carried on to the middle of the window at its slope before the fire.
    let drift = (at_fire - at_before)/0.5n*(fired - fire)/2
    let residue_old[index] = residue[index]
    let separation_old[index] = separation[index]
    let residue[index] = at_fire + drift
    let separation[index] = apart
    if run < 1
      let window[index] = fired - fire
      let kick[index] = mean - residue[index]
    end
    let index = index + 1
  end
  destroy all

  * The second run aims each residue at zero, at least 2 mV from the first, and the third at
  * the secant's threshold.
  if run < 2
    let index = 0
    while index < 4
      if run < 1
        let step = -residue[index]
        if abs(residue[index]) < 2e-3
          let step = 2e-3
        end
      else
        let slope = (separation[index] - separation_old[index])/(residue[index] - residue_old[index])
        let gain = (residue[index] - residue_old[index])/(offset[index] - offset_old[index])
        let step = -separation[index]/slope/gain
        if abs(step) < 0.5e-3
          let step = 0.5e-3*step/abs(step)
        end
      end
      let offset_old[index] = offset[index]
      let offset[index] = offset[index] + step
      let index = index + 1
    end
  end
  let run = run + 1
end

let slope = (separation - separation_old)/(residue - residue_old)
let threshold = residue - separation/slope

let integration_ns = 1e9*window[0]
if window[2] > window[0]
  let integration_ns = 1e9*window[2]
end
let kick_lsb = abs(kick[0])/lsb
if abs(kick[2]) > abs(kick[0])
  let kick_lsb = abs(kick[2])/lsb
end
let shift_plus = (threshold[0] - threshold[1])/lsb
let shift_minus = (threshold[2] - threshold[3])/lsb
let threshold_shift_lsb = abs(shift_plus)
if abs(shift_minus) > abs(shift_plus)
  let threshold_shift_lsb = abs(shift_minus)
end
echo "integration_ns = $&integration_ns"
echo "kick_lsb = $&kick_lsb"
echo "threshold_shift_lsb = $&threshold_shift_lsb"
let kick_plus_mv = 1e3*kick[0]
let kick_minus_mv = 1e3*kick[2]
echo "kick at bit 8 of the 768 and 256 carries: $&kick_plus_mv mV and $&kick_minus_mv mV"
let threshold_mv = 1e3*threshold
echo "thresholds at bit 8 and late, 768 then 256 carry, in mV: $&threshold_mv"
.endc

.end
