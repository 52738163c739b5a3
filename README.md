# rutwake-sar

rutwake-sar is a 10-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices. It is the telemetry converter of a multiphase buck controller, sampling output voltage and phase current fast enough to catch a load transient and sleeping between bursts. It converts with monotonic capacitive switching. Both top plates track the input for three clock periods, the MSB is decided with no DAC move, and each later decision pulls one bottom plate of the higher side from the reference to ground, so the comparator's common mode falls from about 0.43 V towards 0 V during a conversion.

```
 vinp ─► [sar_bootstrap P] ─ topp ─┬──────────► [sar_comparator] ─ cmp_p, cmp_n ─► [sar_ctrl] ─► dout[9:0], dvalid, ready
                                   └ [sar_cdac P] ◄── swp[8:0] ──────────────────────────┤
 vinn ─► [sar_bootstrap N] ─ topn ─┬──────────►        ▲ cmp_clk ────────────────────────┤
                                   └ [sar_cdac N] ◄── swn[8:0] ──────────────────────────┤
 vrefin ─► [sar_refbuf] ─ vref, 1 nF bank ─► both DAC drivers              smp, en ◄──────┘
            ▲ ibias ─ [sar_bias] ◄─ en                                     clk, pd ─► [sar_ctrl]
 pd ─► [sar_power] ─ vctrl, held reset, output clamps ─► [sar_ctrl]
```

Every analog block is a hand-written SPICE subcircuit under design/, one block a file, with the reason for each size beside the device. sar_cdac is typed out by design/gen_cdac.py, one cap_cmim instance per unit, and holds every bottom plate about as firmly on vref as on ground, with pull-ups six times their load-scaled pull-downs, so that the comparator's kick stays common-mode in every array state. The comparator holds its tail at vss in reset, takes back the tail's kick through two small capacitors to clkb, and equalises its latch's sources in reset, so that no decision remembers the one before. The controller is synthesisable SystemVerilog in rtl/sar_ctrl.sv, which `make` turns into a SPICE netlist of kit standard cells and into an Icarus image for co-simulation. In power-down sar_power switches the controller's supply off through a PMOS header, clamps every controller output to vss and, when pd falls, holds the controller's reset until its supply has settled. The controller goes through the kit's OpenROAD flow (flow/, doc/controller_flow.md), and a real-number model of the whole converter in SystemVerilog (model/, doc/model.md) gives the SNDR and the controller's self-checking bench. doc/datasheet.md collects the results.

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

After pd falls, sar_power holds the controller's reset for 37 to 54 ns while its supply comes up, en rises two clock periods later, the reference buffer and bias start, and a counter waits 240 periods (1.5 us) before ready rises and frames start. Hold pd high while vdd ramps up and release it once vdd is within 1.08 to 1.32 V. The controller's reset is held only while pd is high and for that time after it falls: with pd low, the held reset's ramp charges through 100 kohm onto 0.49 pF and follows any supply ramp much slower than that 49 ns time constant, so the reset never rises and the flip-flops, ready among them, start in whatever state they power up in.

## Results

Every figure in the table was printed by one `.ci/run` on a clean clone of this project, which ran `signoff run` on its three configurations with five jobs on an 8-core machine, from commit 22b8b20 (exit 0, 64 min 38 s, rutwake_sar SIGNOFF PASS, sar_comparator SIGNOFF PASS, sar_bootstrap SIGNOFF OPEN on its LVS tool row). The comparator and both bootstrapped switches are simulated from their extracted layouts (capacitance only) in every transistor bench, and the other blocks from their schematics, with junction areas on every device and estimated wire loads. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 125 C). The comparator rows give the worst of their common modes, `ref_pm` the worst of its three loads, and the three mismatch rows the sigma over 30 samples at tt. sndr comes from the real-number model, fitted at each corner by the model bench to block runs of the same extracted netlists; model_agreement compares that model with the transistors on the DC set in one adc_dc run; the controller's rows come from its Icarus bench and its OpenROAD flow. The margin is the distance from the worst corner to the limit, in the row's unit. The comparator was redrawn in this landing and its schematic was not run again, so the table has no schematic column. doc/datasheet.md has the same figures for every row, generated from that run.

