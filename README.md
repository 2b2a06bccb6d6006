# misdet

misdet is an RF amplitude-detector hard macro on IHP SG13G2 for built-in self-test of a 2.4/5.8 GHz transceiver. It turns the carrier amplitude at a probed node into a DC voltage between 0.2 and 0.85 V. An sg13_lv nMOS in weak inversion, AC-coupled to the node, rectifies the carrier, and its mean current is mirrored into a grounded rppd load. Eight bias steps of the detector's gate move its output window over eight overlapping amplitude ranges from 25 to 250 mV. Two comparators tell a small controller whether the output lies inside the window, and the controller steps the mode until it does. The technique follows "Millimeter-Wave BiST and BiSC using a High-Definition Sub-Ranged Detector" (section II.B).

The detector core (det_core), its mirror (det_mirror) and the mode ladder (mode_ladder) are drawn, each by a short Magic script over the kit's device generators, and every bench simulates their extracted netlists. The reference, the comparators and logic_if (the power domain, the mode keeper and the tap decode) are schematics, simulated with junction areas from the kit's models and estimated wire loads between blocks. The controller is synthesised and routed by the kit's OpenROAD flow and runs on a supply of its own that logic_if switches off in power-down. doc/datasheet.rst is the datasheet. A timed real-number model of the macro (model/misdet_model.sv) takes its parameters from block runs of the same circuits at each corner and mismatch sample, and carries the eight windows that the specification judges at every corner.

## Block diagram

```
                                            vref_lo   vref_hi
                                               |         |
 rf --Cc--+--M1--MC1--d--[det_mirror]--out--+--[comp_lo]--lo--+
          |   |                 |           +--[comp_hi]--hi--+--[logic_if]<--pd, rst_n, clk
          Rb  vsrc----RT--------+ (15 uA)                          |  |  ^
          |   |                                           sel[7:0] |  |  | mode[2:0], ready
          |   Mrep x4 (cascoded alike)                             |  v  |
          +--vb--[mode_ladder: 7 rhigh steps, 8 tap switches]<-----+ (misdet_ctrl on vdd_ctrl)
                   ^ g_rep, irep + iladder        ^ iladder (foot)     clk_ctrl, sleep, lo, hi, mode_kept
                  [bias_ref: beta multiplier, start-up, pd, comparator tails, vcas feed]
```

M1 and its replica share a source node vsrc held near 0.19 V by a 10 kohm resistor and a 15 uA standing current, so that mode 7 keeps headroom at fast and hot. A change of vsrc moves g_rep and every ladder tap alike, so the detector does not see it. logic_if decodes the mode into one-hot tap selects, so the ladder holds only its resistors and switches, and it keeps the mode and switches the controller's supply through power-down.

## Results

