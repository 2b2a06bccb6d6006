# Input capacitance of the drawn core

The first drawing of det_core had M1 at 24 um and Cc at 340 fF (15 um x 15 um), sized so that the coupling ratio held as M1 grew. The schematic gave 16.9 fF of input capacitance, and the extracted core 30.5 fF against the 30 fF limit (`signoff run signoff/det_core.toml`). The gate node carried 6.7 fF to vss, mostly the Metal5 bottom plate of Cc, plus 2.0 fF to vsrc, 1.5 fF to drain1 and 1.2 fF to rf from its wiring over the detector row. With Cc that large against the gate, Cin is nearly the whole capacitance of the gate node, so a larger Cc gave nothing back.

Trimming the Metal3 to Metal5 gate stack over M1 to 1 um saved 1 fF. Cc is now 150 fF (10 um x 10 um) again. Its plate is a third of the size, and the series connection divides the gate node's capacitance. The extracted core reads 26.2 fF and 1014 ohm at tt (26.4 fF and 1006 ohm at ss_cold). The coupling ratio fell to about 0.82, which costs some slope. The plan's targets of 20 fF and 1.3 kohm are not reached with M1 at 24 um. A narrower M1 would reach them, but at the cost of the peak inversion coefficient.

A large Cc also slows the wake-up, because the gate settles through Rb (and in mode 7 through the seven ladder segments as well) with a time constant that grows with Cc + Cg. The wake bench read 792 ns at tt with Cc at 340 fF on the schematics, and reads 421 ns with 150 fF on the extracted core. The mirror's filter cap and the bench's netlist also changed between those two runs, so the share of Cc alone was not separated.

Later the core was redrawn with M1 and each replica unit as four fingers of 6 um (twelve of 2 um before) and single-finger cascodes, because Magic extracts every finger as a device and the benches spent their time in them. The extracted core now reads 24.3 fF and 1093 ohm at tt, 24.4 fF and 1086 ohm at ss_cold (`signoff run signoff/det_core.toml`, CI on commit 2556864); the gate wiring to drain1 fell from 1.5 fF to 0.6 fF. The plan's 20 fF and 1.3 kohm are still not reached.
