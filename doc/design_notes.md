# Design notes

Each entry is a failure met while building rutwake-sar, with what caused it and what we changed. Figures come from the schematic unless an entry says otherwise, and name the `signoff sim` bench and corner that gave them.

## Controller

**Icarus could not read the kit's cell Verilog.** The kit models its flip-flops with edge-sensitive specify paths under `ifnone`, which Icarus rejects, so the co-simulated controller would not compile. We keep functional views of the few kit cells that sar_ctrl instantiates in rtl/sim/kit_cells.sv and compile those for d_cosim. The SPICE view still uses the kit's own cell netlists.

**Flip-flops stayed unknown until the first pd edge.** Icarus starts every register at X, and an asynchronous reset that is already asserted at time zero never produces the edge that clears them. The benches therefore raise pd at 1 ns and release it at 10 ns, which also matches how the macro is used.

**Yosys put an inverter on the reset of every flip-flop.** The kit's flip-flop resets on a low input, and Yosys inverted pd separately for each register, on a net with no stated drive. The RTL now drives reset_n from one sg13g2_inv_4 and the registers take it directly.

**The controller on transistors was too slow for CI.** With 58 flip-flops, `adc_tt` spent about 1.9 s of CPU a simulated nanosecond. Each decision is now held in a cross-coupled pair of kit gates rather than in flip-flops, and the netlist has 41 flip-flops. KLU and a relative tolerance of 1e-3 are set in `adc_tt` alone, giving about 0.7 s a nanosecond. KLU is not set globally, because it breaks the `.noise` analysis of `comparator_noise`. On the 8-core machine of the latest `signoff run`, with seven other runs sharing it, `adc_tt` had not finished after the 45 minutes it then had, and function_tt gave no value. We ran the first 400 ns of its deck at tt in five variants while the cores were shared: as committed it took 428 s, with the default sparse solver 518 s, with trapezoidal integration 421 s, and with the time step capped at 250 ps and 1 ns instead of the 100 ps print step 392 s and 368 s. None of these changes was taken, since the largest saving is 14 % and would need the step check of finding R6 redone. `adc_tt` now has 90 minutes, the longer limit for this bench alone that the architecture's risk table plans. Run alone with `signoff sim` at tt, with one other ngspice run on the machine, it took 2928 s. A copy of its deck whose first 229 wake-count edges came at four times the pin rate, which saves 1068.75 ns of simulated time, took 2797 s, so the time goes into the clock edges rather than the quiet spans between them. Its first two codes read 70 and 198 where the deck as committed reads 74 and 199, because the reference had 440 ns instead of 1.5 us to settle after en. It was not taken.

**A 10 ps step on the transistor controller did not finish.** Finding R6 asks that one conversion give the same code at 100 ps and 10 ps steps. With the controller on transistors and KLU, a 10 ps run of `adc_tt` stopped with "timestep too small" at 481 ns, after 1751 s of CPU, before the first conversion. The step check was therefore made on the co-simulated `adc_dc` deck at tt, whose analog part is the same sar_core, run to 1.63 us with `tran 10p`. Its first conversion, the -0.72 V level, read 74, as it does in the 100 ps run of `signoff run`, with dvalid 2.4 ps apart in the two runs. The 10 ps run took 820 s of wall time while the full `signoff run` shared the cores. Only this one conversion was compared, and the controller on transistors has no 10 ps result.

**A late decision could set both sides of a bit.** This was finding S3 of the second review. Each bit now has one cross-coupled latch, and the timeout enters it as a forced 0, so plate drive and dout come from the same single result. The `transitions` bench converts inputs 0.05 mV above the 512 and 768 transitions. At tt it read 512 and 755 with a fitted error of 0.47 LSB (row `transition_error`).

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

**The kit's LVS deck leaves the isolbox's tub unnamed.** The kit's KLayout deck (run_lvs.py) connects the isolbox's nBuLay terminal to nBuLay alone, and it drops the taps of the NWell ring under the Recog.diode marker, so the terminal always extracts as a net of its own and can never match vdd (IHP-Open-PDK issue 875). The deck also read no circuit from the schematic as written, with or without a title line, since its reader takes X lines as calls of subcircuits and wants MOS devices as M, the capacitor as C and the isolbox as D. layout/lvs_bootstrap.py (`make lvs-bootstrap`) writes the schematic in that form with the isolbox's nBuLay terminal on a net of its own, runs the kit's deck on build/layout/sar_bootstrap.gds, lists every net, device and pin that does not match, checks the isolbox line of Magic's extraction against the schematic's, and exits non-zero on any difference. It matches the committed layout. Scratch copies with the switch's source via removed, with the vias of the well's ring removed, and with a 13 um capacitor each gave a mismatch, the second one also in the isolbox line.

## Reference buffer and bias

**vref sat 30 mV high.** The lv NMOS mirror under the OTA gained about 20 % of current between 0.35 V and 0.8 V of drain voltage even at 2 um length, so the OTA output carried a systematic offset. M8 is now cascoded by M8C from a stacked diode M7C, so it sees the drain voltage of M7.

