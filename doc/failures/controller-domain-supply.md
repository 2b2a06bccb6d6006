# Droop and wake of the controller's switched supply

The first header of vdd_ctrl was a thick-oxide pMOS of 8 um with 2 pF of MIM capacitance on the domain. In the supply bench's active run at tt, with the routed controller as the kit's cells, vdd_ctrl drooped by 93 mV at the clock's edges, against the plan's 50 mV at ss_cold: the cells draw their edge current from the capacitor, not through the header. With 4 pF the droop was 60 mV at tt and 57 mV at ss_cold, and with 6 pF 54 and 43 mV.

The larger capacitor slowed the domain's wake. With a 16 um header vdd_ctrl took 127 ns to reach 95% at ss_cold and sleep fell 174 ns after the release, so a release late in the clock's low phase lost an edge and the keeper bench's first decisions came one edge late at ss_cold (no error, but the events no longer met the moves they were placed at). The header is now 32 um (0.31 nA off at ff_hot with the full supply across it), its gate falls through a 1 um nMOS so that vdd_ctrl comes up without a surge from vdd, and sleep's delay capacitor is 10 um x 10 um. vdd_ctrl now reaches 95% in 34 ns at tt and 65 ns at ss_cold, sleep falls at 63 and 94 ns, and the droop is 43 mV at tt and 40 mV at ss_cold (`make domain-record`).

The first decision comes on the sixth rising edge after sleep falls. A release less than about 95 ns before a rising edge at ss_cold therefore gives the first decision on the seventh edge after pd falls, 1.5 us later rather than 1.25 us. The loop bench releases 52 ns after a rising edge and the keeper bench 10 ns after one.
