# rutwake-sar datasheet

rutwake-sar is a 10-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2, the telemetry converter of a buck controller. It samples a differential input of ±0.8 V around a 0.4 V common mode on two bootstrapped switches, converts it with monotonic capacitive switching on two 512-unit cap_cmim arrays, and delivers an offset binary code every sixteen periods of a 160 MHz clock. Between bursts it sleeps with its bias, reference buffer, comparator and controller supply switched off, and a wake-up handshake brings it back in about 1.65 µs.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 160 MHz, sixteen periods a conversion |
| pd | input | power-down, active high, asynchronous, held high while vdd ramps up |
| vinp, vinn | analog input | 0 to 0.8 V each, 0.4 V common mode, ±0.8 V differential full scale |
| vrefin | analog input | 0.8 V reference, high impedance |
| dout[9:0] | output | offset binary, 512 at zero input |
| dvalid | output | high for one period when dout is new |
| ready | output | high once conversions are valid after wake-up |

## Modes

| Mode | pd | What runs | Supply current |
|---|---|---|---|
| Converting | low, ready high | everything, one conversion every 100 ns | row power |
| Waking | low, ready low | bias, reference buffer, the controller and its wake count | |
| Power-down | high | only the output clamps and the held reset; the clock may keep running at the pin | row pd_current, at 125 C |

## Timing

A frame is sixteen clock periods (100 ns at 160 MHz). smp is high from the falling edge in cycle 15 of the previous frame to the falling edge in cycle 2, and the input is sampled at that falling edge. The comparator fires at the rising edges of cycles 3 to 12 and makes the ten decisions MSB first. A decision that has not arrived by the next rising edge is forced to 0, which costs at most 1 LSB. dout and dvalid change at the rising edge of cycle 14, so a code leaves the macro 11.5 periods (72 ns) after its sampling instant, and dvalid is high for one period.

When pd falls, sar_power switches the controller's supply on through its header, and holds the controller's reset for 37 to 54 ns (ff_hot to ss_cold), longer than the 19 to 22 ns the supply takes to come within 10 mV of vdd (hand runs of sar_power with the controller on transistors, design notes, Controller supply). en rises two periods after the reset falls, the bias and the reference buffer start, and a counter waits 240 periods (1.5 µs). ready then rises and frames start. Rows wake and wake_charged give the time from pd's fall to the first code within 1 LSB of its settled value, from an empty bank and from one charged to vdd. In power-down every controller output is clamped to vss, so no always-on gate sees a floating input. Hold pd high while vdd ramps up and release it once vdd is within 1.08 to 1.32 V. The controller's reset is held only while pd is high and for that time after it falls: with pd low, the held reset's ramp charges through 100 kΩ onto 0.49 pF and follows any supply ramp much slower than that 49 ns time constant, so the reset never rises and the flip-flops, ready among them, start in whatever state they power up in.

## Results

Each row below holds at every corner of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case passives) and ff_hot (1.32 V, 125 C, best-case passives). A corner column gives the worst of the row's common modes, loads or temperatures at that corner, and the mismatch rows give the sigma over 30 samples at tt. cmp_offset is that sigma for the offset at 0.4 V common mode. A sigma from 30 samples carries about 13 % of sampling error by itself, and another 30-sample run of the drawn cell gave 2.3 mV. The offset is larger near 0 V, where the late decisions are made. The last sigmas by common mode in the design notes (Comparator), from the schematic with the earlier 20 µm pair, are 2.47 mV at 0 V and 2.23 mV at 0.4 V. The comparator and both bootstrapped switches are simulated from their extracted layouts (capacitance only) in every transistor bench, the other blocks from their schematics. The row sndr comes from the real-number model (model/sar_adc_model.sv) fitted at each corner to block runs of the same netlists, model_agreement compares that model with the transistors on the DC set within one adc_dc run, and the controller rows come from its Icarus bench and its OpenROAD flow, on which no analog corner bears. The carry rows read staircases across the 256, 512 and 768 carries, a quarter LSB a step at 256 and 768 and half an LSB at 512, placed from the model's carries at each corner, and the memory row converts four levels near +0.31 V right after −0.72 V, right after +0.72 V and in a slow rising sequence. The schematic column is empty, since the comparator was redrawn and the schematics were not run again for this table; the two rows at the end are the drawn cells' own configurations.

<!-- rows -->

## Curves

Each picture names the run that drew it in its lower left corner. The spectrum, the on-resistance and the linearity come from the model bench of the sign-off run, the comparator's delay from its comparator bench, and the wake-up from its wake bench.

![Model spectrum](model_spectrum.png)

The model's 1024-point spectrum at tt with the input at bin 503 and -1 dBFS, with the unit capacitors drawn from the kit's mismatch and the comparator's noise at its five common modes.

![Model INL and DNL](model_inl_dnl.png)

INL and DNL of the model at each corner from a slow ramp of 16 samples a code (`make linearity`), with the parameters that the model bench fitted at that corner, comparator noise and capacitor mismatch included. With the parameters of the clean-clone CI run of 22b8b20, DNL lies within −0.46 and +0.43 LSB and INL within −0.54 and +0.40 LSB over the three corners, with no missing code. The model's DAC still moves at once and its kick only scales the DAC, so it cannot show a carry error; the transistor staircases across the carries are in the README.

![Comparator delay](comparator_delay.png)

The extracted comparator's decision time at 1 mV (cmp_delay) and its fire to bit latch set through the kit cells (capture_ns), against common mode.

![Switch on-resistance](switch_ron.png)

The extracted switch's on-resistance against input at each corner, from the switch run of the model bench.

![Wake-up](wake_vref.png)

vref after a 2 µs sleep that starts with the bank at vdd, from the release of pd.

## Layout

![Comparator](sar_comparator_layout.png) ![Switch](sar_bootstrap_layout.png)

The comparator (16.76 × 31.86 µm) and the bootstrapped switch (61.78 × 17.95 µm) as drawn by layout/sar_comparator.tcl and layout/sar_bootstrap.tcl.

![Controller](controller_flow.png)

The routed controller from the kit's OpenROAD flow, Metal1 to Metal3 (doc/controller_flow.md).
