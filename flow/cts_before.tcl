# The tree builder follows a clock through the fire logic into the bit latches'
# loops and crashes there, so the clock's entry into that logic is disabled while
# the tree is built and restored after.
source $::env(FLOW_DIR)/fire_inputs.tcl
set ::fire_inputs [fire_inputs [get_nets gated_clk]]
set_disable_timing $::fire_inputs
puts "fire inputs held out of the clock tree: [lmap pin $::fire_inputs {get_full_name $pin}]"
