misdet datasheet
================

misdet is an RF amplitude detector for built-in self-test of a 2.4/5.8 GHz transceiver on IHP SG13G2. It turns the carrier amplitude at a probed node into a DC voltage between 0.2 and 0.85 V, and a small controller picks one of eight overlapping amplitude windows, so that 25 to 250 mV read inside a window at every corner. An sg13_lv nMOS in weak inversion, AC-coupled to the node through 150 fF, rectifies the carrier, and a pMOS mirror copies its mean current into a grounded rppd load. A ladder below a diode-connected replica sets the detector's gate bias, and each mode lowers it by one step of about 22 mV. Two comparators at 0.2 V and 0.85 V tell the controller whether the output sits in the window. Between tests the macro sleeps at a few tens of nA and keeps its mode.

The figures come from the sign-off run of commit ffb7176 in CI (`signoff run signoff/misdet.toml`) unless a figure names another run. In every bench det_core, det_mirror and mode_ladder are the netlists extracted from their layout (capacitance only). bias_ref, comp_lo, comp_hi and logic_if are schematics with estimated wire loads. The controller is its RTL under d_cosim, and in the supply bench its routed netlist as the kit's transistor-level cells. signoff's values.csv marks a bench "schematic" as soon as one of its blocks is a schematic, so that column does not say which blocks were extracted; this page does. Model figures come from the model bench, whose parameters are fitted to block runs of the same circuits in the same run.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - rf
     - in
     - probed node, AC-coupled, 25.3 fF at most (extracted)
   * - out
     - out
     - detector output, 0.2 to 0.85 V inside the window, pulled to vss in power-down; drives the two comparators only; read it through a buffer
   * - vref_lo, vref_hi
     - in
     - 0.2 V and 0.85 V thresholds, taps of a divider of up to 50 kohm
   * - pd
     - in
     - power-down, high to sleep
   * - rst_n
     - in
     - reset, low while the supply comes up; clears the kept mode
   * - clk
     - in
     - 4 MHz decision clock, CMOS levels
   * - lo, hi
     - out
     - output below vref_lo, above vref_hi; both low in power-down
   * - clk_ctrl, sleep, mode_kept[2:0]
     - out
     - to the controller: its clock, its clear, and the kept mode
   * - mode[2:0], ready
     - in
     - from the controller: the mode, and its mark that the mode may be kept
   * - vdd_ctrl
     - out
     - the controller's supply, switched off in power-down
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, -20 to 85 C

The controller misdet_ctrl (rtl/misdet_ctrl.sv) is placed beside the macro and supplied from vdd_ctrl. It reads lo and hi and writes mode and ready, and gives valid, over and under to the system: valid while the output sits inside the window, over at mode 7 with hi, under at mode 0 with lo.

Operation
---------

**Power-up.** rst_n must be low while vdd comes up. Off (pd OR NOT rst_n) then holds the controller's domain off and clears the kept mode. When rst_n rises, logic_if closes the header of vdd_ctrl. vdd_ctrl reaches 95% in 34 ns at tt and 65 ns at ss_cold, and sleep falls 63 ns and 94 ns after the release (`make domain-record`, the supply bench's active run of the switched domain at tt and ss_cold). The controller loads mode 0 on the third rising clock edge after sleep falls, raises ready on the fourth, and makes its first decision on the sixth. A release less than about 95 ns before a rising edge at ss_cold (65 ns at tt) therefore gives the first decision on the seventh edge after the release, 1.5 us later.

**Search.** The controller samples lo and hi on the falling clock edge and moves the mode on the rising edge, by successive approximation with stored bounds. After a move it acts only on a reading that the output's settling cannot change, and otherwise reads again one cycle later, so a search from a held mode takes at most seven decisions from the first sample taken after the output has moved. The tap decode follows the controller's mode, so a move reaches the ladder 2.8 to 4.7 ns after the clock edge that makes it (loop, first move of the wake search).

