# Design notes

Each entry is a failure met while building rutwake-sar, with what caused it and what we changed. Figures come from the schematic unless an entry says otherwise, and name the `signoff sim` bench and corner that gave them.

## Controller

**Icarus could not read the kit's cell Verilog.** The kit models its flip-flops with edge-sensitive specify paths under `ifnone`, which Icarus rejects, so the co-simulated controller would not compile. We keep functional views of the few kit cells that sar_ctrl instantiates in rtl/sim/kit_cells.sv and compile those for d_cosim. The SPICE view still uses the kit's own cell netlists.

**Flip-flops stayed unknown until the first pd edge.** Icarus starts every register at X, and an asynchronous reset that is already asserted at time zero never produces the edge that clears them. The benches therefore raise pd at 1 ns and release it at 10 ns, which also matches how the macro is used.

**Yosys put an inverter on the reset of every flip-flop.** The kit's flip-flop resets on a low input, and Yosys inverted pd separately for each register, on a net with no stated drive. The RTL now drives reset_n from one sg13g2_inv_4 and the registers take it directly.

**The controller on transistors was too slow for CI.** With 58 flip-flops, `adc_tt` spent about 1.9 s of CPU a simulated nanosecond. Each decision is now held in a cross-coupled pair of kit gates rather than in flip-flops, and the netlist has 41 flip-flops. KLU and a relative tolerance of 1e-3 are set in `adc_tt` alone, giving about 0.7 s a nanosecond. KLU is not set globally, because it breaks the `.noise` analysis of `comparator_noise`. On the 8-core machine of the latest `signoff run`, with seven other runs sharing it, `adc_tt` had not finished after the 45 minutes it then had, and function_tt gave no value. We ran the first 400 ns of its deck at tt in five variants while the cores were shared: as committed it took 428 s, with the default sparse solver 518 s, with trapezoidal integration 421 s, and with the time step capped at 250 ps and 1 ns instead of the 100 ps print step 392 s and 368 s. None of these changes was taken, since the largest saving is 14 % and would need the step check of finding R6 redone. `adc_tt` now has 90 minutes, the longer limit for this bench alone that the architecture's risk table plans. Run alone with `signoff sim` at tt, with one other ngspice run on the machine, it took 2928 s. A copy of its deck whose first 229 wake-count edges came at four times the pin rate, which saves 1068.75 ns of simulated time, took 2797 s, so the time goes into the clock edges rather than the quiet spans between them. Its first two codes read 70 and 198 where the deck as committed reads 74 and 199, because the reference had 440 ns instead of 1.5 us to settle after en. It was not taken.

**A 10 ps step on the transistor controller did not finish.** Finding R6 asks that one conversion give the same code at 100 ps and 10 ps steps. With the controller on transistors and KLU, a 10 ps run of `adc_tt` stopped with "timestep too small" at 481 ns, after 1751 s of CPU, before the first conversion. The step check was therefore made on the co-simulated `adc_dc` deck at tt, whose analog part is the same sar_core, run to 1.63 us with `tran 10p`. Its first conversion, the -0.72 V level, read 74, as it does in the 100 ps run of `signoff run`, with dvalid 2.4 ps apart in the two runs. The 10 ps run took 820 s of wall time while the full `signoff run` shared the cores. Only this one conversion was compared, and the controller on transistors has no 10 ps result.

**A late decision could set both sides of a bit.** This was finding S3 of the second review. Each bit now has one cross-coupled latch, and the timeout enters it as a forced 0, so plate drive and dout come from the same single result. The `transitions` bench converts inputs 0.05 mV above the 512 and 768 transitions. At tt it read 512 and 755 with a fitted error of 0.47 LSB (row `transition_error`).

**A decision in the time step of its timeout edge hung Icarus.** The first model raised its comparator output through a delayed nonblocking assignment. When that update came due at the rising edge that ends the decision's window, Icarus applied it among the controller's own flip-flop updates, so the bit latch saw its set request and the timeout's reset request in one time step, and the zero-delay pair of kit NOR gates oscillated without end. The model now raises its outputs in the active region, after a plain delay, and the controller bench's frames with a decision 10 ps before, at and 10 ps after the timeout edge finish, with each bit on one side only.

**A zero-width cmp_clk pulse follows a decision at its timeout edge.** In those frames Icarus updates window before the pending flag reaches armed, so fire and cmp_clk pulse for zero time at the rising edge before the next bit fires at the falling edge. The controller bench counts these pulses apart from the fires (10 in its run) and the model takes no decision from a pulse shorter than 1 ps. In the synthesized controller window and pending switch on the same edge, so the same race depends on their clock-to-output delays; it has not been simulated with gate delays, and the flow's timing does not look at glitches on fire.

**The synchroniser counts an edge at reset release.** The clock gate passes clk as soon as the controller's pd input falls, so a release while clk is high is a rising edge of the gated clock, and en then rises one clk edge after the release instead of two. Every flip-flop but the synchroniser's first loads its reset value on that edge. The controller bench counts gated clock edges from the release, two to en and 240 more to ready.

**The flow left the kept kit cells unpowered.** OpenROAD's global_connect skips every dont_touch instance, so in the first run of the controller's flow all 66 kit cells that the RTL instantiates had no VDD or VSS in the placed database. flow/keep_cells.tcl now joins the supplies before it sets dont_touch, and the routed database of `ctrl_flow` has no unconnected supply pin.

**The resizer stopped on clear's fanout.** clear drives the twenty nor3 gates of the bit latches, over the kit's fanout limit of 8, and the resizer cannot put a buffer in front of a dont_touch pin, so global placement stopped with RSZ-3006. flow/keep_cells.tcl splits clear over three sg13g2_buf_2 before the latches become dont_touch. The SPICE view from rtl/synth.tcl still drives all twenty from the flip-flop.

**The clock tree builder crashed in the fire logic.** gated_clk also enters the logic that arms each window and fires the comparator, and the tree builder followed it through the request gates into the latches' loops, then stopped with a segmentation fault while balancing latency, even with the loops' arcs disabled. flow/cts_before.tcl disables the gated clock's two data inputs while the tree is built and flow/cts_after.tcl restores them, and the tree is built with -no_insertion_delay, since the balancing still crashed on the inverter that clocks the falling-edge register.

**The flow's final report never ended.** After the timing report, final_report.tcl saves images through the GUI, which stopped on a dummy clock load's floating output (GUI-0111) and waited for seven minutes until we stopped it. flow/corner_slack.tcl, which runs just before, now ends the step.

