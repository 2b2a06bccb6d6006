# Reference first cut

- A plain long nMOS as the ladder's foot sink missed 2% flatness from 0.12 to 0.8 V by about ten times, because the kit's low-voltage nMOS shows strong DIBL even at L = 10 um. The sink is now a pair of equal devices whose drain voltages an amplifier forces equal.
- The reference current moved 7.4% from 1.08 to 1.32 V because the drain of the K device followed vdd. A cascode from a stacked diode brought it to 2.3 to 3.5%.
- Power-down current reached 235 nA at ff_hot, because the clamp of the pMOS gate line to vdd fed leaky long nMOS into the core resistor. A pMOS switch now opens that resistor path.
- Wake-up took over 300 ns at ss_cold, because the start-up kick overdrove the core gate and the wake edge coupled the release node high. A weaker kick device, a larger release sense, 6 fF on the release node and 0.7 um mirror devices brought it to 152 ns.
- The core started by itself from leakage and ramp coupling during a slow supply ramp even with the start-up branch cut, so a ramp alone proves nothing. The start bench now also holds one copy at zero current at full supply. The cut start-up branch is then caught at ss_cold, where leakage is least.