**Power-down.** pd high turns off the reference and every current leg at once, opens the header of the mirror, pulls out to vss and forces lo and hi low. The keeper closes within a few ns, before anything it holds can change. A request that meets the pd edge at the clock's falling edge either leaves it shut or opens it for at least the delay of its own latch, so the kept mode is the mode present at the edge or the one before a move that the edge met, never a mix. Once off has stayed high for a delay of its own, the clock to the controller stops in its low phase, mode and ready are isolated, sleep rises and the header opens; sleep rises 12 to 16 ns after pd at tt, 18 to 26 ns at ss_cold and 11 ns at ff_hot (keeper bench). A pd pulse shorter than that delay closes the keeper and leaves the controller running. The ladder holds the kept mode through power-down.

**Release.** The same as the power-up, with the kept mode loaded instead of 0; rst_n stays high. The output settles to within 1% at most 554 ns after the release (wake bench, worst of modes 3 and 7 and of the corners), so the first decision, on the sixth edge after sleep falls, sees it settled. With the amplitude still inside the kept window that decision is valid (loop bench, release_hold).

.. list-table:: Timing
   :header-rows: 1
   :widths: 52 16 16 16

   * - Item
     - tt
     - ss_cold
     - ff_hot
   * - Release to vdd_ctrl at 95% (domain-record)
     - 34 ns
     - 65 ns
     -
   * - Release to sleep falling (domain-record)
     - 63 ns
     - 94 ns
     -
   * - Release to the output within 1% (wake, worst mode)
     - 348 ns
     - 554 ns
     - 215 ns
   * - First decision
     - 6th rising edge after sleep falls
     -
     -
   * - Decisions after a step from 150 mV (mode 4; mode 2 at ss_cold) to 250 mV (loop)
     - 4
     - 5
     - 3
   * - Mode change to its tap select (loop)
     - 3.5 ns
     - 4.7 ns
     - 2.8 ns
   * - Keeper's enable falling to the controller's next mode change (keeper, least)
     - 2.74 ns
     - 3.36 ns
     - 2.48 ns

The first two rows come from `make domain-record` (`signoff sim sweeps/records.toml domain_active --corner ss_cold,tt --samples 0`), which CI does not run.

Transfer
--------

The eight windows of the model at each corner, from `make datasheet-plots` (`signoff sim signoff/misdet.toml model --corner tt,ss_cold,ff_hot --samples 0`, on the extracted core, mirror and ladder). The dashed lines are the comparators' trip points that the same run fitted.

.. image:: datasheet_transfer_tt.png
.. image:: datasheet_transfer_ss_cold.png
.. image:: datasheet_transfer_ff_hot.png

.. list-table:: Window edges of the model at tt, amplitude at rf (mV)
   :header-rows: 1

   * - Mode
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Low edge
     - 0.0
     - 14.1
     - 71.9
     - 107.8
     - 139.8
     - 170.1
     - 199.6
     - 228.4
   * - High edge
     - 93.4
     - 125.7
     - 156.4
     - 186.1
     - 215.2
     - 243.8
     - 272.0
     - 300.0

The model agrees with the transistors within 3.6 mV in mode 3 in the middle of its window (tt) and within 22.6 mV at the top of mode 7's window (ss_cold; 12.9 mV at tt). On transistors at tt the transfer bench gives a least overlap of 51.3 mV, read 60 ns after each mode move, while the gate bias still settles, so the windows read wide; the model's 43.6 mV is the settled figure. The transfer bench gives a highest amplitude of 301.1 mV.

Characteristics
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Chord slope, mode 3, 4 GHz, 0.3 to 0.8 V (V/V)
     - 8.67
     - 10.61
     - 6.96
     - slope
   * - Input impedance, least from 2 to 6 GHz (ohm)
     - 1105
     - 1100
     - 1108
     - zin
   * - Input capacitance, greatest from 2 to 6 GHz (fF)
     - 24.7
     - 24.6
     - 25.3
     - zin
   * - Mode 0 output with no carrier (V)
     - 0.346
     - 0.260
     - 0.474
     - v0
   * - Mean mode step at the gate (mV)
     - 22.3
     - 23.0
     - 19.9
     - v0
   * - Comparator trip points, lo and hi (mV, model bench)
     - 200.7, 849.5
     - 202.3, 849.5
     - 198.7, 849.5
     - model
   * - Output time constant (ns, model bench)
     - 12.8
     - 14.5
     - 11.3
     - model
   * - Peak inversion coefficient of the detector
     - 0.105
     - 0.171
     - 0.068
     - slope

