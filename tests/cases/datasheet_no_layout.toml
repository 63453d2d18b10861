cells = ["bunstim_dac"]