**The bank could charge towards vdd in sleep.** This was finding S1. With the OTA and bias off, nothing held vref, and the pass device's leakage could take the bank near 1 V over a long sleep, which the buffer cannot sink before ready. MDIS now discharges vref to vss while en is low. The `wake_charged` bench sleeps for 2 us starting with the bank at vdd; at tt it woke in 1.608 us with vref never above 0.8 V.

**The bias leaked 1 uA at ff_hot in power-down.** With its gate at vss but its drain at vdd, the 1 um MN2 of the beta multiplier still leaked through the resistor. The resistor's foot now opens in power-down through MNF.

## Whole converter

**Every co-simulated bench failed its operating point.** With smp low at power-up, the top plates and both bootstrap capacitors connect only to capacitors and off devices. Gmin and source stepping failed, and the transient operating point ended in NaN on every node. A 1 Tohm shunt on every node (`.option rshunt=1e12`) is set in the co-simulated benches and in `adc_tt`. It stands in for junction leakage, and moves a held top plate by under 1 uV in a conversion.

**The DAC clipped short of full scale.** This was finding S5. Bits 5 and 3 (40 units) track the input on their bottom plates, so input and DAC scale alike with the top-plate parasitic. On the schematic that parasitic is near 14 units against the 87 fF (about 40 units) budgeted for layout, so the gain is 0.95 and full scale reaches about ±0.84 V. The `transitions` bench at tt read 985 and 38 at ±0.78 V, within 0.46 LSB of the line through the DC set's ends (row `full_scale`). The gain should come close to 1 once the extracted parasitic is in.

**Full scale read 1.25 LSB low at ff_hot.** The `transitions` bench at ff_hot read 982 at +0.78 V where the line through its codes at ±0.72 V gives 983.25, against the 1 LSB of row `full_scale`. At tt and ss_cold the same row read 0.458 and 0.625 LSB. To tell a bent transfer curve from the quantization of single codes, we converted 16-level staircases 0.4 mV apart around -0.78, -0.72, +0.72 and +0.78 V on copies of the ff_hot `transitions` deck. The 946 to 947 and 76 to 77 transitions sit at +720.0 and -720.0 mV, so both ends of the fit lie on the edge of a step and read half an LSB high, and the line through the transitions near ±0.72 V puts the 982 to 983 transition within 0.04 LSB of where it was found. The converter does not clip at ff_hot; a single code carries up to half an LSB of quantization, and a line through two more codes adds up to about half an LSB again, so row `full_scale` can miss by chance at any corner. Its limit stays, and it stays on the pending list at ff_hot. The `full_scale` bench now converts eight levels 0.35 mV apart around each of the four inputs and judges the transitions near ±0.78 V against the line through those near ±0.72 V (row `full_scale_transition`). Run alone with `signoff sim` at each corner, it gave 0.09, 0.01 and 0.268 LSB at tt, ss_cold and ff_hot.

## Comparator

**Offset moves with common mode.** This was finding S2. The row `cmp_offset_drift` takes one mismatch sample's offset at common modes 0 to 0.4 V and judges the sigma of its spread over 30 samples against 0.78 mV. Every attempt below is a `signoff sim signoff/rutwake_sar.toml comparator_offset --corner tt --samples 30` run on the schematic, with the same seeds.

| Attempt | Change | Offset sigma | Spread sigma | capture_ns at ss_cold |
|---|---|---|---|---|
| 1 | design as committed | 2.75 mV | 1.76 mV | 3.24 ns at 0.45 V |
| 2 | latch pair M3 and M4 at 6 um by 1 um | 2.53 mV | 1.45 mV | 3.58 ns, over 3.3 ns |
| 3 | latch pair M3 and M4 at 3 um by 1 um | 2.48 mV | 1.49 mV | 3.47 ns, over 3.3 ns |

A run with the input pair at 0.3 um length gave 2.08 mV and 1.72 mV, so the pair itself is not the cause. The offsets of one sample keep their sign and grow as the common mode falls, with a sigma of 2.71 mV at 0.4 V and 5.09 mV at 0 V. To find the source, we put a 5 mV step in series with one gate at a time on the nominal models. The step on M1 moved the offset by 4.92 mV at every common mode, while the step on M3 moved it by 1.33 mV at 0.4 V and 3.98 mV at 0 V, and the step on M7 by 0.86 mV and 1.80 mV. Near 0 V the pair has little headroom left when dip and din reach the latch's trip point, so the pre-amplifier's gain falls and every mismatch after it is referred to the input about three times larger. Larger latch devices cut the spread only by a fifth and pushed the capture time at ss_cold past its 3.3 ns row, so the committed design keeps attempt 1 and the row stays on the pending list at 1.76 mV. A real fix needs the gain held up at low common mode, or the background offset calibration planned for later.
