# Inputs where the gated clock enters the fire logic as data. Buffers and
# inverters that clock registers are followed, since they belong to the tree.
proc output_net {pin} {
    set cell [get_cells -of_objects $pin]
    return [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
}

proc clocks_registers {pin} {
    set cell [get_cells -of_objects $pin]
    if {[llength [get_pins -of_objects $cell -filter "direction == input"]] != 1} {
        return 0
    }
    foreach load [get_pins -of_objects [output_net $pin] -filter "direction == input"] {
        if {[get_property $load is_register_clock] || [clocks_registers $load]} {
            return 1
        }
    }
    return 0
}

proc fire_inputs {net} {
    set pins {}
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {
        if {[get_property $pin is_register_clock]} {
            continue
        } elseif {[clocks_registers $pin]} {
            lappend pins {*}[fire_inputs [output_net $pin]]
        } else {
            lappend pins $pin
        }
    }
    return $pins
}