The slope bench's ramp reads the chord low, most at ss_cold, so the chord slopes above are lower bounds.

Output noise
------------

This is an estimate. ngspice's devices make no noise in a transient, so the figures come from a .noise analysis of the detector path in mode 3 at its operating point with no carrier, with Sparse 1.3 because KLU stops .noise (`make noise`: `signoff sim sweeps/records.toml noise --corner tt,ss_cold,ff_hot --samples 0`, extracted core, mirror and ladder). Referred to rf by the chord slope of mode 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Density at out, 1 MHz
     - At out, 1 kHz to 1 GHz
     - At rf
   * - tt
     - 438 nV/√Hz
     - 1155 µV rms
     - 133 µV rms
   * - ss_cold
     - 251 nV/√Hz
     - 653 µV rms
     - 62 µV rms
   * - ff_hot
     - 671 nV/√Hz
     - 1905 µV rms
     - 274 µV rms

Flicker noise leads below about 100 kHz. The output pole (12 ns) limits the band above 10 MHz.

Controller
----------

The controller goes through the kit's stock OpenROAD flow (`make flow`, flow/run.sh) with slow and fast corners, a 5% derate and the settings of the kit's platform. The flow bench (`signoff sim signoff/misdet.toml flow`) gives the figures below; the timing is that of the routed design with each corner loaded alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, without fill
     - 206 (22 flops)
   * - Cell area
     - 2870 µm²
   * - Die
     - 120 µm x 120 µm
   * - Worst setup slack, slow and fast, 250 ns clock
     - 8.864 ns (slow corner, on the bound of sleep; 74.9 ns on the worst clocked path)
   * - Worst hold slack, slow and fast
     - 0.129 ns (fast corner)
   * - Detailed-route DRC markers and antenna violations
     - 0

sleep is asynchronous: its release is bounded to 10 ns and passes through a two-flop synchroniser, and its recovery and removal are not timed. Inputs and outputs carry 50 ns of the 250 ns period each way.

The switched domain draws 4.3 µW of active power at tt with the clock running (supply bench, logic_if and the routed cells). The header is a thick-oxide pMOS of 32 µm; with a 6 pF MIM capacitor on vdd_ctrl the supply droops by at most 43 mV at tt and 40 mV at ss_cold over the two cycles up to the first decision (`make domain-record`), and it leaks 0.31 nA at ff_hot with the full supply across it.

Power
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Active, tt
     - Power-down, ff_hot
   * - Detector path, reference and comparators (vdd)
     - 38.6 µW (mode 3, 155 mV)
     - 16.1 nA with no carrier, 7.1 nA with 400 mV on rf (mode 7 kept); 15.3 and 7.1 nA with mode 0 kept
   * - logic_if and the switched domain (vdd, through the header)
     - 4.3 µW (clock running, controller deciding)
     - 32.8 nA with mode 0 kept, 31.1 nA with mode 7; the header carries 0.31 nA with vdd_ctrl at 0 V
   * - Whole macro, every supply
     - 42.9 µW
     - 48.0 nA (mode 0 kept, no carrier)

The power-down current counts the greater of the no-carrier and the 400 mV cases of the analog runs, because the carrier pumps charge back into vdd, and adds the switched domain, run apart with the 4 MHz clock running and vdd_ctrl started at 0 V. That start puts the full supply across the header, an upper bound of the domain's steady state. The bench's own clock and control drivers run from a supply of their own and are not counted. logic_if draws most of the domain's share, about 0.4 nA for each of its 70 or so gates at 85 C.

Rows of the specification
-------------------------

Each row with its limit, its worst value over the corners (and samples, where it has them), where that was, and the margin to the limit.