| Row | Limit | tt | ss_cold | ff_hot | Margin | Bench |
|---|---|---|---|---|---|---|
| function_tt | ≤ 2 LSB | 0.402 | | | 1.598 | adc_tt, controller on transistors on its switched supply, from ready |
| power | ≤ 1.2 mW | 0.382 | | | 0.818 | adc_tt |
| dc_error | ≤ 2 LSB | 0.402 | 0.741 | 0.598 | 1.259 | adc_dc, controller co-simulated |
| full_scale | ≤ 1 LSB | 0.917 | 0.167 | 0.083 | 0.083 | adc_dc |
| full_scale_transition | ≤ 1 LSB | 0.116 | 0.183 | 0.124 | 0.817 | adc_dc |
| carry_width | ≥ 0.5 LSB | 0.50 | 0.75 | 0.75 | 0 | adc_carry, controller co-simulated |
| carry_error | ≤ 1 LSB | 0.334 | 0.166 | 0.214 | 0.666 | adc_carry |
| memory | ≤ 0.5 LSB | 0 | 0 | 0 | 0.5 | adc_carry |
| wake, wake_charged | ≤ 2 us | 1.651 | 1.664 | 1.645 | 0.336 | wake, with sar_power's held reset |
| sndr | ≥ 56 dB | 59.01 | 58.78 | 58.33 | 2.33 | model |
| model_agreement | ≤ 1 LSB | 0.125 | 0.750 | 0.125 | 0.250 | adc_dc, model against transistors |
| kick | ≤ 0.5 LSB | 0.172 | 0.136 | 0.183 | 0.317 | kick |
| tracking_settle | ≤ 0.1 LSB | 0.000 | 0.009 | 0.000 | 0.091 | tracking |
| cmp_delay | ≤ 3 ns | 0.702 | 1.575 | 0.423 | 1.425 | comparator |
| capture_ns | ≤ 3.3 ns | 1.283 | 2.742 | 0.818 | 0.558 | comparator |
| cmp_noise (estimate from .noise) | ≤ 0.6 mV | 0.291 | 0.280 | 0.363 | 0.237 | comparator_noise |
| cmp_offset (stretch) | ≤ 5 mV sigma | 1.77 | | | 3.23 | comparator_offset |
| cmp_offset_drift | ≤ 0.78 mV sigma | 0.289 | | | 0.491 | comparator_offset |
| cmp_offset_step | ≤ 0.78 mV sigma | 0.440 | | | 0.341 | comparator_offset |
| ron_flatness | ≤ 15 % | 1.81 | 4.16 | 1.30 | 10.8 | switch |
| hold_error | ≤ 0.1 LSB | 0.010 | 0.047 | 0.052 | 0.048 | switch |
| ref_pm | ≥ 50 deg | 69.7 | 73.3 | 64.9 | 14.9 | refbuf_loop |
| ref_droop | ≤ 0.78 mV | 0.516 | 0.553 | 0.524 | 0.227 | droop |
| bias_start | ≤ 500 ns | 51.7 | 74.8 | 40.7 | 425 | startup |
| bias_level | ≥ 1 uA | 9.10 | 5.72 | 14.9 | 4.72 | startup |
| pd_current (stretch) | ≤ 2 uA | 0.474 | 0.139 | 1.699 | 0.301 | pd_current, at 125 C |
| ctrl_bench, ctrl_reset | 0 | 0, 0 | | | | ctrl_bench, RTL in Icarus around the model |
| flow_setup, flow_hold | ≥ 0 ns | 0.073, 0.073 | | | 0.073 | ctrl_flow, worst of the slow and fast Liberty corners |
| flow_drc | 0 | 0 | | | | ctrl_flow |

