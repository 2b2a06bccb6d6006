# Spread of the mode 0 output over mismatch

Eight fixed-seed samples of the v0 bench at tt on the first-landing schematics gave V0 = 0.325 V with a sigma of 40.8 mV (12.6%). The mean less three sigma was 0.217 V against the plan's 0.22 V. In the slope runs the mode 3 window moved by -13 to +17 mV over the same samples.

We scaled one group of devices at a time with the seeds fixed, so each sample kept its draws, and compared the sigmas.

| Group scaled | Sigma of V0 |
|---|---|
| none | 40.8 mV |
| M1 and the replica, twice the area | 40.1 mV |
| mirror pair, four times the area | 35.1 mV |
| reference pMOS legs, four times the area | 35.5 mV |
| reference nMOS, twice the area | 41.3 mV |
| load RL and reference resistor, 1 um wide | 35.1 mV |

The mirror pair, the reference's pMOS legs (which copy irep and the ladder currents) and the resistor pair each carried about a fifth to a third of the variance. M1 and the replica carried less than a tenth.

Fix: RL and the reference resistor are built from one 1 um x 81 um rppd unit (six and three units), and M1 and its replica units are 24 um wide, which the peak inversion wanted anyway. Two other changes were tried and returned:
- The reference's pMOS legs at twice the length and width moved the mean less three sigma only from 0.270 V to 0.272 V, and put about 0.75 pF on pgate, which slows the reference's start after power-down.
- The mirror pair at 8u x 1.2u slowed the d node (see the note on the mirror's output pole). On the schematic mirror it bought almost nothing once the resistor units were in place, but on the extracted mirror it was worth 0.034 V of the mean less three sigma.

With the final sizes the eight samples in CI give a mean less three sigma of 0.223 V at tt (sigma 11.4%), on the extracted core, mirror and ladder, against the plan's 0.22 V. That is met, with little margin.
