Design review
=============

The plan was reviewed by readers with no part in it, who worked concrete cases through it by hand. Each finding below was fixed in the plan before design work, or later in the design, and no limit was eased. The last column names the bench, row or run that covers the finding now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The comparator fired at the falling edge and both edges closed its capture window, so a decision near the 3 ns limit plus the latch set ran past the window and residues near 1 mV were lost.
     - serious
     - The comparator fires at the rising edge, and its decision sets the bit latch, moves the plate and resets the comparator within the same cycle.
     - ``comparator`` bench, row ``capture_ns`` (fire to bit latch set at ±1 mV through kit cells, at every corner and common mode).
   * - R2
     - A timed-out decision recorded 0 and moved no plate, so an input just above code 768 converted to 512.
     - serious
     - A missing decision is forced to 0 at the next rising edge and pulls the N side like a real 0, costing at most 1 LSB.
     - ``ctrl_bench`` withholds each decision in turn and checks the code. On transistors no DC input times a decision out (a 0.1 mV residue decides in about 1.7 ns, finding Y5), and the transition inputs that stood for this check sat 12 LSB from their carries (finding V4) and are gone; a conversion with the comparator's inputs held low on the bench side is still to come in ``adc_carry``.
   * - R3
     - The comparator's clock polarity was stated both ways, and one of them converts every input to 0.
     - moderate
     - sar_comparator evaluates while its clock is high, and sar_ctrl raises cmp_clk at the rising edge of cycles 3 to 12.
     - ``adc_tt`` and ``adc_dc`` convert the DC set.
   * - R4
     - From a discharged bank the buffer overshoots 0.8 V, and the pass device cannot sink, so the first codes after ready read low.
     - serious
     - Wake-up must not overshoot, and the count grew to 240 cycles.
     - ``wake`` bench prints vref's peak above its final value and every code after ready, at every corner; ``refbuf_wake`` prints the overshoot.
   * - R5
     - A high-gain OTA loses its phase margin at the wake-up current, where the pass device's gm is 37 times its idle value.
     - serious
     - Low-gain OTA, checked at three loads.
     - ``refbuf_loop`` prints the phase margin at idle, at 100 µA and at the wake current.
   * - R6
     - The whole macro with the controller on transistors is a long run.
     - serious
     - ``adc_tt`` runs at typical alone, no fault is aimed at it, and the 100 ps step is checked against 10 ps.
     - CPU time in the README, step check in the design notes.
   * - R7
     - Kit flip-flops held in reset still draw current at 160 MHz.
     - moderate
     - A static gate driven by pd stops the clock at the macro's input.
     - ``pd_current`` at 125 C with the clock running at the pin.
   * - R8
     - The SNDR budget used the comparator's noise target instead of its limit.
     - moderate
     - The comparator is designed for 0.4 mV and the model takes the measured noise.
     - ``model`` bench, row ``sndr``: the model takes the comparator's noise from ``.noise`` at five common modes of the extracted comparator at each corner.
   * - R9
     - Noise was only measured at 0.4 V common mode, while the last decisions are made near 0.03 V.
     - serious
     - Noise is measured at five common modes.
     - ``comparator_noise`` at common modes 0 to 0.4 V.
   * - R10
     - The capture path from the comparator to the plate drive was unconstrained in the flow and runs with no gate delay in co-simulation.
     - moderate
     - The flow constrains the capture path, and ``adc_tt`` runs it on transistors.
     - ``adc_tt``, and ``ctrl_flow``, row ``flow_setup``, where the capture path from cmp_p and cmp_n to swp and swn has 6.25 − 3.0 − 1.3 ns (doc/controller_flow.md).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Asleep at ff_hot the pass device leaks into the bank with nothing to hold vref down, so after a long sleep vref sits near 1 V and the buffer cannot pull it back before ready.
     - serious
     - A switch discharges vref while en is low and opens when en rises.
     - ``wake`` bench, rows ``wake`` and ``wake_charged`` (a 2 µs sleep that starts with the bank at vdd, with vref at release printed).
   * - S2
     - The MSB is decided near 0.43 V common mode and the last bits near 0.03 V, so an offset that moves with common mode puts a step in the transfer curve that a fixed offset would not.
     - serious
     - The offset is measured at five common modes in each mismatch sample and its spread is budgeted.
     - ``comparator_offset`` prints ``offset_drift_mv``, row ``cmp_offset_drift``, and the signed ``offset_step_mv`` (0.4 V minus 0 V), row ``cmp_offset_step`` (finding T2); both are met on the schematic since the second stage fires at an NMOS threshold (finding T1). The model takes the offset at the five common modes from the same bench at each corner.
   * - S3
     - A decision arriving at the timeout edge could set the bit's P latch while the timeout set its N latch, so the plates did not move differentially and the code lost 256 LSB.
     - serious
     - Each bit's P and N latches are one cross-coupled pair, each side blocked once the other holds, and the forced 0 enters the same pair, so plate drive and dout both come from its single result.
     - ``adc_dc`` bench, row ``transition_error``, and ``ctrl_bench``, row ``ctrl_bench``, which lands a decision exactly on the timeout edge of every bit and checks that only one side is set.
   * - S4
     - The held top plate leaks through the off switch while the input swings to the other end of the range, which no bench and not the model carried.
     - moderate
     - The switch bench holds each end while the input swings to the other.
     - ``switch`` bench, row ``hold_error`` (at most 0.1 LSB over 80 ns, every corner).
   * - S5
     - With 87 fF of top-plate parasitic the DAC reaches only ±0.74 V, so inputs near the ±0.8 V full scale clip.
     - serious
     - While tracking, DAC units about equal to the parasitic (bits 5 and 3, 40 units) sample the input on their bottom plates, so input and DAC scale alike.
     - ``adc_dc`` bench, rows ``full_scale`` (codes at ±0.78 V judged against the line through the DC set's ends) and ``full_scale_transition`` (code transitions near ±0.78 V, free of quantization), and row ``capture_ns`` at 0.45 V common mode.

Review of the first landing
---------------------------

The landed design was run again on a clean clone, its comparator waveforms were taken at ss_cold, and one co-simulated deck was timed at two tolerances, which gave T1 to T5. A further reading of the revised plan and the landed netlists gave U1 to U4.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The comparator's regenerative stage fired only when dip and din came near vdd − abs(Vtp). At ss_cold and 0 V common mode the pair then left saturation before the latch decided, its gain collapsed, and the offset grew from 2.7 mV sigma at 0.4 V to 5.1 mV at 0 V, while capture_ns at 0.45 V was 3.24 of 3.3 ns.
     - serious
     - NMOS devices gated by dip and din discharge the latch, so it fires near an NMOS threshold and the pair stays saturated at 0 V.
     - ``comparator`` bench, rows ``cmp_delay`` and ``capture_ns`` at every corner and common mode; ``comparator_offset``, row ``cmp_offset_step``.
   * - T2
     - Row ``cmp_offset_drift`` takes the sigma of each sample's range of offset over common mode. A range is never negative, so samples that all stepped by 3 mV would read 0.
     - serious
     - A row on the signed step, one sample's offset at 0.4 V minus its offset at 0 V, with a sigma of at most 0.78 mV. The old row stays.
     - ``comparator_offset`` with 30 samples, row ``cmp_offset_step``.
   * - T3
     - The comparator bench's bit latch had its clear tied low, so its start state was the operating point's choice, and in 3 of 15 runs it started set and gave no capture time.
     - moderate
     - The clear is pulsed before the fire in every bench that holds a latch.
     - ``comparator`` bench in both configurations that run it.
   * - T4
     - The sign-off used 4.36 CPU-hours, which two cores cannot finish inside CI's 120 minutes.
     - serious
     - Relative tolerance per deck where a run at both tolerances gives the same figures, one co-simulated bench per circuit state, transients no longer than their figures need, ``adc_tt`` started at ready from the gate-level state of its flip-flops, 1 ns print steps where the figures agree with 100 ps, and two sign-off jobs as on a two-core machine.
     - ``.ci/run`` prints the CPU minutes of every run folder and their sum (scripts/signoff_cpu.py). The last clean-clone CI run summed 179.6 minutes, over 120, with ``adc_tt`` the longest run at 40.2 minutes, and the budget stays open in the design notes.
   * - T5
     - Power-down current is 8.22 µA at ff_hot against the 2 µA stretch row, 6.5 µA of it in the controller's kit cells.
     - moderate
     - The controller's supply is switched off in power-down, with clamps on its outputs and a held reset.
     - ``pd_current`` at 125 C: 0.435, 0.115 and 1.597 µA at tt, ss_cold and ff_hot with sar_power in place (design notes, Controller supply).
   * - U1
     - The model plan sampled the input on the top plates only, while the DAC also samples it on the 40 tracking units, which puts the model about 36 codes off at ±0.72 V.
     - serious
     - The model samples on the tracking units and steps them to vref, and takes the top-plate parasitic from a block run.
     - ``adc_dc`` bench, row ``model_agreement``, which prints the model's codes of the DC set beside the transistors' at each corner. The planted fault that dropped bit 3 from the tracking set reran the transistor DC set at every corner and is gone; the model's fault is now a slip in the bank that must miss ``sndr``.
   * - U2
     - With the model and its fault at their real cost the sign-off would reach 140 to 150 CPU-minutes.
     - moderate
     - The model is budgeted at its real cost, ``pd_current`` runs at a relaxed tolerance without KLU, which gained nothing once the controller's supply was switched, and the wake bench ends two codes after its figure.
     - ``.ci/run``'s CPU sum, with the model, its fault, sar_power and the flow in place; it stays over the budget (signoff/pending, row signoff_cpu).
   * - U3
     - A controller header sized for the edge peaks leaks 2.2 to 4.5 µA when off at ff_hot.
     - moderate
     - The header is sized for the average current, with MOS capacitance on the switched supply for the edges.
     - ``pd_current`` prints the switched supply in power-down (13 to 42 mV), and ``adc_tt`` its lowest level while converting.
   * - U4
     - At a relative tolerance of 1e-3 a top plate converges only to about 0.43 mV, more than the 0.05 mV by which a transition input clears its transition.
     - moderate
     - A deck that resolves less than an LSB keeps 1e-4 unless a run at both tolerances gives the same figures at tt and ff_hot.
     - ``adc_dc`` at reltol 3e-4 and 1e-4, and ``wake`` and ``pd_current`` at 1e-3 and 1e-4, compared at tt and ff_hot in the design notes (Sign-off cost), with the 10 ps step check of ``adc_dc`` repeated at 3e-4. ``adc_tt`` at 1e-3, 3e-4 and 1e-4 at tt, its only corner, in the design notes (Whole converter), where 1e-3 flipped latch decisions.

Review of the third landing
---------------------------

Staircases of 0.2 mV steps across the major carries, run through copies of the sign-off's adc_dc deck, found missing codes at ff_hot and a memory of the last sample at ss_cold that no row could see, and a comparison of the model with the transistors on a fast sine found the model sampling and settling too early (V1 to V7). Two more readers worked out the mechanisms (X1, X2) and then read the revised plan and its work orders (W2 to W6, Y1 to Y5).

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The DAC's pull-ups, whose abs(Vgs) is only vref, let the bottom plates still on vref follow the top plate after a move, so the carries at 256 and 768 landed about 0.4 LSB late at tt and ss_cold.
     - serious
     - Every pull-up is sized against its pull-down so that a plate is held about as firmly on vref as on ground (design/gen_cdac.py).
     - ``adc_carry``, rows ``carry_width`` and ``carry_error``, at every corner. A settling bench of its own, ``dac_settle``, and the 0.25 LSB rule at 2.95 ns are still to come.
   * - V2
     - The comparator's kick depends on the code, because the side with more plates on vref moves further at each fire.
     - serious
     - The pull-ups of V1, a tail held at vss in reset, a smaller pair and neutralising capacitors from the inputs to clkb.
     - ``kick`` bench, row ``kick``, in the worst imbalance at every corner.
   * - V3
     - The model's kick term can only scale the DAC and is fitted on the set it is judged on, and its fit window at ss_cold ends before the kick peaks.
     - serious
     - Still to come: a kick that depends on the decision's state, fitted on other states, and a model DAC that settles through the measured drivers.
     - ``adc_dc`` prints the model's codes of the DC set beside the transistors'; ``adc_carry`` places its staircases from the model's carries and prints both.
   * - V4
     - The transition inputs sat at ideal-gain positions, 12 LSB below the 768 carry at tt, so they were two more DC points.
     - moderate
     - They are gone, with their row ``transition_error``. The carry staircases are placed at each corner's own carries.
     - ``adc_carry`` at every corner.
   * - V5
     - The wake row takes its settled code from three codes at one input, and the comparator's floating tail made the first fire after a rest move both plates.
     - moderate
     - The tail is held at vss in reset. A longer wake record at two inputs is still to come.
     - ``wake`` as before; ``adc_carry`` converts a lead-in level before its first staircase, since at ss_cold the first code after the wake count read one code high.
   * - V6
     - Every co-simulated deck ran each controller output 1 ns late, through d_cosim's own default delay.
     - serious
     - The d_cosim delay is set to 1 ps in benches/cosim_core.inc.
     - ``adc_dc`` prints ``smp_delay_ns``; adc_dc and wake at tt and ff_hot before and after in the design notes (Carries and memory).
   * - V7
     - The model samples at the clock's edge and steps the tracking units at once, where the transistors sample about 0.7 ns later and the tracking step was 45 % done 3 ns after smp fell.
     - moderate
     - The tracking bits' series pull-ups are resized with the other pull-ups. The model's aperture and tracking step are still to come.
     - Still to come: the fast-sine comparison of model and transistors outside CI.
   * - W2
     - The bit-cycle budget and the flow's delays contradicted each other.
     - serious
     - Still to come: the flow's input and output delays of 2.0 ns and 2.95 ns and the comparator bench loaded with the resized driver.
     - ``ctrl_flow``, rows ``flow_setup`` and ``flow_hold``, with the present constraints.
   * - W3
     - A carry judged against the DC set's line can fail an ideal converter, since that line passes through quantized codes.
     - serious
     - Carries are judged against the line through the transitions of two staircases near ±0.72 V.
     - ``adc_carry``, row ``carry_error``; tests/test_carry.py converts an ideal quantizer through the bench's own judgement.
   * - W4
     - A staircase placed by a defect-free model can miss the defect it is for and still pass.
     - serious
     - A carry whose code below was never read counts as 0 wide.
     - ``adc_carry``, row ``carry_width``; tests/test_carry.py.
   * - W5
     - The sign-off's CPU budget cannot be met as planned.
     - serious
     - The budget stays an aim with an allocation in the design notes.
     - ``.ci/run``'s CPU sum; row ``signoff_cpu`` in signoff/pending.
   * - W6
     - A fixed kick window misses the kick's peak at ss_cold, and the settling bench left out the tracking units' step to vref.
     - moderate
     - The kick is judged over the comparator's integration time measured in the same run. The settling bench is still to come.
     - ``kick`` at every corner.
   * - X1
     - Codes 255 and 768 were skipped at ff_hot because the kick became differential in the array.
     - serious
     - As V1 and V2.
     - ``adc_carry`` and ``kick`` at every corner.
   * - X2
     - The converter remembered its last sample at ss_cold through the P side's tracking units, whose transmission gate settled with a time constant near 12 ns.
     - serious
     - Wider tracking gates.
     - ``tracking`` bench, row ``tracking_settle``; ``adc_carry``, row ``memory``, at every corner.
   * - Y1
     - The carries and the memory group inside adc_dc would take it past its 50-minute cap.
     - serious
     - They run in a second co-simulated bench, ``adc_carry``.
     - Each run's minutes in ``.ci/run``'s CPU list.
   * - Y2
     - A memory row from pairs of levels resolves nothing finer than a code and cannot see a shift common to both orders.
     - serious
     - Four levels a quarter LSB apart, each after −0.72 V, after +0.72 V and in a slow sequence, and the larger of the two orders' mean differences.
     - ``adc_carry``, row ``memory``; tests/test_carry.py.
   * - Y3
     - At half-LSB steps a code narrower than half an LSB is still read often.
     - serious
     - Quarter-LSB steps at 256 and 768, whose code must be read at two levels or more.
     - ``adc_carry``, row ``carry_width``.

   * - Z1
     - The README gave smp's co-simulated delay as the macro's and one low offset sigma alone, and no document said to hold pd high while vdd ramps.
     - moderate
     - Each statement narrowed to its run.
     - README, datasheet.
