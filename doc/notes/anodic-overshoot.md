# RET above VHV at the start of the anodic phase

In balance at tt with 20 mismatch samples (schematic), RET rose 0.28 to 0.54 V above VHV at the start of the anodic phase. At that instant RET already sits within about 0.1 V of VHV, because the electrode holds the cathodic charge with RET positive. The top switch pulled STIM up in about 0.3 ns, and the sink current arrived 0.3 ns later, so RET was lifted with no current to hold it. Slowing only the top gate driver made it worse (0.83 V at tt), since the large PMOS conducts long before its gate reaches mid-rail.

The fix makes the current lead. The top gate pull-down (MTDN) is now W = 0.5 um, L = 8 um, while the replica driver in the DAC (MRDN) stays fast, so the steering switches close about 1 ns before the top switch conducts. STIM dips to about 1 V while the sink draws on the parasitics, and then the top switch takes over. The peak above VHV is now 0.13 V at tt and 0.12 V at ss_cold and ff_hot (balance, no mismatch).
