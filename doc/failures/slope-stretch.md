# Slope stretch: a larger coupling capacitor

The chord slope of mode 3 at 4 GHz, between 0.3 V and 0.8 V of output, is 8.67 V/V at tt on the extracted core. The specification's stretch row asks for 12 V/V at typical. We tried the one change that scales the slope directly, a larger Cc, and kept the result on scratch copies of the netlists. The row stays unmet.

## Choosing the change

The output is N·Rl·IB0(m)·I0(k·Va/nVT), so the chord is 0.5 V over the amplitude span in which I0 grows by 8/3. That span is (nVT/k)·Δx, where Δx is the span of the Bessel argument. With the model's law and its tt parameters (mode 3 at 61 mV with no carrier, nVT of M1 36 mV, k 0.850) the law gives 9.5 V/V and Δx is about 1.3. The bench reads 8.67 V/V, partly because the output and the gate bias lag its ramp (9.16 V/V at a third of the rate).

- A larger mirror ratio or load with IB0 scaled to keep V0 leaves every mode's output with no carrier where it is, so the windows do not move on the I0 curve. It changes the chord only through the mirror's compression and pole, and it was not tried.
- A lower output with no carrier moves the window up the I0 curve, where Δx falls towards ln(8/3). At a quarter of today's 61 mV in mode 3 the law gives only 10.1 V/V, and the mode 0 floor leaves no room to lower V0 (0.260 V at ss_cold and, over 8 samples at tt, a mean less three sigma of 0.288 V in CI on ffb7176, against 0.22 V).
- The chord scales with k at every corner, and Cc changes neither the bias, V0, the ladder nor the inversion coefficient. The input capacitance had about 5 fF of room, so Cc was tried first.

From k = 0.850 with Cc at 150 fF, the rest of the gate node is 26.5 fF. Cc of 14 um x 14 um (296 fF), with 2.1 fF more of Metal5 plate on the gate, gives k = 0.912 by hand, 7% more slope and 9.3 V/V at tt. Cin rises from 24.7 fF to about 28.3 fF. Note that even k = 1 gives 11.2 V/V in the law and about 10.2 V/V on the bench, so no value of Cc reaches 12 V/V.

## What was run

Every run used `signoff sim` on a scratch copy of misdet.toml's library and benches, with det_core read from a chosen netlist and everything else as in CI (mirror and ladder extracted, reference and comparators schematic). The copies live under build/ and are not committed. det_core came in four forms:

- the schematic with Cc at 150 fF and at 296 fF,
- the netlist that signoff extracts from the drawn core, unchanged,
- the same netlist edited by hand: Cc at 14 um x 14 um, and the gate's capacitance to vss raised from 4.0 fF to 6.1 fF by the plate's area, at the share per um2 that follows from the 10 um and 15 um drawings (see the note on the input capacitance of the drawn core).

The unchanged extracted netlist gives exactly CI's figures (8.67 V/V, 24.7 fF, 347.7 ns and the model's rows), so the edited one stands in for a redrawn core to within the estimate of the plate. No layout was drawn.

The runs were `signoff sim CONFIG -D netlist=FORM slope zin v0 --corner tt,ss_cold,ff_hot --samples 0 -j 2`, the wake bench at tt and ss_cold, the model bench at the three corners and with 8 samples at tt, and the transfer bench at tt on the schematics. Two benches were added as scratch copies:

- the wake bench with its carrier scaled by 0.926 (0.936 on the schematics), so that the larger k wakes to the same place in its windows, and at ss_cold run to 2 us, because the 1 us run could not judge it,
- the slope bench at 0.25 mV/ns, a third of its ramp rate.

## Results

