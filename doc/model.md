# Real-number model

The model in model/sar_adc_model.sv is the converter in Icarus: rtl/sar_ctrl.sv itself, with the kit-cell views of rtl/sim, drives a real-number model of the switches, both DACs and the comparator, through a behavioural model of sar_power. A 1024-point sine took 20 s of CPU here, and the 16384-conversion ramp, whose input changes once a frame, also about 20 s.

| Module | Role |
|---|---|
| sar_analog_model | Top plates, DAC units, reference droop and comparator, with the controller's ports (vinp and vinn as real) |
| sar_power_model | Holds the controller's reset for RESET_HOLD_NS (37 ns, the drawn delay at ff_hot and the shortest of the three corners) after pd falls; the reset input is unknown while pd is high |
| sar_adc_model | The macro's ports (clk, pd, vinp, vinn, dout, dvalid, ready), with every controller output clamped low while pd is high |
| sar_adc_model_tb | Sine, DC and ramp runs, one code a line |

## Analog part

Each side has 512 unit capacitors, 256 to 1 for bits 8 to 0 and a dummy on vref, each drawn once from a normal distribution of relative sigma cap_sigma, P side first, MSB first, from cap_seed. The top-plate parasitic adds to each side's total. While smp is high the top plate follows its input through Ron at the input's voltage against the side's total, solved exactly between input changes, and the 40 units of bits 5 and 3 have their bottom plates on the input. At the falling edge of smp the plate is held and those units step to vref. Each bottom plate that then falls from vref to ground moves its top plate by its capacitance over the side's total times vref. The charge that a move draws from vref, over ref_cap_pf, droops vref, and every bottom plate still on vref follows the droop; vref recovers when sampling starts. A held plate drifts by leak_v_per_ns towards its input and moves by feedthrough times the input's change since the hold.

The comparator samples both plates 1 ps after cmp_clk rises, subtracts the offset, which the comparator bench gives as the input above which cmp_p wins, adds a seeded Gaussian noise at the common mode of the two plates, adds the fire's kick, which grows with the number of units pulled to ground on the P side less those on the N side, and raises cmp_p or cmp_n after delay_ns_1mv + delay_tau_ns × ln(1 mV / |v|), at least 0.05 ns, unless cmp_clk falls first. A cmp_clk pulse shorter than 1 ps is no decision. Both outputs fall with cmp_clk. Timeouts, forced zeros, coding and dvalid are the controller's own.

A bench may override decision d of each conversion (0 is the MSB) through analog.override_delay_ns[d] (ns, below zero for none) and analog.override_sign[d] (1 for cmp_p, -1 for cmp_n, 0 for none). The count restarts at each falling edge of smp.

## Parameter file

The file named by +model_params holds one `name value` a line, and lines that start with # are comments. A missing, repeated or unknown name stops the run with $fatal.

| Name | Unit | Meaning |
|---|---|---|
| vref_v | V | Reference at the DAC |
| vcm_v | V | Input common mode, used by the testbenches |
| unit_ff | fF | One unit capacitor |
| parasitic_ff | fF | Top-plate parasitic of one side with the comparator in reset |
| cap_sigma | | Relative sigma of one unit |
| cap_seed | | Seed of the unit draws |
| ron_ohm_0 to ron_ohm_8 | Ω | Switch on-resistance with the input at 0, 0.1 … 0.8 V, interpolated |
| leak_v_per_ns | V/ns | Held plate drift |
| feedthrough | V/V | Held plate change per volt of input change |
| ref_cap_pf | pF | Effective reference capacitance |
| offset_mv_0 to offset_mv_4 | mV | Comparator offset at common modes 0, 0.1 … 0.4 V, interpolated |
| noise_mv_0 to noise_mv_4 | mV rms | Comparator noise at the same common modes |
| delay_ns_1mv | ns | Decision time at 1 mV |
| delay_tau_ns | ns | Regeneration time constant |
| noise_seed | | Seed of the comparator noise |
| kick_mv_per_unit | mV | The comparator's fire kick on the differential, a unit of P-side minus N-side bottom plates on ground |

## Running it

| Plusarg | Meaning |
|---|---|
| +model_params=FILE | Parameter file |
| +mode=sine | 1024 conversions at 10 MS/s of a -1 dBFS sine (0.8 V × 10^(-1/20) peak, differential) at bin 503 |
| +mode=dc | One conversion for each differential input of +inputs=FILE, in volts one a line, each held for its own frame |
| +mode=ramp | 16384 conversions of a differential ramp from -0.9 V to +0.9 V, held for each frame, about 16 a code |
| +codes=FILE | Codes written one a line |

The testbench holds pd high for 10 ns, waits for ready, and records the code of each frame after its dvalid. vinp is vcm_v plus half the differential input and vinn vcm_v minus half.

From Python, `measure.model_run.run_model(parameters, mode, work, inputs=None, timeout=600)` writes the dict `parameters` (every name of the table) into work/model_params.txt, compiles and runs the model in the folder work, and returns the codes as a list of int. It raises ValueError for a missing or unknown name or mode, and SimulationError when iverilog or vvp fails or prints an error, or when the record is short or cut. `read_parameters(path)` reads a parameter file back into a dict. `measure.sndr.sndr_db(codes, 503)` and `measure.linearity.ramp_linearity(codes)` judge the records.

With tests/cases/model_params_typical.txt (Ron 800 Ω flat, 30 fF parasitic, no offset, 0.35 mV noise), the model converts -0.72, 0 and +0.72 V to 74, 511 and 949, gives 58.1 dB at bin 503, and its ramp gives DNL within ±0.40 LSB and INL from -0.33 to +0.52 LSB (doc/model_inl_dnl.png, `make linearity` before any model bench run).

## Fitting and judging it

benches/model_blocks.py runs the block decks at the sign-off's corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn comparator and switch are simulated extracted, and fits the parameters above. Three command benches use it, since benches share no results. The model bench fits every parameter and converts the sine for sndr. adc_dc fits them without the comparator's noise runs, converts the DC set with the model, with no noise and no capacitor mismatch as on the transistors, and converts the same inputs on transistors in the same run for mad_lsb (row model_agreement). adc_carry fits them in the same way and searches the model's transitions into codes 256, 512 and 768 and near ±0.72 V in 0.1 mV and 0.05 mV steps, and places its transistor staircases around them. The comparator's delays are taken 0.3 mV and 1 mV either side of the offset that the fit's own offset run found at 0 V and at 0.4 V common mode.

## Controller bench

rtl/tb/sar_ctrl_tb.sv runs sar_adc_model with the typical parameters and checks every frame against its own event log: smp from the falling edge in cycle 15 to the falling edge in cycle 2, one comparator fire at the rising edge of cycles 3 to 12 or at the falling edge after a timeout, cmp_clk falling with each decision, each plate moving once and on one side from its decision on, the plates back on vref from cycle 14, and dout and a one-period dvalid at the rising edge of cycle 14 with the bits the comparator gave. It forces each decision in turn and all ten at once, puts one decision 10 ps before, at and 10 ps after its timeout edge, and takes pd high for 300 ns at cycle 7, for 2 ns at cycle 9 and for 3 ns at cycle 4. Around each power-down it checks the clamps, that the controller's state is unknown without supply, the 25 ns reset hold, two gated clock edges to en and 240 to ready, a forced code and a free code against the one before. Every output bit is sampled at each clock edge after the first release; unknown_outputs counts the bits that were ever unknown. rtl/tb/run_ctrl_bench.sh first checks that the synthesized netlist has the RTL's ports and its ten bit latches.
