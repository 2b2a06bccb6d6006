# Controller leakage in power-down

The plan budgeted 50 nA for the controller's cells in power-down. A scratch run of the kit's cells at ff_hot (1.32 V, 85 C) gave 26 nA for one sg13g2_dfrbp_1 and 70 nA for an sg13g2_slgcp_1 clock gate with the 4 MHz clock running. The controller synthesises to 19 flops and a latch, so it would draw about 500 nA, five times the whole limit.

Gating the clock at the controller's root does not help with leakage. The fix is not built yet: the controller needs its supply switched off in power-down, the mode kept in a few low-leakage latches on vdd, and the clock stopped at the macro's edge. It goes with the controller's flow, and the supply bench will then hold the routed cells.
