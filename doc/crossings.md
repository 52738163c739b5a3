# Crossings and mismatch

The sign-off judges every row at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 125 C, bcs passives). The specification's ranges also allow fast devices at low supply and hot, and passives that move against the transistors. We run each block's shortest bench once at those crossings, outside CI, with `make crossings`. It calls `signoff sim crossings/crossings.toml BENCH --corner CORNER` for each pair, and crossings/crossings.toml adds the corners below to the sign-off's configuration, so every bench and row is the sign-off's own and the drawn comparator and switch are simulated extracted.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs (the sign-off's own corner) |
| ff_low_hot | ff | 1.08 V | 125 C | bcs |
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs |
| ss_bcs_hot | ss | 1.08 V | 125 C | bcs |
| ff_wcs_cold | ff | 1.32 V | -40 C | wcs |
| ff_wcs_hot | ff | 1.32 V | 125 C | wcs |

## Results

Each figure is the worst over the row's common modes or loads, as the sign-off takes it. The comparator and switch figures come from their extracted layouts (`make crossings` with both cells drawn), the others from the schematic, since the reference buffer, the bias and the DAC are not drawn. The ss_cold column is the sign-off's own corner and is in the README's table.

| Block and row | Limit | ff_low_hot | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| sar_comparator, cmp_delay | ≤ 3 ns | 0.568 | 1.409 | 1.086 | 0.389 | 0.390 |
| sar_comparator, capture_ns | ≤ 3.3 ns | 1.123 | 2.528 | 2.014 | 0.761 | 0.789 |
| sar_comparator, cmp_noise | ≤ 0.6 mV | 0.357 | 0.254 | 0.310 | 0.237 | 0.315 |
| sar_bootstrap, ron_flatness | ≤ 15 % | 2.04 | 4.46 | 5.57 | 1.10 | 0.96 |
| sar_bootstrap, hold_error | ≤ 0.1 LSB | 0.049 | 0.057 | 0.090 | 0.007 | 0.043 |
| sar_refbuf, ref_pm | ≥ 50 deg | 72.1 | 70.4 | 75.9 | 65.0 | 67.0 |
| sar_refbuf and sar_cdac, ref_droop | ≤ 0.78 mV | 0.471 | 0.473 | 0.473 | 0.469 | 0.473 |
| sar_bias, bias_start | ≤ 500 ns | 51.0 | 72.8 | 75.4 | 36.6 | 42.2 |
| sar_bias, bias_level | ≥ 1 uA | 13.8 | 7.20 | 12.9 | 6.89 | 11.8 |

The first drawn switch missed ron_flatness at ss_bcs_hot with 26.4 %: its on-resistance rose from 1287 ohm at 0 V to 1704 ohm at 0.8 V, and the bench's settling error at the end of tracking was 0.077 LSB against under 0.015 LSB at every other corner. The bottom plate, charged through the weak Minput, was still 63 mV below a 0.8 V input when the probe measured, so the boosted gate had not settled. Minput is now 0.5 um long instead of 1 um, and the switch rows above are from that design (`signoff sim crossings/crossings.toml switch --corner ss_bcs_hot,ss_bcs_cold,ff_low_hot,ff_wcs_hot,ff_wcs_cold`, extracted). The switch's stress_v, the largest voltage across two terminals of a device, is 1.503 V at ff_wcs_cold, above the 1.491 V of ff_hot, with the old and the new Minput alike.

Before the cells were drawn, the comparator's schematic (the present design with estimated wire loads) and the first switch's schematic (a 1.4 um two-finger switch with a 218 fF capacitor) met every row at these crossings, the switch's flatness at most 5.2 % (ss_bcs_cold) and the comparator's capture at most 2.43 ns (ss_bcs_cold).

## DC-set mismatch

`make mismatch` now runs five fixed-seed samples of adc_dc and of adc_carry with both memory groups at tt and ss_cold (rows dc_error_mismatch, carry_width_mismatch, carry_error_mismatch and memory_mismatch of crossings/crossings.toml), and `make carries` the carries in eighth-LSB steps at every corner. Neither has run on the resized DAC drivers and the redrawn comparator yet, and the samples below are from the design before them.

`make mismatch` runs the co-simulated adc_dc bench at tt in five fixed-seed mismatch samples, through the row dc_error_mismatch of crossings/crossings.toml, with the drawn comparator and switch extracted.

| Sample | Codes of the DC set, -0.72 V to +0.72 V | code_error_lsb |
|---|---|---|
| nominal | 73 198 323 449 574 700 825 950 | 0.554 |
| 1 | 72 197 323 449 574 700 825 951 | 0.563 |
| 2 | 69 194 320 446 572 698 824 949 | 0.706 |
| 3 | 71 196 321 447 573 699 824 950 | 1.125 |
| 4 | 72 198 324 450 576 701 828 953 | 0.848 |
| 5 | 70 196 322 449 575 701 827 953 | 0.598 |

Every sample stays within the 2 LSB of the row after the two-point fit, the worst at 1.125 LSB. The offsets move the codes by up to four, which the fit removes. This run was made before Minput was shortened from 1 um to 0.5 um, with the cells otherwise as now. It took about 20 CPU minutes a sample.
