cd /work/main/build/signoff/bunstim.sim.dac_low/spec/dac_low/tt && stdbuf -oL ngspice -b /work/main/build/signoff/bunstim.sim.dac_low/spec/dac_low/tt/run.sp
