# Controller flow

sar_ctrl goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform ihp-sg13g2) to show that its capture path, its registers and its routing close at the standard cells' slow and fast corners. The flow reads rtl/sar_ctrl.sv unchanged through Yosys's slang front end, keeps the kit cells that the RTL instantiates, and writes everything under build/flow. `make flow` runs it, and the sign-off runs it as the command bench `ctrl_flow`, which prints the worst setup and hold slack over both corners after routing and the detailed router's violations.

| File | Role |
|---|---|
| flow/config.mk | Design, corners, floorplan, clock tree and fill settings |
| flow/sar_ctrl.sdc | Clock, derates, port budgets and timing exceptions |
| flow/ctrl_flow.py | Runs the flow from an empty build/flow and reads its reports |
| flow/keep_cells.tcl | Splits clear, joins supplies and sets dont_touch after synthesis |
| flow/fire_inputs.tcl | Finds where the gated clock enters the fire logic |
| flow/cts_before.tcl, flow/cts_after.tcl | Hold that entry out of the clock tree builder |
| flow/tracks.tcl, flow/fastroute.tcl | Routing grid and global routing adjustment |
| flow/fill_before_route.tcl | Filler cells before detailed routing |
| flow/corner_slack.tcl | Writes 6_corner_slack.rpt with each corner's worst slack and paths |

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | The kit's sg13g2_stdcell Liberty at 1.08 V and 125 C, and 1.32 V and -40 C, read from $PDK_ROOT |
| Derate | 0.95 early, 1.05 late, cells and nets | Margin for on-chip variation |
| Clock uncertainty | 0.1 ns setup, 0.05 ns hold | Jitter of the board clock |
| HOLD_SLACK_MARGIN | 0.05 ns | Hold repair aims past zero |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.6 | The die comes out 133 µm square with the platform's 17.5 µm ring margin |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | The cells' grid; the platform's tracks miss it |
| Global routing adjustment | 0.3 | Shorter routing on the cells' grid |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 6, 100 µm | The Liberty's fanout limit of 8 binds the tree too |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | Decap cells put Metal1 where the router has wires |
| DONT_BUFFER_PORTS | 1 | Every analog-facing port already has its kit driver in the RTL |
| NUM_CORES | 1 | One thread, as every sign-off run |

## Constraints

The clock clk has a period of 6.25 ns. Every input is driven by an sg13g2_buf_4; swp and swn carry 15 fF (the MSB driver's gates and wiring) and the other outputs 10 fF.

| Port | Input or output delay | Reason |
|---|---|---|
| cmp_p, cmp_n | 3.0 ns max, 0 min | The comparator's decision after the rising edge |
| swp, swn | 1.3 ns max, 0 min | The DAC's settling to 0.25 LSB before the next fire |
| cmp_clk | 0.5 ns max, 0 min | The comparator's reset after the captured decision lowers cmp_clk |
| smp, en, dout, dvalid, ready | 1.875 ns max (30 % of the period), 0 min | Logic that takes them on the next edge |
| pd | 0 | Asynchronous, see below |

The capture path from cmp_p and cmp_n to swp and swn therefore has 6.25 − 3.0 − 1.3 = 1.95 ns, less the uncertainty. The fire that starts a decision and the next fire both leave clk through the same gates, so their delay drops out and the budget counts from the clk pin.

## Exceptions

| Exception | Reason |
|---|---|
| set_disable_timing B to Y on each bit's two nor2 (keep_p, keep_n) | The nor2's B input is its own latch's output held; it launches nothing. This cuts the loop through the latch's hold. |
| set_disable_timing B to Y on each bit's two nor3 (latch_p, latch_n) | B is the other side's lockout; it launches nothing. This cuts the cross-coupled loop. The set path (request, nor2 A, nor3 C, plate) stays timed. |
| set_max_delay 3.525 ns from the window registers to swp and swn | A decision still missing at the rising edge is forced to 0 from the window registers, and the next bit fires at the falling edge, so that plate has half a period less its settling, plus the fire's own path from the clk pin to cmp_clk, of which 0.4 ns is credited (0.41 ns at the fast corner, 0.99 ns at the slow one) |
| set_multicycle_path -setup 2 from cmp_p and cmp_n, and through the latches of bits 0 to 8, to the dout registers | dout loads the latches at the edge into cycle 14; the last fire is at the edge into cycle 12, and bit d is forced at the latest at the edge into cycle 4 + d, so only the last bit's forced 0 has a single period |
| set_false_path -through the gated clock's entry into the fire logic -through any latch output | A window arms its bit while the comparator is still in reset, so arming never sets a latch itself |
| set_false_path -hold from cmp_p and cmp_n | The comparator fires on cmp_clk, which rises only after the edge through a window register |
| set_max_delay 6.25 ns -ignore_clock_latency and set_false_path -hold from pd | pd releases every register while its data equals its reset value, except the synchroniser's first stage, so its edge may fall anywhere in the cycle |

All kit cells of the RTL (the clock gate and its drivers, the capture buffers, the bit latches, the plate and port drivers) are dont_touch, so the resizer neither sizes nor removes them and does not swap the latch gates' pins, which would move the disabled arcs. Three sg13g2_buf_2 split clear's twenty latch inputs before that, since the resizer cannot buffer in front of a dont_touch pin.

## Results

From `signoff sim signoff/rutwake_sar.toml ctrl_flow`, on the routed layout with OpenRCX parasitics. The run took 2.6 CPU minutes.

| Figure | slow | fast | Row |
|---|---|---|---|
| Worst setup slack | 0.073 ns | 0.701 ns | flow_setup, met |
| Worst hold slack | 0.243 ns | 0.073 ns | flow_hold, met |
| Violations after detailed routing | 0 | | flow_drc, met |

The worst setup path at the slow corner is smp, launched at the falling edge by the sample register against its 30 % output budget. Three earlier runs of the same flow missed. Timing the forced 0 against the falling edge alone gave −0.258 ns on window[7] to swn[2]. With the fire's 0.4 ns credited, −0.061 ns on cmp_p through bit 8's latch and a chain of 28 buffers that the flow's repair had put in front of its dout register. With the comparator's decisions given two periods to dout, −0.499 ns on pending through the same latch. With the latches of bits 0 to 8 given two periods too, the chain is gone and every path meets.

`make doc/controller_flow.png` draws the picture below from that run's GDS with layout/plot.py.

![Routed controller, Metal1 to Metal3](controller_flow.png)
