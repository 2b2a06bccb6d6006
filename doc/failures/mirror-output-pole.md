# Mirror output pole over budget after the matching changes

To cut the spread of the mode 0 output, the mirror pair grew from 4u x 0.6u to 8u x 1.2u and the load RL from one 0.5 um wide rppd of 243 um to six 1 um wide units of 81 um. The output pole then sat at 29.3 ns at tt, 33.4 ns at ss_cold and 25.0 ns at ff_hot in the mirror bench on the extracted det_mirror, against the 20 ns budget at ss_cold. About 230 fF hung on out: CF (102 fF), the body of the wider load, the drains of the four output units and the comparator inputs. The same lag pulled the slope bench's chord low at fast ramps.

A first fix took CF down to 3u x 3u, which left 21.0 ns at ss_cold. CF is now gone. The d node (five gate areas at 1/gm of the diode) and the distributed body of RL already attenuate the carrier by far more than the output needs. The output pole is 16.1 ns at tt, 18.6 ns at ss_cold and 13.2 ns at ff_hot (`signoff run signoff/det_mirror.toml`, extracted layout).
