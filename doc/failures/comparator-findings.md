# Comparator first cuts

- An off sg13_lv nMOS of 0.5 um length or more leaked 5 to 13 nA at ff_hot, against 0.5 nA at minimum length. Power-down now relies on long pMOS devices to hold off the supply, and the pd clamps are minimum-length nMOS.
- comp_lo's detector input drove the pair device on the output side and showed 23 to 35 fF of Miller capacitance. The detector now drives the diode side and a NOR stage restores the polarity, so the input is 7.3 fF at most.
- comp_hi's nMOS pair left saturation at 0.9 V at ss_cold with 1u/2u loads (Vsg near 0.6 V). The loads are now 4u/0.5u in weak inversion, leaving 36 mV of margin.
- The gain stage first loaded the OTA output with about 15 fF and the decision took 53 ns at ff_hot. A smaller device brought it to 30 ns.
- comp_hi showed a systematic offset of -8 mV from a gain-stage pMOS not scaled to the mirror loads. Scaling it brought the offset under 1 mV.