**The flow timed paths the controller never takes in one period.** The first constraints gave the forced 0 half a period from the rising edge to a settled plate, with nothing for the fire's own path from the falling edge at the pin to cmp_clk, and timed every path into the dout registers in one period, although dout loads the bit latches only at the edge into cycle 14. flow_setup read −0.258 ns, then −0.061 ns with the fire credited, and −0.499 ns with the decisions alone given two periods, each time on a latch that settles long before dout loads it, and in two of those runs behind 28 buffers that the flow's repair had put in front of a dout register. flow/sar_ctrl.sdc now credits 0.4 ns of the fire path (0.41 ns at the fast corner, 0.99 ns at the slow one in ctrl_flow's report) and gives the decisions and the latches of bits 0 to 8 two periods to dout, since bit d is forced at the latest at the edge into cycle 4 + d. The last bit's latch keeps one period. `signoff sim signoff/rutwake_sar.toml ctrl_flow` then gave 0.073 ns of setup slack at the slow corner, on smp, and 0.073 ns of hold slack at the fast one, with no buffer chain.

**The capture path takes longer than its budget line.** The architecture gives capture and driver 0.3 ns. In `ctrl_flow` (routed, slow corner, 5 % derate) cmp_n to swn[2] takes 1.47 ns through the capture buffer, the request gates, the latch and the plate driver. It still meets the 1.95 ns left of the bit cycle, with 0.38 ns to spare in that run.

## Controller supply

sar_power (design/sar_power.spice) switches the controller's supply off in power-down, holds the controller in reset until that supply is back, and clamps every controller output that another block sees. In design/sar_adc.spice its reset output drives sar_ctrl's pd pin and vctrl is sar_ctrl's vdd, so sar_ctrl's ports are unchanged. The pd input buffer, the delay and the clamps run from vdd and stay on in power-down, while the bank and the controller sit on vctrl.

| Port | Direction | Description |
|---|---|---|
| pd | input | the macro's power-down pin |
| reset | output | pd, with its fall held back by 37 to 54 ns, to sar_ctrl's pd |
| vctrl | supply | the controller's switched supply |
| en, smp, cmp_clk, swp8 to swp0, swn8 to swn0, dout9 to dout0, dvalid, ready | clamp | the controller's outputs, pulled to vss while reset is high |
| vdd, vss | supply | always on |

**Header, bank and delay sizes.** The figures for single devices come from hand operating-point and AC runs of one device at each corner. An lv PMOS with the full supply across it and its gate at its source leaks 12.1, 3.19, 1.87 and 1.23 nA/um at 0.13, 0.2, 0.3 and 0.5 um length at ff and 125 C, and at 0.2 um its on-resistance at 10 mV across is 3250, 3640 and 2930 ohm um at tt, ss_cold and ff_hot. The header MH is therefore 90 um at 0.2 um: 36, 40 and 33 ohm, which drop 11, 12 and 10 mV at the controller's average 0.3 mA, and 0.29 uA off at ff_hot, where a header for the edge peaks would leak 2.2 to 4.5 uA (finding U3). The edges draw about 1.6 pC a period, which the bank MB supplies: 400 PMOS devices of 10 um by 2 um, 8000 um2 at 12.5 fF/um2 (ff_hot), or 100 pF, which lose 16 mV a period if the header gave nothing. The bank is a PMOS because its gate leaks 0.50 nA/um2 at ff_hot where an NMOS gate leaks 5.4 nA/um2, 4 uA against 43 uA while the controller runs. The held reset is a ramp through a 100 kohm rppd resistor RR onto a 0.49 pF cap_cmim CR, fed through the switch MRP only while pd is low, so the delay draws nothing in power-down. MRN empties the ramp when pd rises, and an inverter and a buffer square it.

Hand runs of sar_power with the synthesized controller on transistors on vctrl, the clock running and pd released at 10 ns gave the release below. The delay is measured from pd's fall to reset's fall at half supply, and it is the same within 0.1 ns with sar_power alone and a 4 kohm load on vctrl, where reset rose 1.6, 2.7 and 1.1 ns after pd at tt, ss_cold and ff_hot. The held reset outlasts the supply's settling by 18 to 32 ns at every corner.

| Corner | vctrl within 10 mV of vdd | reset falls | Peak supply current | Lowest vctrl from 60 to 100 ns |
|---|---|---|---|---|
| tt | 20.1 ns | 44.0 ns | 10.4 mA | 1.192 V |
| ss_cold | 21.9 ns | 53.6 ns | 7.0 mA | 1.072 V |
| ff_hot | 18.9 ns | 37.0 ns | 14.4 mA | 1.310 V |

The peak is the bank charging through the header just after the release; the benches' supply is ideal, so it shows nowhere else. When pd rises the bank is still charged and the controller, already in reset with its outputs clamped, drains it by its own leakage, which at the 6.5 uA of ff_hot would take about 20 us. That estimate was not simulated, and pd_current's operating point is the drained state.

**Power-down current.** `signoff sim signoff/rutwake_sar.toml pd_current --corner C --at temp=125` on the committed deck gave the figures below. vctrl falls to tens of mV, since the controller's cells leak far more than the off header supplies. The same hand release run at ff_hot drew 0.36 uA while pd was high, from sar_power and the controller together, so about 1.24 uA of the 1.597 uA is in the analog core. The stretch row is met at every corner and has left the pending list.

| Corner | ipd_ua at 125 C | vctrl_v | CPU minutes |
|---|---|---|---|
| tt | 0.435 | 0.0178 | 1.87 |
| ss_cold | 0.115 | 0.0418 | 1.80 |
| ff_hot | 1.597 | 0.0127 | 1.80 |

**The controller converts on its switched supply.** `signoff sim signoff/rutwake_sar.toml adc_tt --corner tt` with the controller on vctrl read 73, 198, 323, 449, 574, 700, 825 and 950, the codes it read on vdd, with code_error_lsb 0.554 as before and power_mw 0.376 against 0.378. vctrl fell to 1.187 V at its lowest while converting (vctrl_min_v), 13 mV below vdd. The deck starts vctrl at vdd by `.ic` beside the flip-flops' ready state, and the run took 40.0 CPU minutes with one to two other runs on the machine, under its 50-minute limit.

**KLU gained nothing in pd_current.** Finding U2 planned KLU with reltol 1e-3 for the power-down bench. The deck already ran at 1e-3, and with KLU added it gave 0.43472 against 0.43468 uA at tt and 1.5974 against 1.5973 uA at ff_hot, with vctrl the same, in 1.85 against 1.87 and 1.86 against 1.80 CPU minutes on the shared machine. Both solvers went through gmin stepping, and KLU first met a singular matrix at swp7 at tt. The deck keeps the default solver. Three corners now cost about 5.5 CPU minutes, against 9.0 in the table under Sign-off cost; we did not trace why.

**The wake bench sees the held reset.** benches/cosim_core.inc now bridges controller_pd to the co-simulated controller. The wake deck drives it from sar_power's reset, with sar_power's clamps on the kit cells that stand in for the controller's outputs, and adc_dc ties it to pd with a 0 V source, since its input levels are timed from the release at 10 ns. The codes after the release therefore come later by the held reset rounded up to a rising clock edge, 56 ns at ss_cold, so the wake deck now ends at 3.875 us, 11.4 ns after the third code's strobe at ss_cold.

`signoff sim signoff/rutwake_sar.toml wake --corner C` on the committed deck gave the figures below, against 1.608 us at every corner before. The CPU minutes were taken with two or three other runs on the machine, against 4.1 to 4.3 minutes in the table under Sign-off cost; the deck is 55 ns longer, and the rest of the difference was not traced.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_us (wake, wake_charged) | 1.652 | 1.665 | 1.646 |
| codes after ready | 950 950 950 | 952 952 952 | 948 948 948 |
| vref_release_mv | 0.006 | 0.006 | 0.024 |
| vref_peak_mv | 0.06 | -1.78 | 2.47 |
| CPU minutes | 7.11 | 6.73 | 6.85 |

## Sampling switch

**The bootstrap well found a second operating point.** The isolated p-well under the boosted devices is also the capacitor's bottom plate, and the operating point could settle with it below vss. Every deck that holds sar_bootstrap starts both wells at vss with `.ic`.

**The bottom plate was pulled below vss at hold start.** When Mkeep and Mreset let go together, the gate's charge sharing pulled the bottom plate 0.17 V below vss. Mkeep now releases about 200 ps after hold falls, behind a chain of four inverters.

**On-resistance is about 600 ohm, not the 150 ohm of the architecture table.** The switch width is set by leakage into the held plate at ff_hot, where the input swings to the other end of the range during the hold (finding S4). At 1.4 um the `switch` bench gives a hold error of 0.082 LSB at ff_hot, under the 0.1 LSB row, and an on-resistance of 602, 804 and 616 ohm at tt, ss_cold and ff_hot. Tracking settles with a time constant near 0.8 ns against 18.75 ns of tracking, so the higher value costs no settling error. The flatness row is met at every corner.

**The kit's generators broke the spacing rules on narrow devices.** With their default vias, sg13g2::sg13_lv_nmos_draw and sg13_lv_pmos_draw put the Metal2 of source and drain 0.055 um from the gate contact's Metal2 on every device under about 0.5 um wide (M2.b, V1.b), left the Metal1 of a 0.3 um device 0.16 um from the gate contact (M1.b) and under the minimum Metal1 area (M1.d), and drew the two gate contacts of the two-finger switch 0.08 um apart. layout/sar_bootstrap.tcl now turns the generator's source and drain vias off and draws its own below each device on a Metal1 extension, moves the gate contact 0.1 um further out (gate_to_polycont 0.32), and joins the switch's gate contacts with conn_gates.

**The isolated well was too small for its devices.** The kit's rule nmosi.b asks nBuLay to enclose every active area in the isolated well by 1.24 um, which leaves 5.28 um of an 8 um isolbox for the cascode, the switch, the input device, the follower and the well tie in one row. They need about 6.6 um, so the isolbox is 10 um by 6 um, and Xisolation in the schematic follows the drawing.

**The capacitor's top plate was open.** Magic fills a TopVia1 area with 0.42 um cuts 0.1 um inside its edge, so the first 0.6 um area held none, and a Via4 painted over the same spot replaced the TopVia1 anyway, because both contacts have an image on the Metal5 plane. The island now has a 0.8 um TopVia1 area with the Via4 beside it.

**Tcl divides whole numbers as whole numbers.** The input device's length of 1 um is written as the integer 1, so `$l / 2` gave 0 and the device was placed over the switch (Cnt.b). Every half length in the script divides by 2.0.

**The drawn switch couples its input to the held plate.** In the first arrangement the drain stub of the switch ran down between its two source stubs to neighbouring vin and vout tracks. Magic found 1.91 fF between vin and vout, and the switch bench gave a hold error of 0.79 LSB at tt, against 0.083 LSB on the schematic at ff_hot (`signoff sim signoff/sar_bootstrap.toml switch --schematic --corner ff_hot`). The sources now join on a short Metal3 strap inside the well, only the input device's source runs down to the vin track, and vin and vout sit at opposite ends of the track stack. That leaves 0.76 fF, mostly between the Metal1 of the drain and its two neighbouring sources and their vias, and a hold error of 0.32, 0.53 and 0.42 LSB at tt, ss_cold and ff_hot. These figures come from a signoff run on a scratch copy of the configuration whose schematic lacks the Xisolation line, since signoff cannot extract the isolbox (below), so the well's junctions are missing from them. The switch is now one finger at the right end of the well's row, so that its drain has no neighbour but the well's ring. Its contacts sit 0.45 um from the gate instead of 0.19 um, and a vdd shield on Metal1 and Metal2 runs over the channel between them down to the ring. vin falls from the source on Metal2, and vout leaves the drain on Metal3 to the right, over the ring, to its pin outside the well. Magic's extraction (build/layout/sar_bootstrap.extracted.spice, below) finds 0.006 fF between vin and vout and 0.05 fF between the gate and vout. A shield on the gate instead of vdd screened nearly as well (0.011 fF), but put 0.40 fF between the gate and vout, and the gate falls after the switch opens.

**signoff cannot check or extract the isolation well.** The isolbox is drawn by the kit's KLayout PCell (layout/isolbox.py) and read into Magic read-only, since Magic's generators draw nBuLay and its NWell ring but not the Recog.diode marker and text that the kit's LVS deck needs to find the device. `signoff run signoff/sar_bootstrap.toml` then reports for lvs "in the schematic, Xisolation uses isolbox, which is neither a defined subcircuit nor a device of the kit", and for pex "Magic can't extract the isolbox of sar_bootstrap: name the project's own netlist as its 'extracted'", so ron_flatness gets no value. With the Xisolation line taken out of a scratch copy of the schematic, the same layout passes signoff's DRC and LVS and extracts 78.9 fF of wiring, and the switch bench gives ron_flatness of 3.1, 5.7 and 3.3 % at tt, ss_cold and ff_hot on that extraction. layout/extract_bootstrap.tcl, run by `make layout`, now has Magic extract the drawn cell's devices and capacitance and adds the isolbox with the size of its NWell ring and the nets that Magic finds on its ring contacts, on the well's tie and on the substrate. signoff/sar_bootstrap.toml names that netlist as the cell's `extracted`, and pex passes with it (77.29 fF of wiring), so the spec rows are simulated on it. lvs still fails with the same words. `make lvs-bootstrap` stands in for it (below).

**A longer switch channel leaks more.** A switch channel longer than 0.13 um was meant to cut the subthreshold leakage at ff_hot. It does the opposite in this kit: the switch bench on scratch copies of the schematic (`signoff sim signoff/sar_bootstrap.toml switch --schematic --corner ff_hot`) gave a hold error of 0.083, 0.122, 0.198 and 0.253 LSB at 0.13, 0.15, 0.18 and 0.2 um, and an operating point of the 1.4 um device alone at ff and 125 C, with 0.76 V on the drain, 0.04 V on the source and gate and body at 0 V, draws 2.67 nA at 0.13 um, 7.49 nA at 0.2 um and 16.5 nA at 0.5 um. The switch therefore keeps 0.13 um and narrows to 1 um: 0.059 LSB at ff_hot on the schematic, with Ron of 762, 961 and 805 ohm at tt, ss_cold and ff_hot.

**The drawn gate loop flattened the boost.** The first extraction that held the isolbox gave ron_flatness of 16.8 % at ss_cold, over the 15 % row, and a hold error of 0.68 LSB there (`signoff run signoff/sar_bootstrap.toml`). The gate ran on a gate track and a diffusion track joined on Metal4, and with the top plate's wiring it loaded the 218 fF capacitor with about 16 fF more than the schematic, so the bootstrap capacitor's ratio to its load (cb_ratio) fell from 16.3 to 7.3 at tt. At ss_cold the lower boost made Ron rise with the input, and the slower gate still moved the held plate after the bench's hold window opens, 0.5 ns after the sampling edge. The gate's two diffusion terminals now rise straight to its one track, which has a free track beside it, and its wiring fell from 11.3 to 4.6 fF. That left 11.4 % and 0.43 LSB at ss_cold. In trials on that run's ss_cold netlist, a hold inverter of twice the width brought the hold error to 0.053 LSB, and a 14 um capacitor (296 fF) on top of it brought ron_flatness to 7.5 %, where a 16 um one gave 5.5 %. Mholdp is now 2 um, Mholdn 1 um and Cboost 14 um square, and the cell grew from 1073 to 1109 um². `signoff run signoff/sar_bootstrap.toml` now gives ron_flatness of 1.97, 7.84 and 1.47 % and a hold error of 0.011, 0.059 and 0.052 LSB at tt, ss_cold and ff_hot on the extracted netlist, where the schematic gives 0.50, 1.00 and 0.55 % and 0.001, 0.004 and 0.059 LSB.

**The bottom plate lagged the input at ss and 125 C.** At a crossing outside the sign-off (ss, 1.08 V, 125 C, bcs resistors and capacitors) the extracted switch gave ron_flatness of 26.4 %, with Ron rising from 1287 ohm at 0 V to 1703 ohm at 0.8 V (`signoff sim crossings/crossings.toml switch --corner ss_bcs_hot`). A copy of that run's deck that printed v(xdut.bottom) - v(vin) showed the bottom plate still 63 mV below an input of 0.8 V at 12 ns into tracking and 8 mV below it at 18 ns, and the gate only 0.908 V above vin against 0.991 V at an input of 0 V. The plate was still settling, not drooping: it closes on vin through the 0.15 um by 1 um Minput, and the capacitor had grown to 296 fF. Minput is now 0.5 um long. On that copy the plate is within 4 mV of vin at 12 ns, where a length of 0.3 um gave 3.8 % and a width of 0.3 um at 1 um length 5.4 %. On the extracted netlist the crossing now gives 5.6 % at ss_bcs_hot and 4.5, 2.0, 1.0 and 1.1 % at ss_bcs_cold, ff_low_hot, ff_wcs_hot and ff_wcs_cold, with hold errors from 0.007 to 0.090 LSB. `signoff run signoff/sar_bootstrap.toml` gives ron_flatness of 1.81, 4.17 and 1.30 % and a hold error of 0.010, 0.057 and 0.052 LSB at tt, ss_cold and ff_hot, where it gave 1.97, 7.84 and 1.47 % before. stress_v there is 1.392, 1.295 and 1.491 V, as before, and gate_peak_v rose by 3 to 6 mV to 1.915, 1.814 and 2.005 V, since the gate now rides on a settled plate. The highest stress_v of the crossings, 1.503 V at ff_wcs_cold, is the same with either length.

**The kit's LVS deck leaves the isolbox's tub unnamed.** The kit's KLayout deck (run_lvs.py) connects the isolbox's nBuLay terminal to nBuLay alone, and it drops the taps of the NWell ring under the Recog.diode marker, so the terminal always extracts as a net of its own and can never match vdd (IHP-Open-PDK issue 875). The deck also read no circuit from the schematic as written, with or without a title line, since its reader takes X lines as calls of subcircuits and wants MOS devices as M, the capacitor as C and the isolbox as D. layout/lvs_bootstrap.py (`make lvs-bootstrap`) writes the schematic in that form with the isolbox's nBuLay terminal on a net of its own, runs the kit's deck on build/layout/sar_bootstrap.gds, lists every net, device and pin that does not match, checks the isolbox line of Magic's extraction against the schematic's, and exits non-zero on any difference. It matches the committed layout. Scratch copies with the switch's source via removed, with the vias of the well's ring removed, and with a 13 um capacitor each gave a mismatch, the second one also in the isolbox line.

## Reference buffer and bias

**vref sat 30 mV high.** The lv NMOS mirror under the OTA gained about 20 % of current between 0.35 V and 0.8 V of drain voltage even at 2 um length, so the OTA output carried a systematic offset. M8 is now cascoded by M8C from a stacked diode M7C, so it sees the drain voltage of M7.

**The bank could charge towards vdd in sleep.** This was finding S1. With the OTA and bias off, nothing held vref, and the pass device's leakage could take the bank near 1 V over a long sleep, which the buffer cannot sink before ready. MDIS now discharges vref to vss while en is low. The `wake_charged` bench, since merged into `wake`, slept for 2 us starting with the bank at vdd; at tt it woke in 1.608 us with vref never above 0.8 V.

**The bias leaked 1 uA at ff_hot in power-down.** With its gate at vss but its drain at vdd, the 1 um MN2 of the beta multiplier still leaked through the resistor. The resistor's foot now opens in power-down through MNF.

## Whole converter

**Every co-simulated bench failed its operating point.** With smp low at power-up, the top plates and both bootstrap capacitors connect only to capacitors and off devices. Gmin and source stepping failed, and the transient operating point ended in NaN on every node. A 1 Tohm shunt on every node (`.option rshunt=1e12`) is set in the co-simulated benches and in `adc_tt`. It stands in for junction leakage, and moves a held top plate by under 1 uV in a conversion.

**The DAC clipped short of full scale.** This was finding S5. Bits 5 and 3 (40 units) track the input on their bottom plates, so input and DAC scale alike with the top-plate parasitic. On the schematic that parasitic is near 14 units against the 87 fF (about 40 units) budgeted for layout, so the gain is 0.95 and full scale reaches about ±0.84 V. The `transitions` bench at tt read 985 and 38 at ±0.78 V, within 0.46 LSB of the line through the DC set's ends (row `full_scale`). The gain should come close to 1 once the extracted parasitic is in.

**Full scale read 1.25 LSB low at ff_hot.** The `transitions` bench at ff_hot read 982 at +0.78 V where the line through its codes at ±0.72 V gives 983.25, against the 1 LSB of row `full_scale`. At tt and ss_cold the same row read 0.458 and 0.625 LSB. To tell a bent transfer curve from the quantization of single codes, we converted 16-level staircases 0.4 mV apart around -0.78, -0.72, +0.72 and +0.78 V on copies of the ff_hot `transitions` deck. The 946 to 947 and 76 to 77 transitions sit at +720.0 and -720.0 mV, so both ends of the fit lie on the edge of a step and read half an LSB high, and the line through the transitions near ±0.72 V puts the 982 to 983 transition within 0.04 LSB of where it was found. The converter does not clip at ff_hot; a single code carries up to half an LSB of quantization, and a line through two more codes adds up to about half an LSB again, so row `full_scale` can miss by chance at any corner. Its limit stays, and it stays on the pending list at ff_hot. The `full_scale` bench now converts eight levels 0.35 mV apart around each of the four inputs and judges the transitions near ±0.78 V against the line through those near ±0.72 V (row `full_scale_transition`). Run alone with `signoff sim` at each corner, it gave 0.09, 0.01 and 0.268 LSB at tt, ss_cold and ff_hot.

**adc_tt's latch decisions flipped at reltol 1e-3.** With the redesigned comparator and both drawn cells extracted, `adc_tt` at tt read 73, 204, 324, 455, 569, 699, 826 and 956, an error of 8.6 LSB after the two-point fit, where `adc_dc` converts the same inputs to 73, 198, 323, 449, 574, 700, 825 and 950. A short copy of the deck, whose controller came from a scratch copy of the RTL with a 20-cycle wake count and which saved the comparator's inner nodes, showed the cause. At one decision the top plates stood 3.2 mV apart with topn the higher, dip led din by 9 mV and ln had fallen 47 mV below lp, so the latch was going the right way. The next time step was 87 ps long, and after it lp was at 0.47 V and ln at 0.82 V. The latch regenerates with a time constant of some 10 to 20 ps, and gear's implicit step turns a difference that grows over a step much longer than that into a smaller one of the opposite sign. At reltol 1e-3 the longest step in the 0.2 to 0.8 ns after each fire was 55 to 100 ps. The schematic comparator took steps as long (47 to 74 ps), and its `adc_tt` codes differed from those of `adc_dc` in one level of eight. At reltol 1e-4 the same copy took at most 49 ps there and decided every bit on the side of its top-plate difference. `adc_tt` now runs at reltol 3e-4 with KLU. Started at ready (under Sign-off cost), it reads 73, 198, 323, 449, 574, 700, 825 and 950 at both 3e-4 and 1e-4, the codes of `adc_dc`, with 0.378 and 0.377 mW, and at 1e-3 it still reads 193 and 327 for the second and third levels. `adc_dc` runs at 3e-4 as well, where all 44 codes agreed with 1e-4 at tt (below).

**The comparator's fire moves the top plates apart.** In the four runs of that copy (extracted at 1e-3 and 1e-4, schematic at 1e-3, and extracted with the controller co-simulated at 1e-3), topp rose by 10 to 13 mV and topn by 7 to 9 mV within 0.1 ns of each fire, so the plates moved 2.8 to 4.8 mV apart at every decision from 0.07 V to 0.42 V common mode. It acts as a fixed offset of about 3.5 mV that the two-point fit removes. The comparator benches, whose plates are one capacitor each, show no such step, so its cause lies in how the core loads the two plates, and it was not traced further.

## Carries and memory

**Every plate moved 1 ns after its decision in the co-simulated benches.** This was finding V6. ngspice's d_cosim model delays each of its outputs by its own delay parameter, 1 ns unless given, and benches/cosim_core.inc had set only the bridges' delays. It now sets `delay=1p`, so the kit cells around the controller carry the only delays. adc_dc now prints smp's delay from the clock's falling edge (smp_delay_ns). The runs below were made with `signoff sim` on the committed DAC before the drivers were resized; the "before" figures of adc_dc and wake are those of the clean-clone CI run of commit 8682642, and smp's delay before comes from a copy of the adc_dc deck cut after its first conversion.

| Figure | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| smp_delay_ns | 1.119 | 0.120 | 1.103 | 0.104 |
| adc_dc, DC set codes | 73 198 323 449 574 700 825 950 | the same | 76 200 324 449 574 699 824 948 | the same |
| adc_dc, code_error_lsb | 0.554 | 0.554 | 1.126 | 1.126 |
| adc_dc, transition_error_lsb | 0.343 | 0.337 | 0.360 | 0.420 |
| wake, wake_us | 1.652 | 1.651 | 1.646 | 1.645 |
| wake, code after ready | 950 | 950 | 948 | 948 |

**The DC set could not see a missing code.** The DC set sits 59 LSB or more from every major carry, so the converter skipped codes at ff_hot and remembered its last sample at ss_cold while every row passed (findings V1, V4, X1, X2). adc_carry converts staircases across the 256, 512 and 768 carries, each placed around the carry of the model fitted at that corner, two staircases near ±0.72 V that give the line the carries are judged against, and a memory group of four levels near +0.31 V, each converted after −0.72 V, after +0.72 V and in a slow rising sequence. The transition inputs of adc_dc, which sat 12 LSB from their carries at ideal-gain positions (finding V4), are gone with their row transition_error. We ran adc_carry first on the committed design, with `signoff sim signoff/rutwake_sar.toml adc_carry --corner ff_hot,ss_cold`. At ff_hot the 256 staircase read 255 at none of its levels and the 768 staircase never reached 768 (767 read at eleven levels), so carry_width read 0. At ss_cold the memory group read 699 699 699 700 after −0.72 V, 703 at all four levels after +0.72 V and 700 700 701 701 in the slow sequence, a memory of −0.75 and +2.50 LSB, and the carries were 0.40 LSB off the line. The ss_cold run also failed outright: its first conversion after the wake count read 71 where the next three levels of the −0.72 V staircase read 70, so that staircase held no rising transition. The bench now converts one lead-in level before the first staircase and judges it nowhere, and its line staircases have eight levels 0.35 mV apart, as in adc_dc.

**Plates on vref followed the kick and the moves.** This was findings V1 and X1. A pull-up sees only vref as its |Vgs| and has 8.7, 7.8 and 5.4 times the resistance of an NMOS of the same width at ss_cold, tt and ff_hot, so with pull-ups as wide as the pull-downs a plate on vref rose about three times as far as one on ground at each fire, and the side with more plates on vref jumped further. At ff_hot the differential at bit 8's fire of the 768 carry went from +7.7 to −2.7 mV and the comparator decided 0. Every pull-up is now six times its bit's load-scaled pull-down (24, 12, 6, 3 and 1.5 um for bits 8 to 4), and wide devices are split into fingers of at most 4 um, because a single 24 um finger of the kit's lv PMOS had 1.8 times the resistance of six 4 um fingers at ff_hot and 2.6 times at ss_cold. These figures come from block decks and copies of the adc_dc deck with their levels replaced, at the corner named, on the committed comparator. Tried on the way:

| Change | Result |
|---|---|
| Pull-ups six times as wide in one finger | the plates on vref still rose further, through the finger's own resistance |
| Ratio 8 and 10 in one finger | the late fire's kick grew to −1.25 and −1.5 mV at ff_hot |
| Pull-downs doubled as well | the kick went to −2.9 mV at ff_hot, the ground side now held harder |
| Fingered ratio 5 | kick nulled at ff_hot, −1.1 mV left at ss_cold |
| Fingered ratio 7 | nulled at tt and ss_cold, +0.85 mV left at ff_hot |

Ratio 6 leaves the kick within about 1 mV at 0.1 to 0.3 ns after the fire at every corner in a block deck of both arrays and the extracted comparator in the worst imbalance, where a fire between equal arrays gives +0.15 mV. In the converter at ff_hot topp and topn now rise 8.3 and 7.9 mV at bit 8's fire, against 13.3 and 23.8 mV before, and a 0.25 LSB staircase read 766, 767 at four levels, 768 at four, 769 at four and 770 at four, where 768 and 769 had been skipped. The drivers' gates load the b ports with 84.1 fF a side, against 31.6 fF, which costs 1.2 uW at 10 MS/s, and the tracking drive another 2.2 uW, 2.3 uW more than before in all. `signoff sim signoff/rutwake_sar.toml droop --corner tt` gave 0.516 mV with these drivers, against 0.470 mV.

**The tracking units sampled too slowly when cold.** This was finding X2. At 0.55 V, 1.08 V and −40 C both 1 um devices of a tracking gate sit near threshold, 181 kohm for the pair, so bit 5's plate settled with a time constant near 12 ns, and the top plate's jump at the start of sampling dragged it through its 32 units. The tracking bench (benches/tracking.sp), which holds sar_core through the converter's frames with a full-scale step before each sample near ±0.31 V, read 21.7 LSB at ss_cold on the committed design (0.001 and 0.002 LSB at tt and ff_hot). Bit 5's gate is now 14 um a device in four fingers and bit 3's 4 um, about 1.1 ns with their plates at ss_cold, and the two inverters that drive trk and trkb are 0.13 um long and wider. The series pull-ups MP and MPT of the tracking bits are twice their bit's pull-up, and bit 5's plate is back on vref (0.797 V) 3.1 ns after smp falls, where it was at 0.665 V before. With 8 um and 2 um gates bit 3's plate stayed 0.156 LSB from its input at ss_cold. trk falls 0.45 to 0.64 ns after smp, when the switch's gate is already at 0 V, and a release 6 ns later left the top plate within 0.02 mV of the same value. A copy of the adc_dc deck at ss_cold with the memory group's levels read 702, 702, 703 and 703 after −0.72 V, after +0.72 V and in the slow sequence alike, where it read 699 699 699 700, 703 at all four and 700 700 701 701 before.

**The comparator's tail floated in reset.** With its gate at clkb the tail device MT1 is off in reset, and the tail leaked down towards the inputs by an amount that depended on temperature and on how long the comparator had rested (0.507 V at 27 C and 0.431 V at 125 C at tt), so the first fire after a rest left both plates 1 to 3 mV higher than the next (finding V5). MT2 now holds the tail at vss in reset, and the pair, whose gates then sit at or above its source, is off and draws nothing. A tail swinging from 0 V kicked harder (5.0 to 6.7 mV of common mode on two 1.15 pF plates with the 20 um pair), so the pair went from 20 um to 14 um and two 4.6 fF capacitors from the inputs to clkb take back the charge that the rising tail couples through the pair, since clkb falls as the tail rises. On the comparator alone between two ideal 1.15 pF plates the common-mode kick over the integration window fell from 4.2 to 5.2 mV to within 0.36 mV at every corner and at 0 and 0.3 V common mode, and the plates now end a fire and reset within 0.2 mV of where they started. The kick's growth with heat that finding X1 left open was not in the kick: on the committed design the common-mode kick on the arrays was 9.06 mV at 27 C and 9.00 mV at 125 C at tt, and the differential kick and the threshold shift did not grow with temperature either. Tried on the way, on the schematic:

| Change | Result |
|---|---|
| MT2 alone with the 20 um pair | common-mode kick up to 5.0 to 6.7 mV, the tail now swinging from 0 V |
| Neutralising capacitors with the 20 um pair | 6 fF needed, input capacitance 27 fF while evaluating, over 25 fF |
| Pair at 12 um | noise 0.49 mV at tt |
| MT1 at 1.8 um | capture 2.44 ns at ss_cold, offset step sigma 0.79 mV |
| Neutralising capacitors driven from the tail through a clocked NMOS | threshold shift 0.12 LSB at tt, and weak at 0 V common mode, not drawn |

**The latch's sources kept the last decision.** With the kick common-mode the carries at tt and ss_cold were still wrong, 768 at least 2.75 LSB wide at tt and 767 and 256 skipped at ss_cold: bit 8 decided 1 at residues down to −2.7 mV at tt and −3.2 mV at ss_cold, and at the 256 carry 0 up to +2.0 to +2.4 mV, while the later decisions sat at +0.2 to +0.6 mV. sp and sn float in reset, because M7 and M8 are off while dip and din are low, and they kept the previous decision's imbalance (at tt 0.844 and 0.951 V before bit 8's fire after an MSB of P, both 0.903 V before the MSB's fire). The old design's kick, an offset near +4.4 mV at tt, had hidden most of this lean, so tt and ss_cold had looked only 0.4 LSB off. MEQ, a 0.5 um PMOS from sp to sn gated by clk, now equalises them in reset. In a copy with it, bit 8's threshold came to 0 to +0.35 mV, and the 768 staircases at tt and ss_cold read 767, 768 and 769 at four, five and four levels.

**The model's fit stopped at the new comparator's offset.** The first adc_dc and adc_carry runs with the redesigned comparator stopped in their block runs: the delay run at 0.1 mV and 0 V common mode never decided for the minus input, because the drawn cell now has an offset of its own, −0.86 mV at 0 V and −0.70 mV at 0.4 V at ff_hot, −0.23 mV at ss_cold and −0.39 mV at tt (`signoff sim signoff/rutwake_sar.toml comparator_offset --samples 0`, extracted). The two-point fit removes such an offset, and the cmp_delay row, which takes ±1 mV about 0 V, still held. The fit now runs the offset first and takes the delays 0.3 mV and 1 mV either side of the offset found at each common mode, through a voffset parameter of the comparator bench that the sign-off leaves at 0; 0.3 mV keeps clear of the offset search's 0.16 mV grid.

**The carries and the memory with the new drivers and comparator.** With the resized drivers, the wider tracking gates and the comparator with its tail held, its kick neutralised and its latch's sources equalised, `signoff sim signoff/rutwake_sar.toml adc_carry --corner tt,ss_cold,ff_hot` read the codes below, each staircase from its lowest level, and met every row. The kick bench gave 0.172, 0.136 and 0.183 LSB of differential kick over integration windows of 0.41, 0.80 and 0.24 ns at tt, ss_cold and ff_hot, with bit 8's threshold 0.03, 0.05 and 0.05 LSB from the last decision's, and the tracking bench 0.000004, 0.0087 and 0.0002 LSB. adc_dc at ss_cold read 66, 193, 321, 448, 575, 703, 830 and 958 (code_error_lsb 0.741, against 1.706 before), the model 67, 194, 321, 448, 575, 702, 829 and 956 (mad_lsb 0.750), and smp_delay_ns 0.156.

| Corner | 256 staircase | 512 staircase | 768 staircase | carry_width_lsb | carry_error_lsb | Memory group, after −0.72 V, after +0.72 V, slow | memory_lsb |
|---|---|---|---|---|---|---|---|
| tt | 254 255×4 256×4 257×4 | 511×2 512×2 513×2 514 | 767×3 768×4 769×4 770×2 | 1.00 | 0.168 | 703 703 704 704, 703 703 704 704, 703 703 704 704 | 0.000 |
| ss_cold | 254×4 255×5 256×3 257 | 510 511×2 512×2 513×2 | 767 768×5 769×4 770×3 | 0.75 | 0.270 | the same | 0.000 |
| ff_hot | 255×2 256×3 257×4 258×4 | 511 512×2 513×2 514×2 | 767×2 768×4 769×4 770×3 | 0.75 | 0.181 | the same | 0.000 |

The model's carries sat 0.6 to 2.2 mV from the transistors' (768 at 414.75 mV in the model and 412.60 mV on transistors at ss_cold), so the ss_cold 768 staircase read its code below at one level only. A staircase that misses its code below reads 0 and fails, so a model further off would fail the row rather than pass it; the model that settles and kicks as the transistors do is the next step.

**The model put the comparator's offset on the wrong side.** The clean-clone CI run of commit f6d3056 gave model_agreement 1.125 LSB at ff_hot, over the 1 LSB row, with every model code of the DC set one below the transistors' (0.875 at tt). The comparator bench gives the offset as the input above which outp wins, −0.70 mV at 0.4 V at ff_hot for the drawn comparator, but the model added it to the plates' difference, which put its 511/512 transition at +0.75 mV where the transistors' adc_carry staircase found it at −1.20 mV. The first comparator's offset was near zero, so the sign had not shown. The model now subtracts the offset, and tests/test_model_run.py checks that a −5 mV offset reads about 3 codes high at 0 V, which the old sign failed. With the parameters that run fitted, the model alone then read the DC set within 0.125, 0.750 and 0.125 LSB of that run's transistor codes at tt, ss_cold and ff_hot.

## Comparator

**Second stage fires at an NMOS threshold.** This was finding T1. The first design's latch (PMOS M7 and M8 gated by din and dip, NMOS tail) regenerated only when dip and din approached vdd - |Vtp|. At 0 V common mode the pair's source sits near 0.64 V, so the drains had to climb past the pair's saturation limit (about its gate plus |Vtp|), the pre-amplifier gain collapsed before the latch decided, and every mismatch after the pair reached the input about three times larger: offset sigma 2.75 mV at 0.4 V and 5.17 mV at 0 V, signed step 0.4 V minus 0 V with a sigma of 2.83 mV, and capture_ns 3.24 ns at ss_cold and 0.45 V. Three attempts on the first design's latch pair M3 and M4 (6 um and 3 um by 1 um) cut the spread row only from 1.76 mV to 1.45 mV and pushed capture_ns past 3.3 ns. The second stage is now StrongARM-like: lp and ln are precharged to vdd in reset by MP1 and MP2, the cross-coupled NMOS M3 and M4 sit on NMOS inputs M7 (gate din) and M8 (gate dip), and PMOS M5 and M6 restore the losing side. Nothing conducts until dip and din pass about an NMOS threshold, where the pair is still saturated at 0 V common mode, and after the decision no current flows. MT2 is gone. A 5 mV step in series with one gate at a time (nominal models, tt) moves the input offset by 4.92 mV for M1 at every common mode, by 1.33 mV at 0 V and 1.02 mV at 0.4 V for M7, by about 0.2 mV for M3 and by nothing measurable for M5: the pre-amplifier gain seen by the second stage is about 4 at 0 V and 5 at 0.4 V, so the threshold difference of M7 and M8 sets the step. They were therefore made 2.4 um2 each (8 um by 0.3 um).

**Sizes that met the ss_cold capture and the noise together.** With the first stage unchanged (a0 below) the capture at ss_cold and 0.45 V was 2.74 ns: at that common mode the tail MT1 is in triode with about 0.1 V across it, and its resistance sets the pair current. MT1 at 1.5 um fixes that, but at 0 V it is saturated and passes 1.5 times the current, which shortens the integration window at ff_hot. The pair went from 16 um to 20 um (gm/Id at the larger current; input capacitance 17 fF in reset and 22 fF while evaluating, under 25 fF) and the integration capacitors from 20 fF to 24 fF. Each design iteration below is a `signoff sim signoff/rutwake_sar.toml comparator_offset --corner tt --samples 30` run on the schematic with the same seeds; the step row was met from the first one, so these are not the three recorded attempts the rule allows for a miss.

| Design | Change | Offset sigma | Step sigma | capture_ns at ss_cold |
|---|---|---|---|---|
| first design | PMOS-gated latch | 2.75 mV | 2.83 mV | 3.24 ns at 0.45 V |
| a0 | NMOS-input second stage, first stage as before, M7 and M8 4 um by 0.25 um | 2.17 mV | 0.49 mV | 2.74 ns at 0.45 V |
| d2 | MT1 1.5 um, pair 20 um, 24 fF | 2.18 mV | 0.55 mV | 2.66 ns at 0.45 V |
| f4 | M7 and M8 6 um by 0.4 um | 2.23 mV | 0.40 mV | 2.65 ns at 0.45 V |
| f3 | M7 and M8 8 um by 0.3 um, 20 fF | 2.22 mV | 0.37 mV | 2.43 ns at 0.45 V |
| committed | f3 with 24 fF, MR and MP 1.5 um | 2.23 mV | 0.36 mV | 2.55 ns at 0.45 V |

The committed design's offset sigma is 2.47, 2.40, 2.36, 2.31 and 2.23 mV at 0, 0.1, 0.2, 0.3 and 0.4 V. A copy of the offset bench at 0, 0.03, 0.23, 0.4 and 0.43 V (same seeds) gives step sigmas of 0.41 mV for 0.43 V against 0 V, 0.39 mV for 0.43 V against 0.03 V (the MSB against the last decision), 0.19 mV for 0.23 V against 0.03 V (the second decision against the last) and 0.23 mV for 0.43 V against 0.23 V. The second decision's common mode is therefore not a worse pair; the worst is the MSB's own, 0.41 mV at 0.43 V, which the 0.4 V row reads as 0.36 mV.

**The noise estimate's window and the latch's kickback.** comparator_noise ends its window at the largest din - dip before the decision. In this topology the latch couples back onto dip and din through the gate-drain capacitance of M7 and M8 as sp and sn fall, and that kick can make a later, larger maximum than the end of the pair's own integration. Some sizes moved the estimate only through this: M5 and M6 at 2 um read 0.40 mV at ff_hot and 0 V, where a window ended at the first maximum of din - dip gave 0.48 to 0.55 mV. Sizes were chosen on the first-maximum estimate (an analysis copy of the bench under build/, not committed), which is the more pessimistic one: for the committed design it gives at most 0.41 mV (tt, 0 V), 0.38 mV at ff_hot and 0.27 mV at ss_cold, against 0.28, 0.33 and 0.20 mV from the bench.

**Reset.** The larger M7, M8 and capacitors raised the outputs' reset at ss_cold to 0.44 ns: lp is precharged while M7 and M3 still conduct, until MR1 and MR2 have emptied dip and din. MR1, MR2, MP1 and MP2 at 1.5 um bring it to 0.35 ns.

**Converter.** adc_dc at tt reads 75, 199, 324, 449, 574, 699, 824 and 948 (code_error_lsb 0.706) against 74 ... 949 (0.026) with the first comparator, which this worktree reproduces. The six inner codes are unchanged and the two end codes each move one code inward, a gain 0.2 % lower that the end-point fit removes; the 0.706 LSB is the rounding of the end codes. With the pair at 16 um in the new design the ends move to 76 and 947, so the change comes with the new second stage, and the wider pair's larger input capacitance takes back part of it. One decision followed by reset leaves -0.03 % of the plate difference on the floating plates (first design -0.025 %), too small to explain it; the cause is open, and the model's fit of the top-plate parasitic should be checked against it.

**Energy.** A decision at 160 MHz with alternating 1 mV inputs draws 345 fJ at 0.4 V and 382 fJ at 0 V at tt (first design 344 and 351 fJ), 280 to 320 fJ at ss_cold and 433 to 472 fJ at ff_hot, or 36 to 38 uW at tt for ten decisions a conversion at 10 MS/s. A decision that follows a reset of 3.25 ns is 26 to 100 ps faster than the first one from the operating point, because sp and sn have not fully recharged, and the same for either sign of the previous decision.

## Comparator layout

layout/sar_comparator.tcl draws the comparator in Magic with the kit's generators, and `make layout` writes build/layout/sar_comparator.gds. The cell is 16.76 um wide and 31.86 um tall (533.97 um2 in `signoff run signoff/sar_comparator.toml`), and every pair is mirrored about one vertical axis. From the top down it holds the following. The table describes the first drawing; since then the quad's fingers are 3.5 um, MT2 sits outside the well left of MT1 with its vss brought down on Metal3, the two neutralising capacitors share a Metal5 plate on clkb right of the well with their top plates dropping to the input tracks, and MEQ sits on the axis of the pmos row, reached by sp and sn on Metal3 beside M3 and M4.

| Region | Contents |
|---|---|
| Pair well | MT1 on the axis under the clkb track, then the input quad in two rows. Each row is one diffusion of four 5 um by 0.15 um fingers, ABBA over BAAB, with a single 5 um dummy at each end. In the upper row B's two fingers share their drain and form one 2-finger half of M2, A's two end fingers form the matching half of M1, and the lower row holds the other two halves. |
| Input channel | Four Metal2 tracks between the rows, inp, inn, inn and inp from the top, so that each half's gates reach their own track without crossing another half's. The two tracks of each input join outside the well, and inp and inn leave at the right edge. |
| Capacitors | CN and CP over the lower row on their own sides of the axis. Each top plate comes down through a Metal5 island and Metal4 to the Metal3 of din or dip. |
| First nmos row | M7 and M8 beside the axis, MR2 and MR1 outside them, a substrate tie strip above. |
| Second nmos row | MCKN, MON1, M3, M4 and MON2, a substrate tie strip above. |
| Latch channel | lp, ln and clk on Metal2, crossed by the gate lines of both rows on Metal1. |
| pmos row | MCKP, MOP1, MP1, M5, M6, MP2 and MOP2, with the well tie ring below them. |

dip and din run side by side on Metal3, 1.2 um apart, from the quad to the gate contacts of M8 and M7. No clock line runs beside them. MT1, the tail strap and a vdd strap lie between the clkb track above the quad and its rows. The first nmos row's vss strap lies between the dip and din Metal2 and the clkb track of MR1 and MR2 below it. The clkb riser on the left edge stays more than 6 um from din, with the well ring or the source of MR2 between them. The dummies have every terminal on vdd, so signoff's LVS drops them as shorted dummies and the schematic has none. The estimated wire loads XWINP to XWLN are gone from design/sar_comparator.spice, since the extraction replaces them.

The table gives the worse of the two input signs. The figures from 0 to 0.4 V come from `signoff run signoff/sar_comparator.toml`, and those at 0.45 V from `signoff sim signoff/sar_comparator.toml comparator --corner tt,ss_cold,ff_hot --at vcm=0.45`, both on the extracted netlist. The schematic column comes from the same sim command with `--schematic`, on the schematic without wire loads. Delay and capture both rise with the common mode at every corner, so the worst of each corner is at 0.45 V. Over the locked row's common modes, 0 to 0.4 V, the worst delay is 1.475 ns at ss_cold and 0.4 V.

| Corner | delay_ns at 0 V | delay_ns at 0.45 V | capture_ns at 0 V | capture_ns at 0.45 V | capture_ns at 0.45 V, schematic |
|---|---|---|---|---|---|
| tt | 0.533 | 0.690 | 1.048 | 1.204 | 1.179 |
| ss_cold | 0.991 | 1.755 | 1.849 | 2.610 | 2.513 |
| ff_hot | 0.338 | 0.385 | 0.696 | 0.742 | 0.738 |

Magic finds 48.56 fF of wiring in all. dip carries 11.14 fF and din 11.13 fF, of which 4.03 fF is to tail, about 3.1 fF to vss, 1.77 fF to vdd and 1.54 fF between them. lp carries 3.99 fF and ln 4.05 fF. inp carries 4.16 fF and inn 3.57 fF, with 1.76 fF between them. inp has 0.6 fF more because its tracks lie next to the rows and the capacitor plates. Added to the 22 fF that the schematic shows while evaluating, inp's wiring would bring the input to about 26 fF, just over the 25 fF budget. That sum is not a measurement of the extracted input.

**Each letter of ABBA is one finger.** The first drawing put a 2-finger 10 um half in each of the eight places of ABBA over BAAB, which gives each side four halves. LVS reported XM1 and XM2 at W=40 against 20 in the schematic. Each row is now one diffusion of four 5 um fingers, so that a letter is one finger and each side has two halves.

**The gate vias of M7 and M8 came too close to their strips.** A Via1 pad centred on the gate contact of M7 and M8 reaches 0.15 um below it, which left it 0.14 um from the ends of the source and drain strips (M1.b). The Metal2 of dip and din and its vias now run 0.07 um above the contacts.

**A via sat in the corner of the pmos tie ring.** The vdd riser's Via1 on the top side of the ring left a 0.07 um notch of Metal1 beside the ring's right side (M1.b). The ring now reaches 0.6 um beyond the riser.

**The pmos row lost its supply when the quad narrowed.** With one finger to a letter the quad's well shrank from 5.88 um to 2.96 um on each side of the axis. The lower vdd strap then no longer reached the vdd riser at x = 5.6 um, which carries vdd to the pmos row. DRC reported the riser's lone Metal2 pad (M2.d), and LVS a separate net for the pmos row's well. The strap now runs on to the riser.

**The first complete drawing had an offset.** The clk track ran beside ln and not lp, 0.88 fF to ln against under 0.5 fF to lp, and the Metal3 of dip started 0.9 um higher than that of din. At ss_cold and 0.45 V the extracted cell captured +1 mV in 2.54 ns and -1 mV in 2.80 ns, where the schematic gives 2.51 ns for both (`signoff sim signoff/sar_comparator.toml comparator --corner ss_cold --at vcm=0.45`, with and without `--schematic`). lp and ln now cross at the axis, lp over a Metal3 jumper and ln under a Metal1 one, so that the latch channel is a mirror image. clk reaches as far right as lp's track reaches left, and dip and din both start at the height of the upper dip strap. The two signs now differ by 2 ps, 2.608 ns against 2.610 ns.

**The input tracks coupled the inputs.** With the tracks interleaved as inn, inp, inn, inp, Magic found 4.01 fF between inp and inn and about 6.1 fF of wiring on each. The order inp, inn, inn, inp keeps every upper and lower gate apart in its column with only two neighbouring pairs of different inputs, and gives the figures above. The revision that removed the offset also moved dip and din from 0.3 um to 0.6 um off the axis and the tail risers from 0.9 um to 1.5 um, which took dip's coupling to tail from 4.59 fF to 4.03 fF and to din from 2.61 fF to 1.54 fF.

## Model

**The model's clock ran at 6.26 ns.** The first model testbench used a time precision of 10 ps, so its half period of 3.125 ns rounded to 3.13 ns and a frame took 100.16 ns. The sine at bin 503 was then no longer coherent, and the SNDR of the typical parameters read -12 dB. The model and its benches now use a precision of 1 ps, and the same run reads 58.1 dB (model/sar_adc_model_tb.sv, tests/cases/model_params_typical.txt).

**The transistors converted about 1 % short of the model at full scale.** With the top-plate parasitic taken from the MSB's step on the extracted core in reset (41.5 fF a side at tt), the model converted the DC set at tt to 69, 195, 322, 448, 575, 701, 828 and 954, against 73, 198, 323, 449, 574, 700, 825 and 950 on transistors, a mean difference of 2.25 LSB. A block run of the core's tracking step gave the same held differential as the model within 0.6 mV at ±0.72 V, so the difference arose during the conversion. A copy of the DC-set deck at tt that saved both top plates showed the cause: at every fire the comparator kicks both plates up, and the plate of the side with more bottom plates still on vref moves more. Late in the conversion of +0.72 V, with bits 8, 7, 6, 4, 3 and 1 of the P side on ground, the kick took 9.5 mV off the differential within 150 ps of the fire, where the residue was 6 to 8 mV, so decisions of bits 3 and 0 went the wrong way. A copy of sar_cdac with the pull-ups of the tracking bits four times wider converted the same eight codes, so the slow pull-up of those units is not the cause. The model now adds to each decision a kick proportional to the P side's units on ground less the N side's, and the model bench measures its slope on the extracted core at each corner, with both sides held in that late state of ±0.72 V and the kick averaged over the first 150 ps after the fire, before the latch regenerates. At tt it is −0.0122 mV a unit, and the model then converts the DC set to the transistors' codes but for 951 at +0.72 V (mean difference 0.125 LSB, hand runs of the model bench's decks at tt). Taking the parasitic from the tracking step instead (28.6 fF) would also have brought the mean difference under 1 LSB at tt (0.75 LSB), but the held ratio of 0.924 moves that value by 13 fF for each 0.1 % of error, so it was not used.