| Figure | Limit | Schematic, 150 fF | Schematic, 296 fF | Extracted, 150 fF | Extracted, edited to 296 fF |
|---|---|---|---|---|---|
| Chord slope, tt | 12 V/V (stretch) | 9.60 V/V | 10.15 V/V | 8.67 V/V | 9.31 V/V |
| Chord slope, ss_cold | 6 V/V | 11.24 V/V | 11.26 V/V | 10.61 V/V | 10.77 V/V |
| Chord slope, ff_hot | 6 V/V | 7.49 V/V | 8.15 V/V | 6.96 V/V | 7.62 V/V |
| Chord slope at 0.25 mV/ns, tt and ss_cold | | | | 9.16, 11.72 V/V | 9.77, 12.64 V/V |
| k from the model bench, tt | | | | 0.850 | 0.911 |
| Peak inversion coefficient, tt and ss_cold | 0.3 | 0.106, 0.180 | 0.103, 0.177 | 0.105, 0.171 | 0.090, 0.175 |
| Input capacitance, tt | 30 fF | 17.1 fF | 18.0 fF | 24.7 fF | 28.2 fF |
| Input capacitance, ff_hot | 30 fF | 18.1 fF | 19.1 fF | 25.3 fF | 29.1 fF |
| Input impedance, least of three corners | 800 ohm | 1609 ohm | 1516 ohm | 1100 ohm | 963 ohm |
| Mode 0 output and ladder foot, tt | 0.22 V, 0.1 V | 0.346 V, 0.325 V | same | same | same |
| Wake, tt | 1000 ns | 341 ns | 534 ns | 348 ns | 535 ns |
| Wake, ss_cold | 1000 ns | 536 ns | not settled in 1 us | 557 ns | 867 ns |
| Gate bias time constant (model), tt and ss_cold | | | | 46.6, 62.1 ns | 70.8, 99.3 ns |
| Transfer overlap and highest amplitude, tt | 10 mV, 250 mV | 47.2, 277.3 mV | 47.7, 260.0 mV | | |
| Highest amplitude (model), tt, ss_cold, ff_hot | 250 mV | | | 300.0, 289.7, 286.0 mV | 279.9, 272.0, 264.3 mV |
| Highest amplitude (model), least of 8 samples at tt | 250 mV | | | 271.7 mV | 253.5 mV |
| Least overlap (model), three corners and 8 samples | 10 mV | | | 27.1, 38.9 mV | 25.5, 36.3 mV |

The wakes of the 296 fF columns are those of the scaled carrier. With the bench's own carrier they read 526 ns at tt and 612 ns at ss_cold on the schematic, and 551 ns at tt on the edited netlist, whose 1 us run at ss_cold did not settle. The ss_cold figures of the extracted columns come from the 2 us runs. The mode 0 output, the foot and the mean step are DC figures, and Cc does not enter them.

- The hand estimate held: k went from 0.850 to 0.911 and the slope at tt from 8.67 to 9.31 V/V.
- At ss_cold the slope bench credits the change with 1.5%, while the slow ramp shows 7.8%. The gate bias settles more slowly with the larger Cc, so the lag differs more between the up and down ramps, and the averaging does not cancel it.
- In mode 7 the gate settles through Rb and seven ladder segments into Cc + Cg, which nearly doubles. This slows the wake at ss_cold and the gate's response to every mode move, which the controller's read 375 ns after a move was timed against. The loop bench was not run.
- A larger k moves every window down in amplitude by the same ratio, so the top of mode 7 falls by 7%.

## Verdict

We do not build it. It buys 0.64 V/V at tt, far from 12 V/V. It adds 0.66 V/V at ff_hot, where the locked row binds, but that row already passes with 16% to spare. In return it spends most of the margin of three locked rows: the input capacitance at ff_hot comes within 1 fF of its limit on an estimated plate, the wake at ss_cold goes from 557 ns to 867 ns, and the highest amplitude over mismatch comes within 3.5 mV of 250 mV. The plate also takes twice the area.

## Why the row stays unmet

The chord is 0.5 V·k/(nVT·Δx). At tt M1's nVT is 36 mV, and mode 3's window sits low enough on the I0 curve that Δx is about 1.3, with the mirror's compression near 0.8 V taking a little more. With k at 1 the chord would still be about 10.2 V/V on the bench. Reaching 12 V/V would also need a lower slope factor for M1 or a window further up the I0 curve. The window can only move up if mode 3's output with no carrier falls, and the mode 0 floor prevents that. The stretch row therefore stays listed as unmet, and its best figure is still 8.67 V/V at tt on the extracted core.
