[[cell]]
name = "bunstim_array"
layout = "build/layout/bunstim_array.gds"
parasitics = "c"

[[cell]]
name = "bunstim_dac"
parasitics = "c"

[[cell]]
name = "bunstim_hbridge"
layout = "build/layout/bunstim_hbridge.gds"