## Sign-off cost

**The sign-off took 4.36 CPU-hours.** This was finding T4. Five co-simulated benches (adc_dc, transitions, full_scale, wake and wake_charged) each repeated the 1.5 us wake count before their first code, all at the header's reltol of 1e-4, and pd_current ran the controller on transistors at 1e-4. The co-simulated benches are now one per circuit state. `adc_dc` converts the DC set, the two inputs 0.05 mV above the 512 and 768 transitions, the two inputs at ±0.78 V and the four staircases after one wake count, 44 codes in all. Its levels are typed out by benches/gen_adc_dc_inputs.py, which takes the DC set from dc_inputs.inc unchanged, and benches/adc_dc_post.py prints the figures of rows dc_error, transition_error (`transition_code_error_lsb`, since `code_error_lsb` belongs to the DC set), full_scale and full_scale_transition. `wake` starts with the bank at vdd, lets MDIS empty it during a 2 us sleep, and covers rows wake and wake_charged. The spans now end shortly after the last code a figure uses.

| Bench | Before | Now | What was shortened |
|---|---|---|---|
| adc_dc | three decks of 2.34, 2.14 and 4.74 us, three wake counts | one deck of 5.93 us, one wake count | the two repeated wake counts and the repeated ends of the DC set; the run ends 9 ns after the strobe of its 44th code |
| wake | 3.5 us from a discharged bank, and 5.5 us from a bank at vdd | one deck of 3.82 us from a bank at vdd | the 10 ns release and its wake count, and all codes after the third one after ready; the run ends 12 ns after that code's strobe |
| pd_current | 300 ns | 300 ns | nothing, since the figure averages the 16 periods from 200 to 300 ns |

