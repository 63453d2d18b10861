* The cells of bench dac_low