Figures from `signoff run signoff/misdet.toml` in CI on commit ffb7176 (its spec/table.md and values.csv). In every bench det_core, det_mirror and mode_ladder are the netlists extracted from their layout (capacitance only), and bias_ref, comp_lo, comp_hi and logic_if are schematics with estimated wire loads. The controller runs as its RTL under d_cosim, and in the supply bench as its routed netlist of the kit's cells on vdd_ctrl. The same values come from `signoff sim signoff/misdet.toml BENCH --corner CORNER` after `make netlist rtl layout ctrl-spice`. The model's rows come from the model bench, which takes its parameters from those same circuits in the same run. doc/datasheet.rst gathers them with the operation of the macro.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Chord slope, mode 3, 4 GHz | 6 V/V or more | 8.67 V/V | 10.61 V/V | 6.96 V/V | slope |
| Chord slope, 8 mismatch samples at tt | 6 V/V or more | 8.60 V/V least | | | slope |
| Input impedance, 2 to 6 GHz | 800 ohm or more | 1105 ohm | 1100 ohm | 1108 ohm | zin |
| Input capacitance | 30 fF or less | 24.7 fF | 24.6 fF | 25.3 fF | zin |
| Wake-up, modes 3 and 7 | 1000 ns or less | 348 ns | 554 ns | 215 ns | wake |
| Decisions after a step from 150 mV (mode 4; mode 2 at ss_cold) to 250 mV | 8 or fewer | 4 | 5 | 3 | loop |
| Steps that end without a valid mode | 0 | 0 | 0 | 0 | loop |
| Least overlap of adjacent modes | 10 mV or more | 51.3 mV, read wide (below) | | | transfer |
| Lowest amplitude covered | 25 mV or less | 0.1 mV | | | transfer |
| Highest amplitude covered | 250 mV or more | 301.1 mV | | | transfer |
| Active power, every supply | 100 uW or less | 42.9 uW | | | supply |
| Power-down current, every supply, clock running | 100 nA or less | | | 48.0 nA | supply |
| Reference start-up ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | start |
| Phase margin of the ladder sink's loop | 45 deg or more | 84.3 deg | 79.2 deg | 84.1 deg | stab |
| Model against transistors, mode 3 mid-window | 30 mV or less | 3.6 mV | 1.0 mV | 1.3 mV | model |
| Least overlap of adjacent modes (model) | 10 mV or more | 43.6 mV | 27.1 mV | 64.4 mV | model |
| Lowest amplitude covered (model) | 25 mV or less | 0 mV | 0 mV | 0 mV | model |
| Highest amplitude covered (model) | 250 mV or more | 300.0 mV | 289.7 mV | 286.0 mV | model |
| Overlap, 8 mismatch samples at tt (model) | 10 mV or more | 38.9 mV least | | | model |
| Lowest amplitude, 8 samples at tt (model) | 25 mV or less | 0 mV in every sample | | | model |
| Highest amplitude, 8 samples at tt (model) | 250 mV or more | 271.7 mV least | | | model |
| Controller testbench failures, checks, unknown outputs after reset | 0, 20 or more, 0 | 0, 101260, 0 | | | ctrl |
| Worst setup and hold slack of the routed controller, slow and fast, 5% derate | 0 ns or more | 8.864 ns, 0.129 ns | | | flow |
| Detailed-route DRC markers and antenna violations | 0 | 0 | | | flow |

The loop bench's step to 250 mV starts where its wake search into 150 mV ended, in mode 4 at tt and ff_hot and in mode 2 at ss_cold (mode_wake, which the loop prints, in CI on commit 857a398, whose circuits and benches are those of ffb7176 and whose values.csv is the same). The transfer bench moves the mode up every 480 ns and starts each ramp 60 ns after the move, so its least overlap of 51.3 mV is read while the gate bias still settles, and the windows read wide; the model's 43.6 mV is the settled figure.

The controller's testbench runs once, on the model's tt and ss_cold parameters, around the controller inside a logic model of logic_if's power domain (model/misdet_domain.sv). Beside its failures it prints 12 listed misses at ss_cold, cases within 0.5 mV of a window edge (doc/failures/controller-near-edge-reading.md). The flow's rows sit at one corner in the table because the flow times its own slow and fast Liberty corners.

The power-down current is the greater of two analog runs at ff_hot, the detector path with no carrier (15.3 nA with mode 0 kept, 16.1 nA with mode 7) and with 400 mV on rf (7.1 nA), plus the switched domain run apart: logic_if and the routed controller with vdd_ctrl started at 0 V and the 4 MHz clock running, 32.8 nA with mode 0 kept, of which the header carries 0.31 nA. The worst sum is 48.0 nA, with mode 0 kept. Active power is the detector path in mode 3 at 155 mV (38.6 uW) and the switched domain running (4.3 uW) at tt.

Stretch rows: the chord slope reaches 8.67 V/V at tt against 12 V/V, unmet; one recorded attempt with Cc doubled reached 9.31 V/V (doc/failures/slope-stretch.md). Two model detectors predict a 12 dB test amplifier's gain within 0.11 dB at tt, 0.17 dB at ss_cold and 0.11 dB at ff_hot against 0.5 dB (bist), met.

