Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the requirements and the plan alone, by reading and hand calculation. A second review of the plan added the cases S1 to S3, and the loop bench found S4 during the build. A review of the drawn macro, of the parts then not yet built, added DR18 to DR24. Each finding below was checked against the plan and the kit, and the plan was fixed where it held. No limit was eased.

Figures are from ``signoff run signoff/misdet.toml`` in CI, with det_core, det_mirror and mode_ladder extracted from their layout and the other blocks simulated from their schematics, unless a row says otherwise. The bench is named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - ss_cold, mode 0, 25 mV. With V0 near 0.2 V at tt, a PTAT V0 falls to 0.17 V at -20 C and 25 mV reads under the window. Replica mismatch fails the mismatch row at tt.
     - high
     - V0 = 0.30 V at tt, PTAT, reference resistor and Rl built from one 1 um rppd unit, replica four times M1, M1 24 um wide.
     - v0: V0 = 0.346 V at tt, 0.260 V at ss_cold, 0.474 V at ff_hot. Over 8 samples at tt the mean less three sigma is 0.288 V (project row mode0_floor_mismatch, 0.22 V or more; CI on ffb7176, the v0 bench on the whole macro). CI on b824167, with the v0 bench on the detector path alone, gave 0.228 V; 0.288 V is current. transfer: lowest amplitude covered 0.1 mV at tt. model: lowest amplitude covered 0 mV at every corner and in each of 8 samples at tt (span_low, span_low_mismatch), because mode 0 reads inside its window with no carrier.
   * - DR2
     - ff_hot, mode 3, 4 GHz. 10 uA at the window top drives M1 to an inversion coefficient near 1 and the chord slope to about 6 V/V.
     - high
     - Mean current at the window top 2 uA or less. M1 and the replica units are 24 um wide, so the peak stays far from strong inversion, and Cc is 150 fF; M1 and each replica unit are drawn as four fingers of 6 um.
     - slope prints the inversion coefficient of M1 at the carrier's peak (project row peak_inversion, 0.3 or less): 0.105 at tt, 0.171 at ss_cold and 0.068 at ff_hot, from a kit device of M1's size that follows M1's terminal voltages. slope: 8.67 V/V at tt, 10.61 V/V at ss_cold, 6.96 V/V at ff_hot, against the plan's 7.5 V/V at ff_hot, from a ramp that reads the chord low, most at ss_cold, so the figures are lower bounds. zin: Cin 25.3 fF or less, impedance 1100 ohm or more, short of the plan's 20 fF and 1.3 kohm (doc/failures).
   * - DR3
     - Bisection with no stored bounds cycles between two modes when only one or two modes cover the amplitude.
     - high
     - Successive approximation with low and high bound registers, reset when they cross and after every decided cycle.
     - Controller testbench (tests/ctrl): every start mode against every contiguous set of valid modes on a stand-in table, and every start mode against amplitudes over the whole range and at every window edge on the model at tt and ss_cold, 0 failures in 101260 checks in CI on ffb7176 (12 listed misses at ss_cold, see DR19), with outputs that settle at once and with outputs that lag by a mode at the first sample after a move. loop: 4, 5 and 3 decisions after its step from 150 mV (mode 4; mode 2 at ss_cold) to 250 mV at tt, ss_cold and ff_hot, with no miss.
   * - DR4
     - ff_hot, power-down with a carrier on rf. Pulling the mirror gates to vdd leaves M1 a drain supply, and it rectifies up to 1.6 uA.
     - high
     - pd header in series with the mirror's sources.
     - supply: 14.7 nA at ff_hot with 400 mV on rf (the controller's cells are not in it yet, see S1).
   * - DR5
     - The ladder sinks iladder from g_rep, so the replica carries irep - iladder and V0 halves.
     - medium
     - Matched legs source irep + iladder into g_rep and sink iladder at the foot.
     - v0: V0 as under DR1. The reference's sink is forced to the feed's drain voltage by an amplifier (0.75% spread from 0.12 to 0.8 V at tt).
   * - DR6
     - ss_cold, wake in mode 3. Reference, gate bias and output settle one after another in 1.06 to 1.16 us.
     - high
     - Wake budget set at ss_cold. The output pole is 11.9 ns at ss_cold with no filter capacitor, the gate time constant Rb (Cc + Cg) is near 8 ns, and the bench runs modes 3 and 7.
     - wake: 348 ns at tt, 554 ns at ss_cold, 215 ns at ff_hot, worst of modes 3 and 7.
   * - DR7
     - ss_cold, a held mode low in its window. Blanking of four cycles ends before the output has settled and the held mode is lost.
     - medium
     - Synchronised pd release and five cycles of blanking, counted from the release with the synchroniser inside them.
     - Controller testbench: mode held across pd with the clock running or stopped, the first decision on the sixth edge after the release, and a step to the lowest window during pd. loop: the mode found at 250 mV is held through a power-down with 250 mV still on rf, and the first decision after the release is valid (project row release_hold) at tt, ss_cold and ff_hot.
   * - DR8
     - ss_cold, a step from 25 to 250 mV with Rl Cf = 48 ns leaves 7% of the step at the sample, so valid rises on the wrong mode.
     - medium
     - Output pole 20 ns or less at ss_cold (det_mirror row mirror_tau).
     - det_mirror: output pole 10.9 ns at tt, 11.9 ns at ss_cold, 9.8 ns at ff_hot on the extracted mirror. loop counts decisions to the first valid that holds until the next event. A mirror pair of four times the gate area slowed the d node; the pair is back at 4u x 0.6u. The case itself is seen at ss_cold, and the output pole is not its cause: after a large mode move the gate bias settles through the tap switch, the ladder, the replica diode and Rb. settle (``make settle``, not in CI): the output comes within 10% of its final value 244 ns after a move from mode 0 to 4 at 150 mV and 424 ns after a move from 0 to 7 at 275 mV at ss_cold (137 and 270 ns at tt), with Rb at 13 kohm (294 and 481 ns at ss_cold with 55 kohm). In the loop's search after the wake into 150 mV at ss_cold, valid rises on a sample taken while the output still falls and then drops, and the search misses. The case did not hold for the plan's controller. It is mended by S4: the controller reads again 375 ns after a move unless settling cannot change the reading, and loop meets function and settle at every corner.
   * - DR9
     - ff_hot, power-down. The controller's flops leak tens of nA, so 100 nA is met only by leaving the logic out.
     - medium
     - The supply row counts every supply once the flow exists.
     - supply, with the routed controller as the kit's cells on vdd_ctrl (see DR15 and DR22): 48.0 nA at ff_hot, the greater analog case with mode 0 kept (15.3 nA with no carrier) and the switched domain with vdd_ctrl started at 0 V and the clock running (32.8 nA, mostly logic_if's gates).
   * - DR10
     - CI time near 140 CPU minutes.
     - medium
     - One wake and two events in the loop, ramps in the transfer, faults aimed at short benches.
     - See DR16.
   * - DR11
     - The drains of M1 and the replica differ by 0.4 V and DIBL moves IB0 by up to two times.
     - high
     - M1 and the replica cascoded alike. The cascode bias is a diode on vsrc in det_core, so the drains track vsrc.
     - The drains of M1 and the replica sit on the same cascode bias from vsrc at every corner. The supply points of V0 were not rerun on the drawn core.
   * - DR12
     - ff_hot, mode 7. g_rep near 0.27 V puts the ladder's foot near 0.1 V.
     - medium
     - Shared source node vsrc near 0.19 V (see S2).
     - v0: foot at 0.325 V at tt, 0.401 V at ss_cold, 0.262 V at ff_hot (project row ladder_foot, 0.1 V or more).
   * - S1
     - ff_hot, power-down. Some 16 flops of the controller leak 160 nA to 1.6 uA, above the whole limit.
     - high
     - Held. A scratch run of the kit's sg13g2_dfrbp_1 at ff_hot gave 26 nA for one flop (mean of two states), so the controller's flops would draw about 500 nA. The controller's supply is switched off in power-down and the mode kept in low-leakage latches on vdd (the amended plan's power domain).
     - The controller runs on vdd_ctrl, which logic_if switches off in power-down through a thick-oxide header, and the mode is kept in three latches of logic_if on vdd. supply, with the routed controller as the kit's cells: 48.0 nA at ff_hot, the greater analog case with mode 0 kept (15.3 nA with no carrier) and the switched domain with vdd_ctrl started at 0 V and the clock running (32.8 nA, mostly logic_if's gates).
   * - S2
     - ff_hot, mode 7. A 2 uA window top needs IB0 near 30 nA, which the 0.13 um nMOS reaches near Vgs = 0, so the ladder's sink has no headroom.
     - high
     - Held: an Id-Vgs sweep gave 34 mV at ff_hot. M1 and the replica share vsrc, lifted near 0.19 V by 10 kohm with a 15 uA standing current and 1 pF.
     - v0: foot 0.262 V at ff_hot. transfer: highest amplitude 305.8 mV at tt.
   * - S3
     - A decision clock left running in power-down switches more charge than 100 nA pays for.
     - medium
     - Held. A scratch run of the kit's sg13g2_slgcp_1 with a running 4 MHz clock drew 70 nA at ff_hot. The clock stops at the macro's edge, in logic_if, and the controller has no clock gate of its own.
     - logic_if stops the clock at the macro's edge: clk enters it through a NAND with off, so in power-down nothing on vdd toggles with it, and the controller's own clock gate is gone. supply runs power-down with the 4 MHz clock running (48.0 nA at ff_hot).
   * - S4
     - ss_cold, search after a wake into 150 mV, moves 0, 4. The gate bias settles through Rb, the tap switch, the ladder and the replica diode, so 125 ns after a move the output is still several times its final value. Valid rises on mode 4 while the output falls through the window and drops at the next decision, and the search misses the bench's timeline. DR8 budgeted only the output pole.
     - high
     - Rb cut from 55 to 13 kohm at tt. The controller acts on a reading after a move only if settling cannot change it (lo after a move up, hi after a move down), and otherwise reads again 375 ns after the move. A search from a held mode takes seven decisions at most from the first sample taken after the output has moved. Four times the ladder current settled faster but raised the V0 spread to 24% and was not kept.
     - Controller testbench: a stand-in whose first sample after a move reads the neighbouring mode on the old side (the former controller fails it). loop (6.75 us version, `signoff sim signoff/misdet.toml loop --samples 0`): no miss at any corner; at ss_cold the wake search takes 7 decisions, because mode 4 settles at 0.200 V on the threshold and its valid drops once, and the step 5.
   * - DR13
     - Every corner, every pd rising edge. The keeper can take 000 or a mix of two modes before it closes, and the ladder wakes in mode 0.
     - high
     - Keeper closed before its data can change, data ahead of the isolation, enable open only while the clock is low.
     - keeper (logic_if on transistors, the macro as its load, the controller under d_cosim with bridges of 0.1 ns, no carrier): 29 events, among them pd edges from 2 ns before to 2 ns after both clock edges and across the period, kept modes 1 to 7, pulses of 0.5 to 5 ns, two rst_n pulses and a power-up; keep_errors 0 at every corner (project row keeper_holds). Three faults of the first cut showed on the way (doc/failures/keeper-enable-race.md). loop, release_hold: the first decision after a power-down held at 250 mV is valid at every corner, with the mode loaded from the keeper.
   * - DR14
     - Every bench that sets a mode. misdet keeps therm as input pins while logic_if would drive the same nets.
     - medium
     - therm internal to misdet, benches drive mode and ready through 1 kohm.
     - misdet takes mode[2:0] and ready and gives clk_ctrl, sleep, mode_kept[2:0] and vdd_ctrl; therm is internal. keeper, loop, supply, v0 and zin drive the macro's pins, with mode and ready through 1 kohm in every bench that sets a mode (benches/controls.inc). slope, wake and transfer still drive the tap selects of the detector path through 1 kohm, as logic_if does: with logic_if on transistors the slope bench took three times the CPU (115 s against 38 s at tt, KLU no better) and read 8.93 V/V against 8.67, because the carrier sees the tap switches' gates held by logic_if's long pMOS, so the path alone gives the lower, binding figure.
   * - DR15
     - ff_hot, power-down with the clock running. The bench's own drivers and a half-collapsed vdd_ctrl distort pd_na.
     - high
     - Bench drivers on their own supply, power-down run of its own with vdd_ctrl started at 0 V.
     - supply: the drivers run from a source of their own; the switched domain is a run of its own with vdd_ctrl started at 0 V and the clock running, and the analog path with logic_if runs apart. It prints each part: at ff_hot the analog path 15.3 nA (mode 0 kept) and 16.1 nA (mode 7) with no carrier, 7.1 nA with 400 mV; the switched domain 32.8 nA and 31.1 nA, of which the header carries 0.31 nA, with vdd_ctrl at 0.15 mV after 1 us; pd_na 48.0 nA.
   * - DR16
     - CI time on a machine of 2 cores. The benches of the first landing took 132 CPU minutes, and the power domain delays the first decision after a release.
     - high
     - Blanking counted from the release, one loop sequence of about 5 us, shorter ramps and tails, coarser steps where the figure moves by less than 1 mV.
     - The controller loads the kept mode on the third edge after sleep falls and decides on the sixth; sleep falls 63 ns (tt) to 94 ns (ss_cold) after the release, so the first decision comes on the sixth or seventh edge after pd falls. loop: one 7.25 us sequence, with KLU, which cut the factoring at ss_cold from 258 s to 6 s a microsecond. CI on commit ffb7176: 93.1 CPU minutes and 19.0 minutes on 8 cores.
   * - DR17
     - ss_cold. A short pd pulse, an rst_n pulse with pd low, or a power-up with pd low leaves the controller and the keeper disagreeing.
     - medium
     - One off signal, pd OR NOT rst_n, released only after vdd_ctrl is up.
     - keeper: pd pulses of 0.5, 1, 2 and 5 ns (shorter than the delay of late off, so they close the keeper and leave the controller running), two rst_n pulses with pd low and a power-up with pd low; reset_errors 0 and keep_errors 0 at every corner. The controller's testbench drives the same cases on the logic model of the domain (model/misdet_domain.sv).
   * - DR18
     - Every corner, every mode move. Taps decoded from a keeper that is open only while the clock is low reach the ladder at the falling edge, the edge that samples the comparators, so every first reading after a move comes from the old mode.
     - high
     - The tap decode takes the controller's live mode while ready is high and off is low, and the kept mode otherwise.
     - logic_if takes the taps from the controller's mode while ready is high and late off is low, and from mode_kept otherwise. loop prints the delay from a mode change to its tap select: 3.5 ns at tt, 4.7 ns at ss_cold, 2.8 ns at ff_hot, so a move reaches the ladder at the rising edge that makes it. loop meets release_hold, function and settle at every corner.
   * - DR19
     - ss_cold, a move from mode 0 to 7 at 275 mV. The transistors still read hi 118 ns after the move, because the gate bias settles through the tap switch, the ladder and Rb; a model with only the output pole reads valid there.
     - high
     - The model steps the gate bias through its own settling, fitted at each corner from a run with no carrier, ahead of the output pole. The controller's testbench keeps its lagging stand-in.
     - model fits the gate bias's time constant from a move from mode 0 to 7 with no carrier: 46.6 ns at tt, 62.1 ns at ss_cold, 32.1 ns at ff_hot. ctrl runs the controller around the model at tt and ss_cold and around the lagging stand-in, and checks that the model's first reading 125 ns after a move from mode 0 to 7 at 275 mV at ss_cold is hi (met). On the model at ss_cold six cases within 0.5 mV of a window edge raise valid once on a mode that settles just outside its window; they stay in as listed misses (doc/failures).
   * - DR20
     - ff_hot, mode 7. span_high is judged on the model alone, and the model's agreement was checked only in mode 3.
     - medium
     - The model bench also compares the model with transistors at the top of mode 7's window at every corner.
     - model, project row model_agreement_top (30 mV or less): 12.9 mV at tt, 22.6 mV at ss_cold, 9.4 mV at ff_hot. An earlier fit of the law missed by up to 103 mV there (doc/failures/model-rectification-law.md).
   * - DR21
     - Every corner, a pd edge in the high phase after a move. The keeper's enable can close after the mode has started to change in silicon, though not under d_cosim's 1 ns bridges.
     - high
     - clk_ctrl rises only after the keeper's enable has fallen; the keeper bench runs the bridges at 0.1 ns.
     - keeper, project row keeper_closing (0.05 ns or more): the least time from the keeper's enable falling to a mode change at its input, over every move, 2.74 ns at tt, 3.36 ns at ss_cold, 2.48 ns at ff_hot; keep_errors 0.
   * - DR22
     - CI time. The routed controller in the supply bench's carrier transient, and the model's carrier runs in every mismatch sample, take CI past 120 CPU minutes.
     - medium
     - The switched domain runs in a transient of its own with no carrier; the model's carrier runs are made at the corners only.
     - supply runs the switched domain (logic_if and the routed controller, 1,770 transistors) in transients of its own with no carrier, 1 us in power-down at ff_hot and 1.7 us active at tt, and the analog path with logic_if apart. The supply bench runs only the parts that its rows need at each corner (active at tt, power-down at ff_hot).
   * - DR23
     - ff_hot, power-down. With no carrier the analog blocks draw 23.7 nA, with 400 mV on rf 14.8 nA, because the carrier pumps charge back into vdd.
     - medium
     - pd_na counts the greater of the two cases.
     - supply at ff_hot: the analog path draws 15.3 nA with no carrier and 7.1 nA with 400 mV on rf with mode 0 kept, 16.1 and 7.1 nA with mode 7; the greater case counts.
   * - DR24
     - A fresh machine whose first python3 is the distribution's. pip refuses to install pytest there, and the layout tests need the klayout module of $PYTHON_EXE.
     - low
     - CI makes its own test Python, a virtual environment under build/ on $PYTHON_EXE with its site packages, and the Makefile runs tests and scripts with it.
     - The Makefile builds build/venv on $PYTHON_EXE and installs pytest into it; make check, gds_fix.py and the plot scripts run with it. .ci/run checks that $PYTHON_EXE has the klayout module. The bench scripts that signoff starts use only the standard library, so they run on the system's python3. CI on commit b0e8e54 was green in a clean clone with an empty HOME and PATH holding only /usr/local/sbin, /usr/local/bin, /usr/sbin, /usr/bin, /sbin and /bin (49.4 CPU minutes).