Three rows sit at or near their limits. carry_width at tt is 0.50 because the 512 staircase, whose steps are half an LSB, read 512 at one level, the least the row accepts at that step; its 256 and 768 staircases read their carries at three and four levels. full_scale at tt is 0.917 LSB, where a single code at ±0.78 V against the line through two more single codes carries up to about an LSB of quantization (design notes, Whole converter), while full_scale_transition, which judges transitions, reads 0.116. model_agreement at ss_cold is 0.750, the model reading one code high at the negative end and one or two codes low at the positive end.

cmp_offset is the sigma of the offset at 0.4 V common mode over the 30 samples of this run, 1.77 mV. A sigma from 30 samples carries about 13 % of sampling error by itself, and another 30-sample run of the drawn cell gave 2.3 mV (the comment beside the input pair in design/sar_comparator.spice). The offset is larger near 0 V, where the late decisions are made. The last sigmas by common mode in the design notes (Comparator), from the schematic with the earlier 20 µm pair, are 2.47 mV at 0 V and 2.23 mV at 0.4 V.

The drawn cells' own configurations gave cmp_delay 0.698, 1.572 and 0.420 ns and ron_flatness 1.81, 4.17 and 1.30 % at tt, ss_cold and ff_hot in the same run, with zero DRC errors for both cells and an LVS match for the comparator. The planted faults were all caught: the bank drawn at a hundredth of its area (tests/faults/bank_decimal_slip.patch) took sndr to 49.18, 47.71 and 48.45 dB, the tenth-size bank took ref_droop to 3.97 to 4.05 mV, the forced 0 pulling the P side failed ctrl_bench, the comparator finger on the wrong input failed LVS and the switch without its substrate tie failed DRC. adc_dc converted the DC set to 67, 194, 321, 448, 576, 703, 830 and 957 at tt, 66, 193, 321, 448, 575, 703, 830 and 958 at ss_cold and 67, 194, 321, 449, 576, 703, 830 and 957 at ff_hot, where the model read 67, 194, 321, 448, 575, 703, 830 and 957, 67, 194, 321, 448, 575, 702, 829 and 956, and 67, 194, 321, 448, 576, 703, 830 and 957. adc_tt converted the DC set to 67, 194, 321, 448, 576, 703, 830 and 957 with the controller on its switched supply, whose lowest level while converting was 1.187 V, and in power-down that supply sat at 18, 42 and 13 mV at tt, ss_cold and ff_hot. With the controller co-simulated, whose logic has no delay, smp falls 0.120, 0.156 and 0.104 ns after the clock's falling edge at tt, ss_cold and ff_hot, through the bridge's edge and one buf_4. The synthesized controller adds its clock gate (nor2b_1), its clock buffer (buf_8), an inverter and the sample flip-flop ahead of that buf_4, so in the macro smp falls later than this, and no run here prints by how much. The carry staircases and the memory group read the codes below, each staircase from its lowest level; in the memory group each corner read the same four codes after −0.72 V, after +0.72 V and in the slow sequence. The crossings and the last mismatch run of the DC set, made before this landing's DAC and comparator, are in doc/crossings.md.

| Corner | 256 staircase | 512 staircase | 768 staircase | Memory group |
|---|---|---|---|---|
| tt | 254×3 255×5 256×3 257×2 | 510 511×3 512 513×2 | 766 767×4 768×4 769×4 | 703 703 704 704 |
| ss_cold | 253 254×4 255×5 256×3 | 510 511×2 512×2 513×2 | 767×3 768×4 769×4 770×2 | 703 703 704 704 |
| ff_hot | 254 255×5 256×3 257×4 | 510 511×2 512×2 513×2 | 766×2 767×4 768×4 769×3 | 703 703 704 704 |

`.ci/run` printed a sign-off CPU sum of 248.6 minutes over 126 runs: adc_carry 86.2, adc_dc 58.7, adc_tt 32.9, wake 14.9, the model's planted fault 12.9, kick 9.1, comparator_offset 6.2, model 5.5, pd_current 4.6 and the rest 17.6. That is over the 150 minutes that the architecture aims for, and it stays open in signoff/pending as row signoff_cpu (design notes, Open); the longest run took 32.9 minutes, under the 55 allowed.