.. rows: generated by doc/datasheet_rows.py (make datasheet-rows) from the run's values.csv

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 12 14 14

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Bench
   * - Chord slope, 0.3 to 0.8 V output, mode 3, 4 GHz (extracted core); the bench's ramp reads the chord low, most at ss_cold, so the figure is a lower bound
     - 6 V/V or more
     - 6.96 V/V
     - ff_hot
     - 0.958 V/V
     - slope
   * - Chord slope in mode 3 at 4 GHz, over mismatch at typical; the bench's ramp reads the chord low, most at ss_cold, so the figure is a lower bound
     - 6 V/V or more
     - 8.6 V/V
     - tt sample 3
     - 2.6 V/V
     - slope
   * - Input impedance magnitude, least from 2 to 6 GHz (extracted core)
     - 800 ohm or more
     - 1099.5 ohm
     - ss_cold
     - 299.5 ohm
     - zin
   * - Input capacitance, greatest from 2 to 6 GHz (extracted core)
     - 30 fF or less
     - 25.35 fF
     - ff_hot
     - 4.65 fF
     - zin
   * - Power-down release to output within 1% of final
     - 1000 ns or less
     - 554.3 ns
     - ss_cold
     - 445.7 ns
     - wake
   * - Decisions to a valid mode after a 250 mV step at 2.4 GHz, logic under d_cosim; the loop bench steps from 150 mV (mode 4; mode 2 at ss_cold) to 250 mV
     - 8 decisions or less
     - 5 decisions
     - ss_cold
     - 3 decisions
     - loop
   * - Amplitude steps at 2.4 GHz that do not end in a valid mode, whole macro
     - 0 steps
     - 0 steps
     - tt
     - 0 steps
     - loop
   * - Least overlap of adjacent modes on transistors, typical; read 60 ns after each mode move, while the gate bias still settles, so the windows read wide; the model's settled figure is in the model's row
     - 10 mV or more
     - 51.33 mV
     - tt
     - 41.33 mV
     - transfer
   * - Lowest amplitude covered on transistors, typical
     - 25 mV or less
     - 0.08 mV
     - tt
     - 24.92 mV
     - transfer
   * - Highest amplitude covered on transistors, typical
     - 250 mV or more
     - 301.1 mV
     - tt
     - 51.12 mV
     - transfer
   * - Active power, typical
     - 100 uW or less
     - 42.92 uW
     - tt
     - 57.08 uW
     - supply
   * - Power-down supply current at fast, 1.32 V, 85 C
     - 100 nA or less
     - 48.04 nA
     - ff_hot
     - 51.96 nA
     - supply
   * - Reference current after a slow supply ramp over its value reached from above
     - 0.95 to 1.05
     - 1
     - tt
     - 0.05
     - start
   * - Phase margin of the regulating amplifier of the ladder's sink, least over modes 0 and 7
     - 45 deg or more
     - 79.23 deg
     - ss_cold
     - 34.23 deg
     - stab
   * - Model against transistors, mode 3 at mid-window amplitude
     - 30 mV or less
     - 3.61 mV
     - tt
     - 26.39 mV
     - model
   * - Least overlap of adjacent modes (model)
     - 10 mV or more
     - 27.13 mV
     - ss_cold
     - 17.13 mV
     - model
   * - Lowest amplitude covered (model)
     - 25 mV or less
     - 0 mV
     - tt
     - 25 mV
     - model
   * - Highest amplitude covered (model)
     - 250 mV or more
     - 286.0 mV
     - ff_hot
     - 36.02 mV
     - model
   * - Least overlap of adjacent modes over mismatch at typical (model)
     - 10 mV or more
     - 38.90 mV
     - tt sample 3
     - 28.90 mV
     - model
   * - Lowest amplitude covered over mismatch at typical (model)
     - 25 mV or less
     - 0 mV
     - tt sample 1
     - 25 mV
     - model
   * - Highest amplitude covered over mismatch at typical (model)
     - 250 mV or more
     - 271.7 mV
     - tt sample 8
     - 21.67 mV
     - model
   * - Failed checks of the controller's self-checking bench
     - 0 checks
     - 0 checks
     - tt
     - 0 checks
     - ctrl
   * - Checks made by the controller's self-checking bench
     - 20 checks or more
     - 101260 checks
     - tt
     - 101240 checks
     - ctrl
   * - Controller outputs unknown after reset, Icarus
     - 0 outputs
     - 0 outputs
     - tt
     - 0 outputs
     - ctrl
   * - Worst setup slack of the routed controller, slow and fast
     - 0 ns or more
     - 8.86 ns
     - tt
     - 8.86 ns
     - flow
   * - Worst hold slack of the routed controller, slow and fast
     - 0 ns or more
     - 0.129 ns
     - tt
     - 0.129 ns
     - flow
   * - Detailed-route violations of the controller
     - 0 markers
     - 0 markers
     - tt
     - 0 markers
     - flow
   * - Chord slope in mode 3, typical (stretch); the bench's ramp reads the chord low, most at ss_cold, so the figure is a lower bound
     - 12 V/V or more
     - 8.67 V/V
     - tt
     - -3.33 V/V
     - slope
   * - Test amplifier's gain predicted by two model detectors (stretch)
     - 0.5 dB or less
     - 0.165 dB
     - ss_cold
     - 0.335 dB
     - bist
   * - Foot of the mode ladder, headroom of its current sink (mode 7 bias at fast and hot)
     - 0.1 V or more
     - 0.262 V
     - ff_hot
     - 0.162 V
     - v0
   * - Mode 0 output with no carrier, so that 25 mV reads inside the window
     - 0.22 V or more
     - 0.26 V
     - ss_cold
     - 0.0396 V
     - v0
   * - comp_lo decision after a 20 mV overdrive step, well inside the 125 ns before the sample
     - 60 ns or less
     - 30.27 ns
     - ff_hot
     - 29.73 ns
     - comp
   * - comp_hi decision after a 20 mV overdrive step
     - 60 ns or less
     - 39.37 ns
     - ff_hot
     - 20.63 ns
     - comp
   * - Inversion coefficient of M1 at the carrier's peak, mode 3 at 4 GHz, up to 0.8 V output
     - 0.3 or less
     - 0.171
     - ss_cold
     - 0.129
     - slope
   * - Model against transistors, mode 7 at the top of its window, where the highest amplitude is judged
     - 30 mV or less
     - 22.56 mV
     - ss_cold
     - 7.44 mV
     - model
   * - Mode 0 output with no carrier, mean less three sigma over mismatch at typical
     - 0.22 V or more
     - 0.288 V
     - tt, 3sigma of 8 samples
     - 0.0682 V
     - v0
   * - First decision after a power-down held at 250 mV is valid, so the mode came back from the hold
     - 1 or more
     - 1
     - tt
     - 0
     - loop
   * - comp_lo trip point over mismatch at typical; 15 mV of output near 0.2 V spends under 3 mV of the overlap budget
     - 185 to 215 mV
     - 206.4 mV
     - tt sample 3
     - 8.59 mV
     - comp
   * - comp_hi trip point over mismatch at typical; 40 mV of output near 0.85 V spends under 2 mV of the overlap budget
     - 810 to 890 mV
     - 841.4 mV
     - tt sample 4
     - 31.35 mV
     - comp
   * - Mean ladder step over mismatch at typical; below 18 mV mode 7 loses the 250 mV end, above 30 mV adjacent windows lose the overlap budget
     - 18 to 30 mV
     - 20.03 mV
     - tt sample 2
     - 2.03 mV
     - v0
   * - pd edges and pulses after which the keeper holds a mode other than the present one or the one before it, or the controller loads another
     - 0 events
     - 0 events
     - tt
     - 0 events
     - keeper
   * - rst_n pulses and the power-up after which the kept or loaded mode is not 0
     - 0 events
     - 0 events
     - tt
     - 0 events
     - keeper
   * - Keeper's enable falling to the first mode change at its input, least over every move; the order is set by logic_if's clock gate
     - 0.05 ns or more
     - 2.48 ns
     - ff_hot
     - 2.43 ns
     - keeper

.. end of rows