The wake bench ends two codes after its figure, so measure/wake.py now takes the settled code as the median of the last three codes and refuses a record whose last three codes span more than 1 LSB. A drift of 1 LSB a frame is refused. A slower drift, such as the bleed of an overshoot in finding R4, is not seen by the wake figure alone, and vref's peak above 0.8 V is printed beside it for that reason.

The sleep stays at 2 us. In the tt run vref fell below 1 mV 0.73 us after the sleep began and below 10 uV after 1.41 us, and the bench prints vref at release (`vref_release_mv`): 0.006, 0.006 and 0.024 mV at tt, ss_cold and ff_hot, so the wake starts from a discharged bank at every corner.

**Staircase codes moved at reltol 1e-3.** This was finding U4. We ran the merged deck with KLU at reltol 1e-3 and at 1e-4 at tt and ff_hot (`signoff sim signoff/rutwake_sar.toml adc_dc` for 1e-3, and hand runs of the deck it wrote with only the tolerance changed for 1e-4), on the schematic. At ff_hot all 44 codes agreed. At tt four staircase codes moved by one, at -778.775, -720.875, +720.875 and +778.775 mV, and full_scale_transition read 0.239 LSB against 0.090 LSB, 0.15 LSB apart where the comparison allows 0.05 LSB. A top plate near 0.43 V converges only to about 0.43 mV at 1e-3, more than the 0.35 mV step of a staircase. `adc_dc` therefore keeps the header's 1e-4 and takes KLU alone, and its step check of the first conversion at 1e-4 (under Controller) still holds.