## Layout

The comparator and the bootstrapped switch are drawn by short Magic scripts, layout/sar_comparator.tcl and layout/sar_bootstrap.tcl, which call the kit's device generators and place and wire by coordinates. `make layout` writes their GDS into build/layout, and `make plots` draws the pictures below. The switch is drawn once and placed on both sides.

| Cell | Size | Wiring found by Magic | Arrangement |
|---|---|---|---|
| sar_comparator | 16.76 × 31.86 µm | 55.0 fF | input pair as a common-centroid quad, ABBA over BAAB with a dummy at each row end, second stage mirrored about the same axis, dip and din side by side on Metal3 with no clock line beside them, the tail's reset device left of the well and the two neutralising capacitors right of it |
| sar_bootstrap | 61.78 × 17.95 µm | 77.3 fF | one row of devices, the boosted NMOS devices in the kit's isolated p-well, the 296 fF capacitor at the end, vin and vout apart with a vdd shield over the one-finger switch |

![comparator](doc/sar_comparator_layout.png) ![switch](doc/sar_bootstrap_layout.png)

Magic cannot extract the isolated well, so layout/extract_bootstrap.tcl has Magic extract the switch and adds the isolation well with its drawn size, and signoff simulates that netlist (its `extracted` key). signoff's LVS does not know the well either, so `make lvs-bootstrap` runs the kit's KLayout LVS deck on the switch in its place. `python3 -m measure.layout_rules` measures LU.b and the wide-metal spacing rules on both GDS files.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, Yosys, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine two commands are enough:

```
bash .ci/run    # installs what the project uses, builds it and runs `make test`
make sim        # the whole converter at typical, printing its codes
```

`make test` runs the pytest suite, the layout rule script, the kit's LVS of the switch and then `signoff run` on each of the three configurations in signoff/, five runs at a time (`make test SIGNOFF_JOBS=2` uses fewer cores). signoff builds nothing itself: it checks both drawn cells and runs every bench at every corner of the specification. `.ci/run` then prints the CPU minutes of every run and their sum, and the pending list. `signoff sim signoff/rutwake_sar.toml BENCH --corner tt` runs one bench at one corner while designing. `make crossings` and `make mismatch` run the crossing corners and five mismatch samples of the DC set, the carries and both memory groups at tt and ss_cold outside CI, and `make carries` the carries in eighth-LSB steps at every corner for the code widths (doc/crossings.md). After a `make test`, `make linearity` runs the model's ramp at each corner with the parameters that its model bench fitted and draws doc/model_inl_dnl.png, and `make datasheet RUN_NAME=...` writes doc/datasheet.md and its curves from the same run folders. `make flow` and `make ctrl-bench` run the controller's flow and bench alone. `make ctrl-bench` runs the controller's self-checking bench, which signoff runs as bench ctrl_bench, and `make linearity` draws the model's DNL and INL into doc/model_inl_dnl.png from the parameters of the last model bench run.

| Folder | Contents |
|---|---|
| design | block subcircuits, sar_core and sar_adc wiring, the DAC generator |
| layout | the Magic scripts of the drawn cells, their extraction and LVS helpers |
| rtl | sar_ctrl, its synthesis script, functional kit-cell views for Icarus, and the controller's self-checking bench in rtl/tb |
| model | the real-number model of the converter and its testbench (doc/model.md) |
| benches | ngspice decks, their post scripts and the input generator |
| model | the real-number model of the converter and its testbench |
| flow | the controller's OpenROAD flow: configuration, constraints and the script that runs it |
| scripts | the SPICE netlister of the controller, the CPU sum, and the datasheet's table and plots |
| measure | code-error, record, SNDR, linearity and layout-rule measurement and the model's runner, with tests in tests |
| signoff | the three configurations, the locked limits and the pending list |
| crossings | the crossing corners and the mismatch row, for runs outside CI |
| doc | design notes, the design-review table, the crossings and the layout pictures |