The project's own rows hold the plan's budgets where a block's behaviour decides a specification row.

| Project row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Mode 0 output, no carrier | 0.22 V or more | 0.346 V | 0.260 V | 0.474 V | v0 |
| Mode 0 output, mean less 3 sigma of 8 samples | 0.22 V or more | 0.288 V | | | v0 |
| Ladder foot in mode 0 | 0.1 V or more | 0.325 V | 0.401 V | 0.262 V | v0 |
| Mean ladder step, 8 samples | 18 to 30 mV | 19.1 to 25.2 mV | | | v0 |
| comp_lo trip point, 8 samples | 185 to 215 mV | 196.0 to 206.4 mV | | | comp |
| comp_hi trip point, 8 samples | 810 to 890 mV | 841.4 to 855.6 mV | | | comp |
| Comparator decision, 20 mV overdrive, worse of the two | 60 ns or less | 35.1 ns | 32.7 ns | 39.4 ns | comp |
| Peak inversion coefficient of M1 | 0.3 or less | 0.105 | 0.171 | 0.068 | slope |
| First decision after a held power-down is valid | 1 | 1 | 1 | 1 | loop |
| Model against transistors, top of mode 7's window | 30 mV or less | 12.9 mV | 22.6 mV | 9.4 mV | model |
| Keeper: events after which the kept or loaded mode is wrong (29 events) | 0 | 0 | 0 | 0 | keeper |
| Keeper: rst_n pulses and power-up not ending in mode 0 | 0 | 0 | 0 | 0 | keeper |
| Keeper's enable falling to the next mode change at its input | 0.05 ns or more | 2.74 ns | 3.36 ns | 2.48 ns | keeper |

Each drawn block has a configuration of its own (kind analog), with DRC, LVS and one row on the extracted block alone.

| Block | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| det_core | input impedance, 2 to 6 GHz | 800 ohm or more | 1100 ohm | 1097 ohm | 1107 ohm | 1852 um2 |
| det_core | input capacitance | 30 fF or less | 24.2 fF | 24.2 fF | 24.0 fF | |
| det_mirror | mirror ratio at 0.6 and 1.6 uA | 3.6 to 4.4 | 4.19 | 3.78 | 4.23 | 3664 um2 |
| det_mirror | output time constant | 20 ns or less | 10.9 ns | 11.9 ns | 9.8 ns | |
| mode_ladder | spread of the seven steps | 5 % or less | 0.0004 % | 0.0007 % | 0.0084 % | 616 um2 |
| mode_ladder | mean step | 12 to 32 mV | 22.9 mV | 27.1 mV | 17.8 mV | |

At ss_cold the output is still settling 125 ns after a mode move, because the gate bias follows the move through Rb, the tap switch and the ladder. The controller therefore acts on a reading after a move only when settling cannot change it, and otherwise reads again 375 ns after the move (doc/failures/loop-ss-cold-search.md).

The plan's targets of 20 fF and 1.3 kohm for the extracted input are not reached: with Cc at 150 fF and M1 and the replica units drawn as four fingers of 6 um, the extracted core gives 25.3 fF and 1097 ohm at worst (doc/failures). The chord slope at ff_hot is 6.96 V/V against the plan's 7.5 V/V. The slope bench's ramp reads the chord low, most at ss_cold, so the figures are lower bounds (benches/slope.sp).

![Transfer curves](doc/transfer_tt.png)

The curves above are the transfer bench at tt from the CI run on commit b824167 (its transfer.txt), whose three transfer rows are the same as in the run on b0e8e54, drawn by doc/plots/transfer.py; `make plots` redraws them from a fresh run. Each mode is ramped up and then down over 210 ns each way, so the output lags on both ramps. The window edges in the table are the mean of the two ramps.

The three drawn blocks, from their GDS (`make plots`, doc/plots/layout_png.py):