| Figure | tt 1e-3 | tt 1e-4 | ff_hot 1e-3 | ff_hot 1e-4 |
|---|---|---|---|---|
| DC set codes | 74 199 324 449 574 699 824 949 | same | 77 201 325 449 574 698 823 947 | same |
| codes at +0.05 mV and +400.05 mV | 512 755 | same | 512 753 | same |
| codes at +0.78 V and -0.78 V | 985 38 | same | 983 40 | same |
| staircase codes that differ | 4 of 32 | | none of 32 | |
| code_error_lsb | 0.026 | 0.026 | 0.831 | 0.831 |
| transition_code_error_lsb | 0.470 | 0.470 | 0.697 | 0.697 |
| full_scale_error_lsb | 0.458 | 0.458 | 0.750 | 0.750 |
| transition_error_lsb | 0.239 | 0.090 | 0.268 | 0.268 |
| CPU minutes | 11.53 | 20.66 | 11.28 | 19.91 |

**The merged deck first stopped one code short.** Its first runs ended at 5.91 us and held 43 conversions, so the post script refused the record. The end had been taken from a first strobe near 1.60 us, but dvalid first rises at 1.6198 us, so the 44th code is read at 5.9208 us. The deck now runs to 5.93 us.

**KLU could not find the operating point of the power-down decks.** With KLU, pd_current at tt and wake at ff_hot at reltol 1e-4 stopped in the operating point with a singular matrix (at the controller's decision latches and the bias's nf node), and gmin and source stepping failed. The default solver finds both. KLU gains only about 7 %, so wake and pd_current take reltol 1e-3 alone. `adc_dc`, which starts awake, found its operating point with KLU at all three corners.

