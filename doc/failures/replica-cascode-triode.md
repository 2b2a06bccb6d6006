# Replica cascode in triode at ff_hot

With a fixed cascode bias of 0.75 V, the replica's cascode had 7 mV across it at ff_hot, because g_rep (its drain) is only one gate-source voltage above the sources. The drains of M1 and the replica then differed by 110 mV, and DIBL moved IB0 by about 15%.

Fix: vcas is made inside det_core by a short diode-connected nMOS on a 120 kohm rhigh from vsrc, fed by 0.5 uA from the reference. The drains now sit about 0.13 V above vsrc at every corner, which leaves the replica's cascode 0.1 V or more.

A first try with a long (1 um) diode gave a lower gate-source voltage than the 0.13 um cascodes, because the short devices have the higher threshold, and it put M1 in triode. The diode is now of the cascodes' length.

The reference first carried its own vcas generator (a diode on 360 kohm to vss). It could not hold the cascode sources above a moving vsrc, and it broke its own headroom at ss_cold (0.80 V against vdd - 0.35 V). It was removed, and the reference now sources 0.6 uA into the diode in det_core.
