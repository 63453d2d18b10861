# Op-amp bias switch without overdrive

The first op-amp opened its bias path with a PMOS switch between the IB pin and the diode node PB. In opamp_ac at tt the IB pin sat at -3.4 V under the bench's 5 uA sink, so the switch was barely conducting. PB is only about 0.5 V above VSS, because the PMOS diode needs 1.3 V of source-gate voltage, and a PMOS with its gate at VSS has no overdrive there. The switch is now an NMOS gated by EN, which has 1.3 V of overdrive at PB. With EN low it opens, the pull-up takes PB to VDDM and the DAC's sink pulls IB to VSS, so the op-amp draws nothing.
