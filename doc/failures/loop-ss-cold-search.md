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

## Attempt 4: four times the ladder current

On the same scratch copies, with the extracted core, the ladder ran at 4.8 uA with segments of 3 um, the sink amplifier's tail four times wider and Rb at 4 um. The move to mode 4 settled within 10% in 141 ns at ss_cold (t10 in the deck above), and the move to mode 7 in 198 ns. Built into the schematics and the ladder's layout, it failed the v0 bench: over 8 samples at tt the sigma of V0 rose from 11% to 24% of its mean (`signoff sim signoff/misdet.toml v0 --corner tt`), and the mean less three sigma fell from 0.228 V to 0.091 V against 0.22 V (0.228 V was the figure of that time, with the v0 bench on the detector path alone; CI on ffb7176, on the whole macro, gives 0.288 V), because the difference between the ladder's feed and its sink lands in the replica, and four times the current makes that difference four times larger. The ladder stays at 1.2 uA.

## Fix

Two changes, the second the one that mends the loop.

- Rb is 0.5 um by 4 um of rhigh (13 kohm at tt, 18 kohm at ss_cold) instead of 17 um (55 and 77 kohm). At 2.4 GHz the gate node's admittance is still forty times that of Rb, so the slope does not lose by it, and the gate follows a move sooner. `make settle` now gives 244 ns to within 10% for the move to mode 4 and 424 ns for the move to mode 7 at ss_cold (137 and 270 ns at tt). 368 ns after the move, where the controller reads again, the output is 0.9% above its final value for the move to mode 4 at ss_cold, and 20% above it for the move of seven modes, which a search never makes (its largest move is four modes). Moves that raise the output come from below: a scratch copy of benches/settle.sp at ss_cold, moved from mode 7 to 3 at 118 and 130 mV and from 4 to 2 at 100 mV, read 25%, 23% and 12% low 118 ns after the move and within 0.1% at 368 ns.
- The controller acts on a reading taken after a move only when the settling cannot change it. The output approaches its new level from the side that it came from, so after a move to a higher mode (the output falls) only lo is certain, and after a move to a lower mode (the output rises) only hi. Any other reading holds the mode and the bounds for one cycle, and the comparators are read again 375 ns after the move. A search from a held mode then takes at most seven decisions from the first sample taken after the output has moved, against eight in the settle row.

The controller testbench gained a stand-in whose first sample after a move reads the neighbouring mode on the side of the old one. The controller as it was fails it (4461 failures), the new one passes with the limits of seven decisions from a held mode and eleven when the amplitude moves during a search.

The loop bench now gives the search after the wake and the search after the 250 mV step the eight decisions of the settle row each, so it runs 7.25 us. With the new controller and Rb, a version that gave each search seven decisions (6.75 us, `signoff sim signoff/misdet.toml loop --corner ss_cold,tt,ff_hot --samples 0`) missed no event at any corner. At ss_cold the wake search reads 0.433 V at mode 4, waits, and reads 0.201 V, so valid rises. Mode 4 settles at 0.200 V, on the low threshold, and the next reading is lo, so valid drops and the search continues from modes 1 and 2. It is valid at mode 2 after seven decisions. The step takes five decisions to mode 6, and the first decision after the release is valid. At tt and ff_hot the wake search takes three decisions and the step four and three.
