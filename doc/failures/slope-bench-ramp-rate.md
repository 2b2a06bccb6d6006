# Slope bench read low at a fast ramp

To cut its CPU time, the slope bench was first given a ramp of 1 mV/ns (60 to 230 mV and back in 340 ns) in place of 0.5 mV/ns. The chord then read 8.86 V/V at tt against 10.01 V/V from the same netlist at 0.5 mV/ns. The bench averages the crossings of the up and down ramps, which cancels the output's lag only while the lag is the same at both crossings. The lag is not small: the gate settles through Rb, vsrc moves with the detector current, and the output pole is near 16 ns, about 40 ns in all, and it changes with the current.

The ramp is now 0.5 mV/ns over 70 to 230 mV, which covers the mode 3 window at every corner and crossing (a ramp from 90 mV missed the 0.3 V crossing at fast and hot with 1.08 V). On the schematics at tt, over a ramp of 70 to 210 mV, 0.25 mV/ns gave 10.50 V/V where 0.5 mV/ns gave 10.08 V/V, so the bench still reads about 4% low, on the safe side of the limit.

Coarser steps were checked on that 70 to 210 mV ramp at tt: a largest step of 15, 25 and 40 ps gave 10.11, 10.01 and 9.81 V/V. The window edges moved by 0.6 mV from 15 to 25 ps and by 1.7 mV at 40 ps, so the bench keeps 25 ps.
