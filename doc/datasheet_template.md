# rutwake-sar datasheet

rutwake-sar is a 10-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2, the telemetry converter of a buck controller. It samples a differential input of ±0.8 V around a 0.4 V common mode on two bootstrapped switches, converts it with monotonic capacitive switching on two 512-unit cap_cmim arrays, and delivers an offset binary code every sixteen periods of a 160 MHz clock. Between bursts it sleeps with its bias, reference buffer, comparator and controller supply switched off, and a wake-up handshake brings it back in about 1.6 µs.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 160 MHz, sixteen periods a conversion |
| pd | input | power-down, active high, asynchronous |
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

When pd falls, sar_power switches the controller's supply on through its header, and holds the controller's reset for 37 to 54 ns (ff_hot to ss_cold), longer than the 19 to 22 ns the supply takes to come within 10 mV of vdd. en rises two periods after the reset falls, the bias and the reference buffer start, and a counter waits 240 periods (1.5 µs). ready then rises and frames start. Rows wake and wake_charged give the time from pd's fall to the first code within 1 LSB of its settled value, from an empty bank and from one charged to vdd. In power-down every controller output is clamped to vss, so no always-on gate sees a floating input.

## Results

Each row below holds at every corner of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case passives) and ff_hot (1.32 V, 125 C, best-case passives). A corner column gives the worst of the row's common modes, loads or temperatures at that corner, and the mismatch rows give the sigma over 30 samples at tt. The comparator and both bootstrapped switches are simulated from their extracted layouts (capacitance only) in every transistor bench, the other blocks from their schematics. The rows sndr and model_agreement come from the real-number model (model/sar_adc_model.sv) fitted at each corner to block runs of the same netlists, and the controller rows from its Icarus bench and its OpenROAD flow, on which no analog corner bears.

<!-- rows -->

## Curves

PLOTS
