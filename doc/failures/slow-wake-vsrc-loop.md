# Slow wake-up through the shared source node

The first shared source node was a 50 kohm rppd with 1 pF. After power-down release the output took 1.2 us to settle within 1% in mode 7 at tt. The node moves with the detector current, and the gate follows it only through the ladder and Rb, so the fast cancellation of its effect had a slow tail with a time constant of about Rs Cs (1 + gm1 Rs), near 170 ns.

Fix: vsrc is now 10 kohm carrying a 15 uA standing current from the mirror's header node (cut by the header in power-down), so gm1 Rs is about 0.5 and Rs Cs is 10 ns. The ladder current was doubled to 1.2 uA with 18.3 kohm segments, so the tap seen by the gate in mode 7 has 128 kohm instead of 257 kohm behind it. Wake-up in mode 7 fell to 370 ns at tt with an ideal bias stand-in.
