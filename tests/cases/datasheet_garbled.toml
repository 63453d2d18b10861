[[cell]
name = "bunstim_array"
