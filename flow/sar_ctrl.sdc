current_design sar_ctrl

set period 6.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.015 [get_ports {swp[*] swn[*]}]
set_load 0.010 [get_ports {smp cmp_clk en dout[*] dvalid ready}]

# Bit cycle. The comparator decides at most 3.0 ns after the rising edge that
# fires it, and the plate it moves must settle to 0.25 LSB in 1.3 ns before the
# next fire, so cmp_p and cmp_n reach swp and swn within 6.25 - 3.0 - 1.3 = 1.95 ns
# less uncertainty. Both fires leave the clock pin through the same gates, so that
# delay drops out and the budget counts from the pin.
set decision 3.0
set settling 1.3
set_input_delay -max $decision -clock clk [get_ports {cmp_p cmp_n}]
set_input_delay -min 0 -clock clk [get_ports {cmp_p cmp_n}]
set_output_delay -max $settling -clock clk [get_ports {swp[*] swn[*]}]
set_output_delay -min 0 -clock clk [get_ports {swp[*] swn[*]}]

# The comparator fires on cmp_clk, which rises only after the edge through a
# window register, so no decision races the edge that fired it.
set_false_path -hold -from [get_ports {cmp_p cmp_n}]

# dout loads the bit latches at the edge into cycle 14. The last fire is at the edge
# into cycle 12, so a decision has two periods to reach dout, and so has every latch
# but the last one's, since bit d is forced at the latest at the edge into cycle 4 + d.
# The last latch, forced at the edge into cycle 13, keeps one period.
set_multicycle_path -setup 2 -from [get_ports {cmp_p cmp_n}] -to [get_cells dout*]
for {set bit 0} {$bit < 9} {incr bit} {
    set latch [get_pins "bit_latch\\\[$bit\\\].latch_p/Y bit_latch\\\[$bit\\\].latch_n/Y"]
    if {[llength $latch] != 2} { error "bit $bit has no latch outputs to time" }
    set_multicycle_path -setup 2 -through $latch -to [get_cells dout*]
    set_multicycle_path -hold 1 -through $latch -to [get_cells dout*]
}

# A window arms its bit while the comparator is still in reset, so the arming
# never sets a latch itself. The decision or the timeout does, later. Paths
# from the gated clock's entry into the fire logic through a latch are false.
source $::env(FLOW_DIR)/fire_inputs.tcl
set_false_path -through [fire_inputs [get_nets gated_clk]] -through [get_pins bit_latch*/Y]

# A decision still missing at the rising edge is forced to 0 from the window
# registers, and the next bit fires at the falling edge, so that plate has half a
# period less its settling, 3.125 - 1.3 = 1.825 ns, plus the time the fire takes
# from the clock pin to cmp_clk. That fire path passes the clock gate, the tree
# and two fire gates, and takes 0.41 ns at the fast corner and 0.99 ns at the slow
# one in ctrl_flow's report, so 0.4 ns of it is credited at both.
set fire_delay 0.4
set_max_delay [expr {$period / 2 + $fire_delay}] -from [get_cells window*] -to [get_ports {swp[*] swn[*]}]

# The captured decision lowers cmp_clk, and the comparator needs up to 0.5 ns
# of reset before the next fire.
set comparator_reset 0.5
set_output_delay -max $comparator_reset -clock clk [get_ports cmp_clk]
set_output_delay -min 0 -clock clk [get_ports cmp_clk]

# Outputs into logic that takes them on the next edge
set output_budget [expr {0.3 * $period}]
set_output_delay -max $output_budget -clock clk [get_ports {smp en dout[*] dvalid ready}]
set_output_delay -min 0 -clock clk [get_ports {smp en dout[*] dvalid ready}]

# pd releases every register while its data equals its reset value, except the
# synchroniser's first stage, so its edge may fall anywhere in the cycle. It keeps
# a bound of one period to the registers and the clock gate, with no hold check.
set_input_delay 0 -clock clk [get_ports pd]
set_max_delay $period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Bit latches. Each bit is a pair of nor3 gates, cross-coupled, each fed through
# a nor2 that holds it once set. The set path runs request, nor2 A, nor3 C, plate,
# and is timed. The nor2's B input is the latch's own output held, and the nor3's B
# input is the other side's lockout; neither launches an event on a path, so these
# arcs are disabled, which cuts every loop of the latch at a stated place.
set_disable_timing -from B -to Y [get_cells {bit_latch*keep_p bit_latch*keep_n}]
set_disable_timing -from B -to Y [get_cells {bit_latch*latch_p bit_latch*latch_n}]