The wake bench was compared at both tolerances without KLU, and pd_current likewise; the 1e-3 runs are `signoff sim` runs of the committed decks and the 1e-4 runs hand runs of the decks they wrote. The wake figures agree exactly, and vref's peak within 0.1 uV.

| Figure | tt 1e-3 | tt 1e-4 | ff_hot 1e-3 | ff_hot 1e-4 |
|---|---|---|---|---|
| wake_us | 1.608 | 1.608 | 1.608 | 1.608 |
| codes after ready | 949 949 949 | 949 949 949 | 947 947 947 | 947 947 947 |
| vref_peak_mv | 0.04 | 0.04 | 2.47 | 2.47 |
| vref_release_mv | 0.006 | 0.006 | 0.024 | 0.024 |
| CPU minutes | 4.25 | 6.93 | 4.14 | 6.70 |

| Figure | tt 1e-3 | tt 1e-4 | ff_hot 1e-3 | ff_hot 1e-4 |
|---|---|---|---|---|
| ipd_ua at 125 C | 2.244 | 2.285 | 8.217 | 8.219 |
| CPU minutes | 3.24 | 4.64 | 2.77 | 4.87 |

Row full_scale now reads 0.458, 0.625 and 0.750 LSB at tt, ss_cold and ff_hot, and it has left the pending list. At ff_hot the code at +0.78 V is 983 where the old `transitions` bench read 982, one code across the step edge that the entry on full scale above describes. The input converted before it is now +400.05 mV rather than +0.72 V; we did not trace the difference further. The row can still miss by the quantization of single codes, as that entry says, and full_scale_transition (0.090, 0.010 and 0.268 LSB) judges the same ends without it.

