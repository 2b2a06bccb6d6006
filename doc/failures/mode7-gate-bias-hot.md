# Mode 7 gate bias near 0 V at ff_hot

At ff_hot the detector in mode 7 must run at about 1.6 nA/um, and an sg13_lv nMOS of 0.13 um reaches that at a gate-source voltage of 34 mV (Id-Vgs sweep, W = 10 um, Vds = 0.3 V, `signoff sim` of a scratch deck). With the sources of M1 and the replica on vss, the foot of the ladder sat at that voltage and its current sink had no headroom.

Fix: M1 and the replica share a source node vsrc, lifted to about 0.19 V by a 10 kohm rppd and bypassed by 1 pF. A change of vsrc moves g_rep and every tap of the ladder alike, so the gate-source voltage of M1 does not see it. The foot now sits near 0.26 V at ff_hot in mode 7.
