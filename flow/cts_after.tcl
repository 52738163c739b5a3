unset_disable_timing $::fire_inputs
