# Search after a wake fails at ss_cold

The loop bench now wakes into 150 mV, so the controller searches from mode 0 right after the release. At tt and ff_hot it settles (2 decisions after the blanking, then 3 and 2 after the 250 mV step), and the mode found at 250 mV comes back valid after a held power-down at every corner. At ss_cold the search misses (CI, `signoff run signoff/misdet.toml`, loop bench):

- mode 0 to 4: the output falls from 1.02 V and is sampled at about 0.43 V on its way down, so valid rises on mode 4, where 150 mV settles at 0.19 to 0.20 V;
- the next samples read lo, and the search goes to modes 1, 2 and 3;
- in mode 3 the output stays at 1.02 to 1.03 V for the whole 250 ns cycle, so hi is read and the bounds restart; the 250 mV step then finds no valid mode before the power-down.

The detector path alone, with the tap selects driven through 1 kohm and the same extracted blocks, settles at 0.411 V in mode 3 and 0.200 V in mode 4 with 150 mV at ss_cold (0.422 V and 0.243 V at tt). So mode 3 holds 150 mV inside its window at ss_cold, and the failure is in how the macro leaves a clipped output, or in the tap selects that logic_if now decodes, at 1.08 V and -20 C. The waveforms of the selects were not saved in that run, so the cause is not found yet.

Tried so far:
1. Mirror pair of 8u x 1.2u: the first wrong valid and the same stuck mode 3 output.
2. Mirror pair back at 4u x 0.6u (output pole 12.6 ns at ss_cold): the first wrong valid and the stuck mode 3 output remain.

3. Whole macro at ss_cold with therm driven through 1 kohm and no controller, 150 mV, mode 2 for 300 ns and then mode 3: the output reads 0.783 V and then 0.425 V, and the selects and vb move as they should. With the loop's 100 ps steps and a trtol of 50 the same run reads 0.737 V and 0.396 V. So neither logic_if's decode nor the coarse step alone holds the output high. What is left is the loop's history (the output clipped in modes 0 and 1 before mode 2) and the controller's bridges; the next run must save the selects, vb and d through the whole sequence.

The rows function and settle are listed in signoff/pending until the cause is found and mended.
