# rutwake-sar

rutwake-sar is a 10-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices. It is the telemetry converter of a multiphase buck controller, sampling output voltage and phase current fast enough to catch a load transient and sleeping between bursts. It converts with monotonic capacitive switching. Both top plates track the input for three clock periods, the MSB is decided with no DAC move, and each later decision pulls one bottom plate of the higher side from the reference to ground, so the comparator's common mode falls from about 0.43 V towards 0 V during a conversion.

```
 vinp ─► [sar_bootstrap P] ─ topp ─┬──────────► [sar_comparator] ─ cmp_p, cmp_n ─► [sar_ctrl] ─► dout[9:0], dvalid, ready
                                   └ [sar_cdac P] ◄── swp[8:0] ──────────────────────────┤
 vinn ─► [sar_bootstrap N] ─ topn ─┬──────────►        ▲ cmp_clk ────────────────────────┤
                                   └ [sar_cdac N] ◄── swn[8:0] ──────────────────────────┤
 vrefin ─► [sar_refbuf] ─ vref, 1 nF bank ─► both DAC drivers              smp, en ◄──────┘
            ▲ ibias ─ [sar_bias] ◄─ en                                     clk, pd ─► [sar_ctrl]
```

Every analog block is a hand-written SPICE subcircuit under design/, one block a file, with the reason for each size beside the device. sar_cdac is typed out by design/gen_cdac.py, one cap_cmim instance per unit. The controller is synthesisable SystemVerilog in rtl/sar_ctrl.sv, which `make` turns into a SPICE netlist of kit standard cells and into an Icarus image for co-simulation.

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

After pd falls, en rises two clock periods later, the reference buffer and bias start, and a counter waits 240 periods (1.5 us) before ready rises and frames start. The first code after ready comes about 1.61 us after pd falls.

## Results

All figures come from the schematic, with junction areas on every device and estimated wire loads, and none from an extracted layout yet. Each was printed by the run named in the last column. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 125 C).

Every figure below was printed by one `signoff run signoff/rutwake_sar.toml`, the one that `.ci/run` made on a clean clone on 8 cores. The comparator rows give the worst of their common modes, `ref_pm` the worst of its three loads, and the two mismatch rows the sigma over 30 samples at tt, where the specification judges them.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_tt | ≤ 2 LSB | 0.026 | | | adc_tt, controller on transistors |
| power | ≤ 1.2 mW | 0.376 | | | adc_tt |
| dc_error | ≤ 2 LSB | 0.026 | 0.875 | 0.831 | adc_dc, controller co-simulated |
| wake | ≤ 2 us | 1.611 | 1.611 | 1.611 | wake |
| wake_charged | ≤ 2 us | 1.608 | 1.608 | 1.608 | wake_charged |
| transition_error | ≤ 1 LSB | 0.470 | 0.531 | 0.697 | transitions |
| full_scale | ≤ 1 LSB | 0.458 | 0.625 | **1.25** | transitions |
| full_scale_transition | ≤ 1 LSB | 0.09 | 0.01 | 0.268 | full_scale |
| cmp_delay | ≤ 3 ns | 1.14 | 1.96 | 1.07 | comparator |
| capture_ns | ≤ 3.3 ns | 1.76 | 3.24 | 1.46 | comparator |
| cmp_noise | ≤ 0.6 mV | 0.319 | 0.217 | 0.470 | comparator_noise |
| cmp_offset (stretch) | ≤ 5 mV sigma | 2.75 | | | comparator_offset |
| cmp_offset_drift | ≤ 0.78 mV sigma | **1.76** | | | comparator_offset |
| ron_flatness | ≤ 15 % | 2.60 | 4.76 | 2.03 | switch |
| hold_error | ≤ 0.1 LSB | 0.0009 | 0.0028 | 0.082 | switch |
| ref_pm | ≥ 50 deg | 69.7 | 73.3 | 64.9 | refbuf_loop |
| ref_droop | ≤ 0.78 mV | 0.470 | 0.474 | 0.470 | droop |
| bias_start | ≤ 500 ns | 51.7 | 74.8 | 40.7 | startup |
| bias_level | ≥ 1 uA | 9.10 | 5.72 | 14.9 | startup |
| pd_current (stretch) | ≤ 2 uA | **2.28** | 1.01 | **8.22** | pd_current |

