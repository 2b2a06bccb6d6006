# Search after a wake fails at ss_cold

The loop bench wakes into 150 mV, so the controller searches from mode 0 right after the release. At tt and ff_hot it settles with no miss. At ss_cold two of its three events miss (CI, `signoff run signoff/misdet.toml`, loop bench; rows function and settle are listed in signoff/pending).

## What happens

A rerun of the loop at ss_cold on the same netlists, saving the tap selects, vb, d and the bias nodes, shows the sequence (times are rising clock edges):

- Mode 0 clips at 150 mV (1.02 V, hi). At 1601 ns the search moves to mode 4.
- The comparators are sampled on the falling edge, 125 ns after the move. At that sample the output is still falling through the window (about 0.56 V), so valid rises on mode 4.
- Mode 4 settles at 0.193 V in that run, 7 mV under the low threshold, so the next samples read lo and valid drops at 2351 ns. The bounds are now 0 to 3. The wake event has no valid that holds: one miss.
- After the 250 mV step the search climbs through modes 1, 2 and 3, each hi (mode 3 clips at 250 mV, 1.026 V, as it should), restarts its bounds and moves to mode 5 (0.98 V, hi). The power-down comes after four decisions, before mode 6 (0.52 V) is reached: the second miss.
- After the release, mode 6 is valid at the first decision (release_valid is met).

The first version of this note read the mode 3 output near 1.02 V as a stuck output. That was wrong: it was after the 250 mV step, where mode 3 clips.

## Cause

The plan's settling budget (the review's DR8: six time constants in the 125 ns before the sample) was set on the output pole, 12.6 ns at ss_cold. After a large mode move the gate bias settles far more slowly. The gate's charge (Cc and M1's gate, about 200 fF) must move through the tap switch, the ladder and Rb, and the ladder's low end is a current sink. The gate therefore sees k segments back to g_rep in mode k, and the replica diode behind them. At ss_cold the tap switch also sits near its dead zone: its on-resistance at 0.5 to 0.6 V is 46 to 118 kohm, against 4 to 7 kohm at tt (a DC sweep of one 1u/0.13u pair).

`make settle` runs benches/settle.sp (sweeps/settle.toml): the detector path with mode 0 switched to mode 4 at 150 mV, and to mode 7 at 275 mV, on the extracted core (four-finger units), mirror and ladder:

| move | corner | final output | output 118 ns after the move | time to within 10% |
|---|---|---|---|---|
| 0 to 4, 150 mV | ss_cold | 0.215 V | 0.651 V | 294 ns |
| 0 to 7, 275 mV | ss_cold | 0.607 V | 1.025 V | 481 ns |
| 0 to 4, 150 mV | tt | 0.250 V | 0.331 V | 164 ns |
| 0 to 7, 275 mV | tt | 0.544 V | 1.114 V | 312 ns |

With the core drawn before in units of twelve fingers the same run gave 309 ns and 484 ns at ss_cold. At tt the loop's amplitudes sit far enough from a threshold that the slow settling costs no decision.

## Attempts

1. Mirror pair of 8u x 1.2u: the same wrong valid and misses.
2. Mirror pair back at 4u x 0.6u (output pole 12.6 ns at ss_cold): the same wrong valid and misses.
3. A study on scratch copies of the schematic netlists (core of twelve-finger units), edited by hand, with a scratch deck that makes the same switch at ss_cold; the times were read from its saved waveforms with the same 10% criterion. Time for the output to come within 10% of its final value, moves to mode 4 at 150 mV and to mode 7 at 275 mV:

   | variant | to mode 4 | to mode 7 |
   |---|---|---|
   | as built | 294 ns | 376 ns |
   | sink amplifier's tail current x4 | 288 ns | 440 ns |
   | ladder current x4 (segments a quarter as long, sink and replica feed x4) with the amplifier x4 | 205 ns | 242 ns |
   | the same, tap switches 2u | 172 ns | 222 ns |
   | the same, Rb 0.5u x 8u | 139 ns | 173 ns |
   | ladder current x2 instead, amplifier x4, tap switches 2u, Rb 8u | 169 ns | 250 ns |

   The best variant halves the settling but still misses the sample 118 ns after the move. With mode 4 settling 7 mV under the threshold, the output must be within about 4% of its final value at that sample, so a wrong valid stays possible for this amplitude at ss_cold. None of these variants was built.

## Also found

The bench gives the step four decisions before its power-down, while the settle row allows eight. With the bounds left at 0 to 3 by the dropped valid, the search needs five. The bench keeps the plan's timeline of about 5 us.

## Next

The gate bias needs a lower impedance than the ladder and the replica diode give: a buffered tap, or a ladder run at several times the current with a replica diode of lower 1/gm, with wider tap switches and a shorter Rb. The other way is a settling cycle in the controller after a move of more than two modes, which changes the plan's sampling. Until one of them is built and the loop meets function and settle at ss_cold, both rows stay in signoff/pending.
