# Mirror output pole and settling after the matching changes

To cut the spread of the mode 0 output, the mirror pair grew from 4u x 0.6u to 8u x 1.2u and the load RL from one 0.5 um wide rppd of 243 um to six 1 um wide units of 81 um. The output pole then sat at 29.3 ns at tt, 33.4 ns at ss_cold and 25.0 ns at ff_hot in the mirror bench on the extracted det_mirror, against the 20 ns budget at ss_cold. About 230 fF hung on out: CF (102 fF), the body of the wider load, the drains of the four output units and the comparator inputs.

A first fix took CF down to 3u x 3u, which left 21.0 ns at ss_cold. CF was then removed. The d node and the distributed body of RL already attenuate the carrier by far more than the output needs, and the output pole fell to 18.6 ns at ss_cold.

The whole-macro loop bench then missed two steps at ss_cold in CI. After the first search moved from mode 0 to mode 4, the output fell from 1.02 V and was sampled at 0.43 V on its way down, so valid rose on mode 4, where 150 mV settles at 0.19 V. The next sample read lo, and the searches that followed sampled outputs that had not settled either. The large pair had put four times the gate area on d, whose pole at 0.4 uA was near 30 ns. The pair is back at 4u x 0.6u. On the schematic mirror the 8-sample mean less three sigma of the mode 0 output hardly moved (0.257 V with the large pair, 0.256 V with the small one), but on the extracted mirror in CI it fell to 0.223 V, just above the plan's 0.22 V. The output pole is now 11.5 ns at tt, 12.6 ns at ss_cold and 10.4 ns at ff_hot (`signoff run signoff/det_mirror.toml`, extracted layout). The smaller pair did not cure the loop's miss at ss_cold (see the note on the search after a wake), so a pair of intermediate size is worth trying when that cause is found.
