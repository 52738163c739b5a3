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
| pd | input | power-down, active high, asynchronous |
| vinp, vinn | analog input | 0 to 0.8 V each, 0.4 V common mode, ±0.8 V differential full scale |
| vrefin | analog input | 0.8 V reference, high impedance |
| dout[9:0] | output | offset binary, 512 at zero input |
| dvalid | output | high for one period when dout is new |
| ready | output | high once conversions are valid after wake-up |

After pd falls, sar_power holds the controller's reset for 37 to 54 ns while its supply comes up, en rises two clock periods later, the reference buffer and bias start, and a counter waits 240 periods (1.5 us) before ready rises and frames start.

## Results

Every figure in the table was printed by one `.ci/run` on a clean clone of this project, which ran `signoff run` on its three configurations with four jobs on an 8-core machine, from commit 8682642 (exit 0, 77 min 28 s, rutwake_sar SIGNOFF PASS, sar_comparator SIGNOFF PASS, sar_bootstrap SIGNOFF OPEN on its LVS tool row). The comparator and both bootstrapped switches are simulated from their extracted layouts (capacitance only) in every transistor bench, and the other blocks from their schematics, with junction areas on every device and estimated wire loads. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 125 C). The comparator rows give the worst of their common modes, `ref_pm` the worst of its three loads, and the three mismatch rows the sigma over 30 samples at tt. sndr and model_agreement come from the real-number model, fitted at each corner by the model bench to block runs of the same extracted netlists, and the controller's rows from its Icarus bench and its OpenROAD flow. The margin is the distance from the worst corner to the limit, in the row's unit. The schematic column gives the worst corner of `signoff sim signoff/rutwake_sar.toml comparator comparator_noise switch --schematic` on the present circuits. doc/datasheet.md has the same figures for every row, generated from that run.

| Row | Limit | tt | ss_cold | ff_hot | Margin | Schematic, worst | Bench |
|---|---|---|---|---|---|---|---|
| function_tt | ≤ 2 LSB | 0.554 | | | 1.446 | | adc_tt, controller on transistors on its switched supply, from ready |
| power | ≤ 1.2 mW | 0.376 | | | 0.824 | | adc_tt |
| dc_error | ≤ 2 LSB | 0.554 | 1.706 | 1.126 | 0.294 | | adc_dc, controller co-simulated |
| transition_error | ≤ 1 LSB | 0.858 | 0.475 | 0.253 | 0.142 | | adc_dc |
| full_scale | ≤ 1 LSB | 0.542 | 0.333 | 0.667 | 0.333 | | adc_dc |
| full_scale_transition | ≤ 1 LSB | 0.343 | 0.312 | 0.360 | 0.640 | | adc_dc |
| wake, wake_charged | ≤ 2 us | 1.652 | 1.665 | 1.646 | 0.335 | | wake, with sar_power's held reset |
| sndr | ≥ 56 dB | 59.12 | 59.03 | 58.29 | 2.29 | | model |
| model_agreement | ≤ 1 LSB | 0.125 | 0.750 | 0.250 | 0.250 | | model |
| cmp_delay | ≤ 3 ns | 0.654 | 1.477 | 0.378 | 1.523 | 1.376 | comparator |
| capture_ns | ≤ 3.3 ns | 1.230 | 2.639 | 0.766 | 0.661 | 2.513 | comparator |
| cmp_noise (estimate from .noise) | ≤ 0.6 mV | 0.262 | 0.245 | 0.362 | 0.238 | 0.412 | comparator_noise |
| cmp_offset (stretch) | ≤ 5 mV sigma | 2.25 | | | 2.75 | | comparator_offset |
| cmp_offset_drift | ≤ 0.78 mV sigma | 0.241 | | | 0.539 | | comparator_offset |
| cmp_offset_step | ≤ 0.78 mV sigma | 0.424 | | | 0.356 | | comparator_offset |
| ron_flatness | ≤ 15 % | 1.81 | 4.16 | 1.30 | 10.8 | 0.858 | switch |
| hold_error | ≤ 0.1 LSB | 0.010 | 0.047 | 0.052 | 0.048 | 0.059 | switch |
| ref_pm | ≥ 50 deg | 69.7 | 73.3 | 64.9 | 14.9 | | refbuf_loop |
| ref_droop | ≤ 0.78 mV | 0.470 | 0.474 | 0.470 | 0.306 | | droop |
| bias_start | ≤ 500 ns | 51.7 | 74.8 | 40.7 | 425 | | startup |
| bias_level | ≥ 1 uA | 9.10 | 5.72 | 14.9 | 4.72 | | startup |
| pd_current (stretch) | ≤ 2 uA | 0.435 | 0.115 | 1.597 | 0.403 | | pd_current, at 125 C |
| ctrl_bench, ctrl_reset | 0 | 0, 0 | | | | | ctrl_bench, RTL in Icarus around the model |
| flow_setup, flow_hold | ≥ 0 ns | 0.073, 0.073 | | | 0.073 | | ctrl_flow, worst of the slow and fast Liberty corners |
| flow_drc | 0 | 0 | | | | | ctrl_flow |

The drawn cells' own configurations gave cmp_delay 0.651, 1.475 and 0.375 ns and ron_flatness 1.81, 4.17 and 1.30 % at tt, ss_cold and ff_hot in the same run, with zero DRC errors for both cells and an LVS match for the comparator. The planted faults were all caught: the DAC with bit 3 left off the tracking list (tests/faults/tracking_without_bit_three.patch) missed model_agreement, the tenth-size bank missed ref_droop, the forced 0 pulling the P side failed ctrl_bench, the comparator finger on the wrong input failed LVS and the switch without its substrate tie failed DRC. The model bench printed its codes of the DC set beside the transistors': 73, 198, 323, 449, 574, 700, 825 and 950 on transistors at tt against 73, 198, 323, 449, 574, 700, 825 and 951 from the model, 72, 196, 322, 448, 574, 699, 827 and 952 against 70, 196, 322, 448, 575, 701, 827 and 953 at ss_cold, and 76, 200, 324, 449, 574, 699, 824 and 948 against 75, 199, 324, 449, 574, 699, 824 and 948 at ff_hot. adc_tt converted the DC set to 73, 198, 323, 449, 574, 700, 825 and 950 with the controller on its switched supply, whose lowest level while converting was 1.187 V, and in power-down that supply sat at 18, 42 and 13 mV at tt, ss_cold and ff_hot. The crossings and a five-sample mismatch run of the DC set are in doc/crossings.md.

`.ci/run` printed a sign-off CPU sum of 198.7 minutes for that run, but its script then counted only deck runs and left out the command benches (model, ctrl_bench, ctrl_flow) and the model's fault. scripts/signoff_cpu.py now counts both, and on the same run folders it gives 246.3 CPU-minutes over 117 runs: adc_dc 77.9, the model's planted fault 44.6, adc_tt 39.1, model 28.6, wake 20.5, comparator_offset 8.2, pd_current 5.3, ctrl_flow 2.0 and the rest 20.1. That is over the 150 minutes that the architecture allows with the model, its fault, sar_power and the flow, and it stays open in signoff/pending as row signoff_cpu (design notes, Open); no run took more than 55 minutes.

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
