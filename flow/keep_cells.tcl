# clear drives twenty latch inputs, over the kit's fanout of 8, and the resizer
# cannot buffer in front of the dont_touch pins below, so the net is split first.
set clear_loads [get_pins -of_objects [get_nets clear] -filter "direction == input"]
for {set group 0} {$group < 3} {incr group} {
    set loads [lrange $clear_loads [expr {$group * 7}] [expr {$group * 7 + 6}]]
    insert_buffer -buffer_cell sg13g2_buf_2 -net clear -load_pins $loads \
        -buffer_name clear_drive_$group -net_name clear_$group
}

# global_connect skips dont_touch cells, so their supplies are joined first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# The repair steps would resize, swap pins on or remove these, and the SPICE view keeps them as written.
set kept_cells [get_cells {clock_gate clock_drive reset_drive enable_drive sample_drive
    fire_drive capture_p capture_n bit_latch* plate_drive* clear_drive_*}]
set_dont_touch $kept_cells
puts "dont_touch on [llength $kept_cells] kit cells"