ipd_ua reads 0.04 uA (1.8 %) lower at 1e-3 at tt, and 0.002 uA lower at ff_hot. Both runs miss the 2 uA stretch row at tt by more than ten times that difference, so pd_current takes 1e-3. Once sar_power brings the figure near 2 uA, a result within a few percent of the limit should be repeated at 1e-4.

These are the figures and costs of the final decks, each from `signoff sim signoff/rutwake_sar.toml BENCH --corner C` on the schematic, except the adc_dc runs at tt and ff_hot, which are the 1e-4 hand runs above of the deck that signoff wrote, differing from the committed deck only in stating reltol=1e-4 beside KLU where the header already sets it. CPU minutes are each run folder's birth to its newest file, on the shared 8-core machine with other runs beside them.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| adc_dc | code_error_lsb (dc_error) | 0.026 | 0.875 | 0.831 |
| adc_dc | transition_code_error_lsb (transition_error) | 0.470 | 0.469 | 0.697 |
| adc_dc | full_scale_error_lsb (full_scale) | 0.458 | 0.625 | 0.750 |
| adc_dc | transition_error_lsb (full_scale_transition) | 0.090 | 0.010 | 0.268 |
| adc_dc | CPU minutes | 20.66 | 20.75 | 19.91 |
| wake | wake_us (wake, wake_charged) | 1.608 | 1.608 | 1.608 |
| wake | vref_release_mv | 0.006 | 0.006 | 0.024 |
| wake | vref_peak_mv | 0.04 | -1.79 | 2.47 |
| wake | codes after ready | 949 949 949 | 951 951 951 | 947 947 947 |
| wake | CPU minutes | 4.25 | 4.10 | 4.14 |
| pd_current | ipd_ua at 125 C | 2.244 | 1.014 | 8.216 |
| pd_current | CPU minutes | 3.24 | 3.00 | 2.77 |

These benches now cost 82.8 CPU minutes, against 198 minutes for the same rows in the clean-clone CI run (adc_dc, transitions, full_scale, wake, wake_charged and pd_current). With 46 minutes for adc_tt and about 18 for the small benches, the projected sum of `signoff run` is about 147 minutes, over the 120-minute budget. adc_dc at reltol 1e-4 is 61 of them. Keeping the staircases and the inputs near transitions at 1e-4 costs about 27 minutes over the three corners against 1e-3, and that is the largest lever still open. No run comes near the 55-minute cap; `minutes` is 50 for adc_dc and 15 for wake and pd_current, so a run that grows past the cap fails instead of passing slowly.


**KLU lost the operating point of adc_dc at ff_hot.** Once the drawn comparator and the new switch were in, a run of the merged deck with KLU at reltol 1e-4 at ff_hot stopped in the operating point with a singular matrix at the bias's node nf, after gmin and source stepping had failed, and gave no codes. The same deck without KLU found it at every tolerance we tried. KLU gained only about 7 %, so adc_dc no longer sets it.

**adc_dc runs at reltol 3e-4.** With the drawn comparator and switch extracted, we ran copies of the merged deck without KLU at reltol 1e-4 and 3e-4 at tt and ff_hot (`signoff sim signoff/rutwake_sar.toml adc_dc --corner tt,ff_hot` in two clones of the project, differing only in the options line). All 44 codes agree at tt. At ff_hot one staircase code at -781.225 mV reads 39 at 3e-4 against 38 at 1e-4, below the transition that both runs put at -779.650 mV, so every figure agrees.

| Figure | tt 1e-4 | tt 3e-4 | ff_hot 1e-4 | ff_hot 3e-4 |
|---|---|---|---|---|
| DC set codes | 73 198 323 449 574 700 825 950 | same | 76 200 324 449 574 699 824 948 | same |
| code_error_lsb | 0.554 | 0.554 | 1.126 | 1.126 |
| transition_code_error_lsb | 0.858 | 0.858 | 0.253 | 0.253 |
| full_scale_error_lsb | 0.542 | 0.542 | 0.667 | 0.667 |
| transition_error_lsb | 0.343 | 0.343 | 0.360 | 0.360 |
| CPU minutes, machine shared | 29.2 | 22.9 | 28.6 | 22.7 |

For the step check, a copy of the tt deck that signoff wrote at 3e-4 was run with `tran 10p 1.73u`, which holds the first two conversions. It read 73 and 198, the codes of the 100 ps runs at both tolerances.

**adc_tt starts at ready.** The wake count took 240 of the 374 clock periods of `adc_tt`, and with the controller on transistors the time goes into the clock edges. benches/gen_ready_state.py, run by `make`, simulates the synthesized controller at gate level in Icarus with the bench's clock and a power-down release at 10 ns. Icarus rejects the specify blocks of the kit's cell Verilog, so the script writes a copy without them into a scratch folder, driving each cell's delayed inputs from its pins. The gate-level netlist raises ready at the rising edge of 1518.75 ns, and at the falling edge after it the script reads all 41 flip-flops and writes build/ctrl/ready_state.inc, whose `.ic` lines set each flip-flop's slave latch (net5, and net2 opposite). With the clock low the slave latch holds and the master follows D, so the operating point is the controller just after its wake count, with en high, the bias and buffer settled and the bank charged. The deck holds pd low and runs 805 ns, to one period past the eighth dvalid, and the DC set's first change moves from 1.47 us to -55 ns (each level still comes 22 ns after a sampling instant). The wake count on transistors now runs only in the generator's gate-level simulation, which stops with an error if ready never rises; the wake bench runs it co-simulated. At reltol 1e-3 the deck took 1368 s, against 3390 s for the 2.34 us deck in the last CI run, and at 3e-4 and 1e-4, the tolerances that the flipped decisions call for, it took 2013 s and 2842 s, all at tt with six to eight runs sharing the cores. With a 1 ns print step (below) at 3e-4 it read the same eight codes and 0.378 mW in 1706 s with one to four runs beside it.