![det_core](doc/layout_det_core.png)
![det_mirror](doc/layout_det_mirror.png)
![mode_ladder](doc/layout_mode_ladder.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf | in | probed node, AC-coupled (25.3 fF at most, extracted) |
| out | out | detector output, 0.2 to 0.85 V inside the window; drives the two comparators only; read it through a buffer |
| vref_lo, vref_hi | in | 0.2 V and 0.85 V window thresholds, divider taps of up to 50 kohm |
| pd | in | power-down, high to sleep |
| rst_n | in | reset, low while the supply comes up; clears the kept mode |
| clk | in | 4 MHz decision clock |
| lo, hi | out | output below vref_lo, above vref_hi, to the controller |
| clk_ctrl, sleep | out | the controller's clock, stopped low in power-down, and its clear |
| mode_kept[2:0] | out | the mode held through power-down, which the controller loads after a release |
| mode[2:0], ready | in | the controller's mode, and its mark that the mode may be kept |
| vdd_ctrl | out | the controller's switched supply |
| vdd, vss | supply | 1.08 to 1.32 V |

The controller `misdet_ctrl` (rtl/misdet_ctrl.sv) sits on vdd_ctrl, which logic_if switches off in power-down, because the kit's cells leak too much to stay powered (doc/failures/controller-leakage.md). logic_if makes one off signal, pd OR NOT rst_n. The keeper, three low-leakage latches on vdd, follows the controller's mode while the clock is low and ready is high, and closes first when off rises. Then the clock stops in its low phase, the controller's outputs are isolated, sleep rises and the header of vdd_ctrl opens. On release the header closes, sleep falls once vdd_ctrl is up, the controller loads mode_kept and raises ready one cycle later. The tap decode takes the controller's mode while ready is high and off is low, and mode_kept otherwise, so a move reaches the ladder at the rising edge that makes it and the ladder holds the kept mode through power-down.

The controller samples the comparators on the falling edge of the clock and moves the mode on the rising edge, by successive approximation with stored bounds. After a move it acts only on a reading that the output's settling cannot change (lo after a move to a higher mode, hi after a move to a lower one), and otherwise holds for one cycle and reads again 375 ns after the move, so a search from a held mode takes at most seven decisions from the first sample taken after the output has moved. Every register clears in sleep; the first decision comes on the sixth clock edge after sleep falls.

| Controller port | Direction | Function |
|---|---|---|
| clk | in | clk_ctrl from logic_if |
| sleep | in | asynchronous clear, released through a two-flop synchroniser |
| lo, hi | in | comparator outputs through logic_if |
| mode_kept[2:0] | in | the kept mode, loaded on the third edge after sleep falls |
| mode[2:0], ready | out | mode, and ready from the edge after the load |
| valid, over, under | out | output inside the window, above it in mode 7, below it in mode 0 |

## Model

The model is the macro as a tester or a system simulation sees it: a carrier amplitude at rf (a real, in V), the mode, pd, and the output with the two comparators. Its static law is

    out = C(B(drop) * I0(k * (1 + dibl * drain_share) * Va / n_vt_rf) ^ (n_vt_rf / n_vt)),  C(u) = u / (1 + (u/sat)^p)^(1/p)

where drop is the gate bias below mode 0 and B(drop) joins the eight modes' outputs with no carrier in ln(out). It differs from the plan's V0·exp(-m·ΔV/nVT)·I0(k·Va/nVT) in three ways that the block runs showed, each described in doc/failures/model-rectification-law.md: the carrier sees M1's own slope while the mode steps also see DIBL through the cascode, Cgd puts part of the gate's swing on the drain, and the mirror's output compresses near the top of the window. The gate bias follows a mode move through its own time constant, ahead of the output pole. After a power-down release the output stays low for the wake delay and then follows the pole. Each comparator trips with its own delay, and pd forces the output and both comparators low at once.

The model bench (benches/model.py, a command bench) runs benches/model_blocks.sp on the circuits of the sign-off run at the corner and sample, fits the parameters, writes them to model_params.txt in its run folder, and runs the model through the eight transfer sweeps in Icarus (model/misdet_model_tb.sv). The model stops with an error on a missing or garbled parameter file. The table gives the parameters of the CI run on commit b0e8e54, from the extracted core, mirror and ladder and the schematic reference and comparators.

| Parameter | From | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| v0, mode 0 output with no carrier | DC | 0.346 V | 0.260 V | 0.474 V |
| n_vt, slope of the mode steps | DC, eight modes | 38.3 mV | 29.6 mV | 46.2 mV |
| n_vt_rf, M1's own slope; dibl | DC, with vcas moved | 36.1 mV; 0.067 | 28.1 mV; 0.057 | 43.3 mV; 0.073 |
| k, carrier share at the gate; drain_share | AC at 2.4 GHz | 0.850; 0.359 | 0.864; 0.352 | 0.831; 0.366 |
| mean mode step at the gate | DC | 22.4 mV | 23.0 mV | 20.0 mV |
| sat, the mirror's ceiling | DC sweep of extra mirror current | 1.38 V | 1.26 V | 1.39 V |
| tau_out, output pole | AC into the mirror's input | 12.8 ns | 14.5 ns | 11.3 ns |
| tau_bias, gate bias after a move from mode 0 to 7 | transient, no carrier | 46.6 ns | 62.1 ns | 32.1 ns |
| wake delay before the pole, mode 0 | transient, no carrier | 103 ns | 294 ns | 36 ns |
| trip points, lo and hi | DC sweeps of the comparators' input | 200.7, 849.5 mV | 202.3, 849.5 mV | 198.7, 849.5 mV |
| comparator delays, 20 mV overdrive | transient | 11.4, 21.9 ns | 13.5, 21.6 ns | 10.2, 24.0 ns |

The agreement rows compare the model with two carrier runs of the transistors at each corner, mode 3 in the middle of its window and mode 7 at its top, at the amplitude that the run measures at rf. The mismatch samples make no carrier run. doc/model_vs_transfer.rst lists the model's sixteen window edges at tt beside those of the transfer bench from the same CI run. They differ by 2 to 6 mV, except mode 1's low edge, which the transfer bench reads near 0 mV because its mode 1 ramp starts while the output is still falling from mode 0.

tests/cases/model_params_tt.txt and model_params_ss_cold.txt are the model bench's parameter files at tt and ss_cold, generated by `make model-params` and committed for the controller's testbench, which runs once and so cannot take them from a run of its own. The bist bench inverts the typical law of model_params_tt.txt as a tester would, with each detector's output read with the carrier off in the mode that its search found.

## Building and testing

The project needs the IHP SG13G2 PDK under $PDK_ROOT, xschem, Magic, KLayout with its Python module, ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME, a Python 3 with the klayout module as $PYTHON_EXE (make installs pytest and matplotlib into a virtual environment of its own on it), and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. signoff/pending lists what is not met, which is now only the stretch row of the slope.

- `make` builds the netlists and the controller for d_cosim, then runs the main job: the loop bench at tt, which prints its figures.
- `make layout` runs the Magic scripts in layout/ and writes the GDS of the three drawn blocks under build/gds (layout/gds_fix.py adds the resistor markers that Magic leaves out).
- `make test` runs the tests and the sign-off as CI does: `make check`, then `signoff run` on every configuration in signoff/ (misdet.toml and the three drawn blocks).
- `make crossings` runs the shortest bench of each block at the corner crossings that CI does not run and writes doc/crossings.rst.
- `make settle` records how the output settles after the largest mode moves, at ss_cold and tt (benches/settle.sp; not in CI).
- `make plots` redraws the transfer plot and the layout pictures in doc/.
- `make model-params` regenerates the model's parameter files in tests/cases/ from the model bench at tt and ss_cold.
- `make model-record` regenerates doc/model_vs_transfer.rst from a run of the model and transfer benches at tt.
- `make flow` runs the kit's stock OpenROAD flow on the controller in build/flow (flow/run.sh, flow/config.mk), and `make ctrl-spice` writes the routed controller as a subcircuit of the kit's cells for the supply bench; `make signoff` builds it first.
- `make datasheet-plots` redraws the model's transfer curves of doc/datasheet.rst from a run of the model bench at the three corners.
- `make noise` runs the output-noise estimate at the three corners (benches/noise.sp in sweeps/records.toml; not in CI).

`make check` runs the tests of the bench measurements, the model, the bist bench and gds_fix.py (tests/) and the controller's self-checking testbench in Icarus (tests/ctrl). It runs them in a virtual environment under build/venv, which the Makefile makes on $PYTHON_EXE with its site packages (for the klayout module) and pytest and matplotlib added, because a distribution's own Python refuses pip. The scripts that signoff starts (benches/*.py) use only Python's standard library and run on the system's python3. CI (.ci/run) installs what is missing, builds from source, runs `make test`, prints signoff/pending and its own CPU time.

A whole CI run in a clean clone with an empty HOME and with PATH holding only the system's folders (/usr/local/sbin to /bin) took 93.1 to 117.4 CPU minutes and 19 to 23 minutes on 8 cores in three runs of the code of commit ffb7176 on one machine (on ffb7176, 21f1eaf and e462f34, the last with ../shared beside the clone, so that the lock was compared). On another machine of eight 2.0 GHz cores, where the loop took about 20.5 minutes a corner, the same CI on commit 857a398 (documents only on top of that code, with ../shared beside the clone) took 209.6 CPU minutes and 42.2 minutes, with the same values.csv: over the 120 CPU minutes that CI may spend, so the benches that hold logic_if on transistors need shortening. There, over the loop's first microsecond at tt, ngspice spent 168 s of 190 evaluating devices (`rusage all` in a copy of the loop's tt deck stopped at 1 us), and 300 of the macro's 433 MOSFETs are logic_if's. CI runs with the OpenROAD flow built once by make and once by the flow bench, the three planted faults of misdet.toml at three corners and the configurations of the three drawn blocks. The benches that hold logic_if on transistors are the longest: on the first machine the loop (about 9.5 CPU minutes a corner), the keeper (5 to 8 a corner) and the supply (about 6 at each of its two corners, with the 1,770 transistors of the routed controller in the switched domain's runs). They set KLU, because Sparse 1.3 spent most of their time factoring the matrix (258 s of 357 over the first microsecond of the loop at ss_cold, where KLU took 6 s), and the zin bench at ss_cold did not finish in its time-out without it. The slope, wake and transfer benches leave logic_if out and drive the tap selects through 1 kohm, because logic_if on transistors tripled their CPU time (see the review table, DR14). An earlier CI run on two cores (commit b824167, under `taskset -c 0,1`) took about a fifth fewer CPU minutes than the same run on eight, since eight simultaneous runs each take about a quarter longer. Magic extracts every finger as a device of its own, so the core is drawn as four fingers of 6 um a unit (28 transistors) and the mirror as one finger of 4 um (9 transistors). The loop and keeper set xtrtol, because ngspice forces trtol to 1 when XSPICE devices are present.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: det_core, det_mirror, mode_ladder, bias_ref, comp_lo, comp_hi, and logic_if with its gate cells |
| layout/ | Magic scripts of det_core, det_mirror and mode_ladder, and the GDS marker fix |
| spice/ | the macro netlist over the leaves, with the detector path as a level of its own |
| rtl/ | the controller and its d_cosim wrapper |
| flow/ | the controller's OpenROAD flow: configuration, constraints, the run script and the SPICE writer |
| model/ | the real-number model, its sweep testbench, and the logic model of logic_if's power domain for the testbenches around the model |
| benches/ | ngspice testbenches, the measurement script of the ramp, wake-up and loop benches, and the model and bist command benches |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sweeps/ | the corner crossings and the settling record, run by `make crossings` and `make settle` and not by CI |
| tests/ | tests of the measurements and the model, the controller testbench with its listed misses, the planted faults, and test inputs in tests/cases |
| doc/ | the datasheet, design review table, crossing results, the model against the transfer bench, layout pictures and notes on the design failures met |