Since that run the `transitions` and `full_scale` benches have merged into `adc_dc`, and `wake_charged` into `wake`, which now sleeps 2 us from a bank at vdd before its release. The figures of the merged benches at each corner, and their cost, are in doc/design_notes.md under Sign-off cost until the next full run replaces this table.

Figures in bold miss their limit. In the `wake` run the peak of vref was 0.35 mV below, 2.65 mV below and 2.47 mV above 0.8 V at tt, ss_cold and ff_hot, and the first codes after ready were 949, 951 and 947 for an input of +0.72 V. The rows sndr, model_agreement, ctrl_bench, ctrl_reset, flow_setup, flow_hold and flow_drc have no bench yet.

The figures that are not met, and the rows not built yet, are listed with their reasons in signoff/pending, which CI prints.

`adc_tt` runs the whole macro with the controller on transistors for 2.34 us of simulated time. Run alone with `signoff sim` at tt it took 2928 s, its one ngspice thread busy throughout, and read codes 74, 199, 324, 449, 574, 699, 824 and 949 for the DC set from -0.72 to +0.72 V, the same codes as in the table's run. It is the longest run of `signoff run`, which gives it 90 minutes. In the `.ci/run` behind the table, the benches of `signoff run` took 2901 s, ending with `adc_tt`, and the whole of `.ci/run` took 48 min 44 s.

## Layout

The comparator and the bootstrapped switch are drawn by short Magic scripts, layout/sar_comparator.tcl and layout/sar_bootstrap.tcl, which call the kit's device generators and place and wire by coordinates. `make layout` writes their GDS into build/layout, and `make plots` draws the pictures below. The switch is drawn once and placed on both sides.

| Cell | Size | Wiring found by Magic | Arrangement |
|---|---|---|---|
| sar_comparator | 14.06 × 31.86 µm | 48.6 fF | input pair as a common-centroid quad, ABBA over BAAB with a dummy at each row end, second stage mirrored about the same axis, dip and din side by side on Metal3 with no clock line beside them |
| sar_bootstrap | 61.78 × 17.95 µm | 77.3 fF | one row of devices, the boosted NMOS devices in the kit's isolated p-well, the 296 fF capacitor at the end, vin and vout apart with a vdd shield over the one-finger switch |

![comparator](doc/sar_comparator_layout.png) ![switch](doc/sar_bootstrap_layout.png)

Magic cannot extract the isolated well, so layout/extract_bootstrap.tcl has Magic extract the switch and adds the isolation well with its drawn size, and signoff simulates that netlist (its `extracted` key). signoff's LVS does not know the well either, so `make lvs-bootstrap` runs the kit's KLayout LVS deck on the switch in its place. `python3 -m measure.layout_rules` measures LU.b and the wide-metal spacing rules on both GDS files.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, Yosys, Magic, KLayout and the IHP SG13G2 kit under $PDK_ROOT. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine two commands are enough:

```
bash .ci/run    # installs what the project uses, builds it and runs `make test`
make sim        # the whole converter at typical, printing its codes
```

`make test` runs the pytest suite, the layout rule script, the kit's LVS of the switch and then `signoff run` on each of the three configurations in signoff/. signoff builds nothing itself: it checks both drawn cells and runs every bench at every corner of the specification. `.ci/run` then prints the CPU minutes of every run and their sum, and the pending list. `signoff sim signoff/rutwake_sar.toml BENCH --corner tt` runs one bench at one corner while designing. `make crossings` and `make mismatch` run the crossing corners and the DC-set mismatch samples outside CI (doc/crossings.md).

| Folder | Contents |
|---|---|
| design | block subcircuits, sar_core and sar_adc wiring, the DAC generator |
| layout | the Magic scripts of the drawn cells, their extraction and LVS helpers |
| rtl | sar_ctrl, its synthesis script, and functional kit-cell views for Icarus |
| benches | ngspice decks, their post scripts and the input generator |
| measure | code-error, record and layout-rule measurement, with tests in tests |
| signoff | the three configurations, the locked limits and the pending list |
| crossings | the crossing corners and the mismatch row, for runs outside CI |
| doc | design notes, the design-review table, the crossings and the layout pictures |