**Print steps of 1 ns.** ngspice caps its time step at the print step, so at 100 ps the quiet spans between clock edges of the co-simulated benches took ten points a nanosecond, and the edges and decisions between 30 and 100. We ran `adc_dc` and `wake` with `tran 1n` beside the committed 100 ps at tt and ff_hot (`signoff sim` runs of copies of the configuration differing in the print step only, on the extracted cells). All figures agree. At ff_hot one staircase code of `adc_dc`, at +779.125 mV, reads 983 with 1 ns against 984 with 100 ps, which moves the 983 to 984 transition by one step but no figure.

| Figure | adc_dc tt 100 ps | tt 1 ns | ff_hot 100 ps | ff_hot 1 ns |
|---|---|---|---|---|
| DC set codes | 73 198 323 449 574 700 825 950 | same | 76 200 324 449 574 699 824 948 | same |
| code_error_lsb | 0.554 | 0.554 | 1.126 | 1.126 |
| transition_code_error_lsb | 0.858 | 0.858 | 0.253 | 0.253 |
| full_scale_error_lsb | 0.542 | 0.542 | 0.667 | 0.667 |
| transition_error_lsb | 0.343 | 0.343 | 0.360 | 0.360 |
| CPU seconds | 1176 | 1059 | 1184 | 1055 |

| Figure | wake tt 100 ps | tt 1 ns | ff_hot 100 ps | ff_hot 1 ns |
|---|---|---|---|---|
| wake_us | 1.608 | 1.608 | 1.608 | 1.608 |
| codes after ready | 950 950 950 | same | 948 948 948 | same |
| vref_release_mv, vref_peak_mv | 0.006, 0.06 | same | 0.024, 2.47 | same |
| CPU seconds | 340 | 248 | 346 | 228 |

**pd_current runs 100 ns.** A copy of the deck that averaged the supply current over 25 to 50, 50 to 100, 100 to 150, 150 to 200 and 250 to 300 ns besides the committed 200 to 300 ns gave 2.3988 uA in every window at tt, 1.0468 to 1.0511 uA at ss_cold and 8.7774 to 8.7784 uA at ff_hot, all at 125 C. The current has settled by 25 ns, so the deck ends at 100 ns and averages the eight periods from 50 ns.

**comparator_offset searched 0.4 V twice.** The bench searched the netlist's common mode, 0.4 V, for offset_mv and then again as the last level of the sweep, nine trials over +-40 mV each time. A level equal to the netlist's common mode now takes that offset, and the other common modes search +-5 mV around it in six trials, on the same 0.156 mV grid, with a result in the window's outer step searched again over the full range. Over the 30 samples at tt every offset, drift and step came out as before (`signoff sim signoff/rutwake_sar.toml comparator_offset --corner tt` in both versions), and the bench took 7.2 CPU minutes against 10.1.

**Two sign-off jobs.** With a job on each of eight cores, the runs slowed each other: `adc_dc` took 28 minutes a corner in the last CI run against 19.6 minutes at tt with five other runs on the machine. The budget is set for a two-core machine, so `make signoff` then ran `signoff run -j 2` (SIGNOFF_JOBS), and each run's folder time was close to its CPU time on such a machine. Once the runs no longer fitted two jobs inside CI's 120 minutes it went to four, and with adc_carry to five.

**Where the time of a co-simulated conversion goes.** The tt run of `adc_dc` in the first clean-clone CI run below accepted 145964 time points over its 5.93 us. During the wake count it took about 1170 points every 100 ns, about 36 for each clock half-period, and once converting about 2900 points a frame, of which the ten comparator decisions took about 1800. The median step was 6 ps. The time therefore goes into the clock edges and the latch's regeneration, and a merged deck pays for its wake count in proportion to its clock edges rather than to its quiet span.

**Merging the unit capacitors gained 12 %.** Each cap_cmim instance of the kit is a subcircuit with a 55 mOhm resistor and an internal node, so the DAC's 1024 units add 1022 of the deck's nodes. A copy of the tt deck that the first CI run below wrote, with the comparator and switches extracted, cut to 2.5 us and with each bit's units merged into one instance with `m`, took 521 s against 594 s for the same span as committed, run side by side. The merged deck lost its transient operating point (gmin and source stepping failed, though a plain `op` converged), so that copy started from `uic` and its codes were not compared. The units stay one instance each, which the DC-set mismatch run needs in any case.

**xtrtol 7 moved staircase codes at ff_hot.** Once a deck holds an XSPICE A device, ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in every co-simulated run log), and the control variable `xtrtol` overrides that. We ran `adc_dc` and `wake` with `set xtrtol=7` at tt and ff_hot (`signoff sim signoff/rutwake_sar.toml adc_dc wake --corner tt,ff_hot` in a copy of the project differing only in that line, on the extracted cells) against the runs of the committed decks in the first clean-clone CI run below. At tt both benches gave every code and figure of the committed decks, and `adc_dc` took 1145 s against 1655 s with 78614 time points. At ff_hot three codes of `adc_dc` moved by one (+514.3 mV from 824 to 823, and the staircase codes at +779.125 and +780.875 mV from 983 and 985 to 984), and transition_error_lsb read 0.420 against 0.360 LSB, 0.06 LSB apart where the comparison allows 0.05. `wake` at ff_hot had not finished after its 15 minutes, where the committed deck takes 350 s, and a hand run of the same deck was stopped unfinished after 12 minutes. The step check on the tt deck with `tran 10p 1.73u` read 73 and 198, as at trtol 1. Both decks keep ngspice's trtol of 1.

**The sign-off took 179.6 CPU minutes in the clean-clone CI run.** `bash .ci/run` ran twice on clean clones, with two sign-off jobs each, and gave the same figures for every row. The first run, of the deck changes above before these records, took 95 min 53 s and its run folders summed to 189.6 minutes; the trials of xtrtol and of the merged units ran beside it for about 45 minutes, up to five at a time, while adc_dc ran at ss_cold and ff_hot and wake at all three corners. The second run, with the machine otherwise idle, took 90 min 38 s, and `time` gave 177.5 minutes of user CPU for it. Its run folders summed to 179.6 minutes, with adc_tt the longest run at 40.2 minutes.

| Bench | CPU minutes |
|---|---|
| adc_dc, three corners | 88.4 |
| adc_tt | 40.2 |
| wake, three corners | 17.2 |
| comparator_offset, 30 samples | 8.3 |
| pd_current | 5.1 |
| switch, in rutwake_sar and sar_bootstrap | 7.8 |
| comparator, in rutwake_sar and sar_comparator | 7.1 |
| comparator_noise, droop, startup, refbuf_loop and the faults | 5.4 |

In the second run the tt runs of adc_dc and adc_tt took 1648 s and 2414 s, 1.56 and 1.42 times the 1059 s and 1706 s recorded above for the same decks; lscpu on the machine of both runs reads an 8-core AMD EPYC of family 23 at 2.0 GHz.

**The CPU sum left out the command benches.** scripts/signoff_cpu.py counted the run folders that hold a deck's run.log.cmd. The model, ctrl_bench and ctrl_flow are command benches, whose folders hold command.log.cmd instead, so the first CI run with them printed 198.7 CPU minutes where their folders add 47.6 more. The script now counts both kinds, and skips a fault's own folder, whose time spans the runs below it, so the same folders give 246.3 minutes over 117 runs.

**Starting the model's DC set at ready changed its codes.** The model bench's transistor DC set is adc_dc cut after its eighth code, and its wake count is most of its 2.33 us. A copy that started the co-simulated controller in its state at ready, through a wrapper that set its registers at time zero, and the bank at 0.8 V by .ic, took 267 s at tt against 416 s for the cut adc_dc deck run beside it. It converted the DC set to 71, 196, 321, 448, 575, 701, 826 and 950, because the bridges give the controller's outputs no level in the operating point, so en was low there and the bias and the buffer started from off. With en and its bridge node set high by .ic as well it read 72, 196, 321, 448, 575, 700, 825 and 950, still one or two codes low on the negative side against adc_dc's 73, 198, 323, 449, 574, 700, 825 and 950, which was not traced. The bench keeps the cut adc_dc deck.

**ngspice lowers the case of a co-simulation image's path.** The model bench wrote the controller's image into its DC-set deck by its full path. In the first clean-clone CI run the clone sat under /tmp/ci.Q4Mc, ngspice looked for /tmp/ci.q4mc/main/build/ctrl/sar_ctrl.vvp, could not open it, warned of mismatched XSPICE input counts and ran on with no controller, and the bench stopped on a record with no conversion, so sndr and model_agreement had no value at any corner. The bench now links the image into the run folder under a lower-case name, as signoff does for its own decks, and fails a run whose log says that an image could not be opened.

## Open

**The sign-off budget.** The clean-clone CI run of commit 22b8b20 summed 248.6 CPU minutes over 126 runs with five jobs, and took 64 min 38 s. The allocation below is that run's, by bench over its three corners. It is over the 150 minutes that the architecture aims for, so two cores would need about two hours, and it stands in signoff/pending as row signoff_cpu. The model's transistor DC set moved into adc_dc, and the model bench and its fault fell from 28.6 and 44.6 minutes to 5.5 and 12.9, while adc_carry added 86.2. The structural lever left is to start adc_dc and adc_carry at ready, about 15 conversions each a corner, now that the comparator's tail has a defined state in reset; the ready-start difference has not been traced yet. The runs are listed in the order of the limits file's rows, so adc_carry, which serves project rows, starts after the locked rows' runs; with five jobs its three runs ended about 60 minutes into the run.

| Bench | CPU minutes | Runs |
|---|---|---|
| adc_carry | 86.2 | 3 |
| adc_dc | 58.7 | 3 |
| adc_tt | 32.9 | 1 |
| wake | 14.9 | 3 |
| model's planted fault | 12.9 | 3 |
| kick | 9.1 | 3 |
| comparator_offset | 6.2 | 30 |
| model | 5.5 | 3 |
| pd_current | 4.6 | 3 |
| the rest | 17.6 | |
