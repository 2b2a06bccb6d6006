# misdet

misdet is an RF amplitude-detector hard macro on IHP SG13G2 for built-in self-test of a 2.4/5.8 GHz transceiver. It turns the carrier amplitude at a probed node into a DC voltage between 0.2 and 0.85 V. An sg13_lv nMOS in weak inversion, AC-coupled to the node, rectifies the carrier, and its mean current is mirrored into a grounded rppd load. Eight bias steps of the detector's gate move its output window over eight overlapping amplitude ranges from 25 to 250 mV. Two comparators tell a small controller whether the output lies inside the window, and the controller steps the mode until it does. The technique follows "Millimeter-Wave BiST and BiSC using a High-Definition Sub-Ranged Detector" (section II.B).

Every figure below is from the schematics, with junction areas from the kit's models and estimated wire loads. No block is drawn yet.

## Block diagram

```
                                            vref_lo   vref_hi
                                               |         |
 rf --Cc--+--M1--MC1--d--[det_mirror]--out--+--[comp_lo]--lo--+
          |   |                 |           +--[comp_hi]--hi--+--[logic_if]--(misdet_ctrl)
          Rb  vsrc----RT--------+ (15 uA)                              |
          |   |                                                   therm[6:0], pd
          |   Mrep x4 (cascoded alike)                                 |
          +--vb--[mode_ladder: 7 rhigh steps, tap select]<-------------+
                   ^ g_rep, irep + iladder        ^ iladder (foot)
                  [bias_ref: beta multiplier, start-up, pd, comparator tails, vcas feed]
```

M1 and its replica share a source node vsrc held near 0.19 V by a 10 kohm resistor and a 15 uA standing current, so that mode 7 keeps headroom at fast and hot. A change of vsrc moves g_rep and every ladder tap alike, so the detector does not see it.

## Results

Figures from `signoff run signoff/misdet.toml` in CI (its spec/table.md and values.csv), on the schematics. The same values come from `signoff sim signoff/misdet.toml BENCH --corner CORNER` after `make netlist rtl`. The model, the layout and the controller's flow are not built yet, and their rows are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Chord slope, mode 3, 4 GHz | 6 V/V or more | 9.69 V/V | 11.20 V/V | 7.94 V/V | slope |
| Chord slope, 8 mismatch samples at tt | 6 V/V or more | 9.55 V/V least | | | slope |
| Input impedance, 2 to 6 GHz | 800 ohm or more | 3454 ohm | 3490 ohm | 3421 ohm | zin |
| Input capacitance | 30 fF or less | 7.8 fF | 7.6 fF | 7.9 fF | zin |
| Wake-up, modes 3 and 7 | 1000 ns or less | 388 ns | 591 ns | 249 ns | wake |
| Decisions after a 250 mV step | 8 or fewer | 5 | 5 | 5 | loop |
| Steps that end without a valid mode | 0 | 0 | 0 | 0 | loop |
| Least overlap of adjacent modes | 10 mV or more | 41.7 mV | | | transfer |
| Lowest amplitude covered | 25 mV or less | 0 mV | | | transfer |
| Highest amplitude covered | 250 mV or more | 282.7 mV | | | transfer |
| Active power | 100 uW or less | 39.6 uW | | | supply |
| Power-down current, 400 mV on rf | 100 nA or less | | | 41.9 nA | supply |
| Reference start-up ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | start |

Stretch: the chord slope reaches 9.69 V/V at tt against 12 V/V.

![Transfer curves](doc/transfer_tt.png)

The curves above are the transfer bench at tt on the schematics, drawn by `make plots` (doc/plots/transfer.py). Each mode is ramped up and then down at 0.5 mV/ns, so the output lags on both ramps. The window edges in the table are the mean of the two ramps.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf | in | probed node, AC-coupled (7.8 fF) |
| out | out | detector output, 0.2 to 0.85 V inside the window |
| vref_lo, vref_hi | in | 0.2 V and 0.85 V window thresholds, divider taps of up to 50 kohm |
| pd | in | power-down, high to sleep |
| therm0 to therm6 | in | mode as a thermometer code (therm[k] high for k below the mode) |
| lo, hi | out | output below vref_lo, above vref_hi |
| vdd, vss | supply | 1.08 to 1.32 V |

The controller `misdet_ctrl` (rtl/misdet_ctrl.sv) drives therm and pd and reads lo and hi. It samples the comparators on the falling edge of the 4 MHz decision clock and moves the mode on the rising edge, by successive approximation with stored bounds. It holds the mode across power-down, blanks the comparators for five cycles after a synchronised release, and gates its own clock while pd is high.

| Controller port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 4 MHz decision clock, asynchronous reset (clears the mode) |
| pd | in | power-down |
| lo, hi | in | comparator outputs through logic_if |
| mode[2:0], therm[6:0] | out | mode, and its thermometer code |
| valid, over, under | out | output inside the window, above it in mode 7, below it in mode 0 |

## Building and testing

The project needs the IHP SG13G2 PDK under $PDK_ROOT, xschem, ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog, Python 3 with pytest, and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. Until the open items are built, `signoff run` ends SIGNOFF OPEN.

- `make` builds the netlists and the controller for d_cosim, then runs the main job: the loop bench at tt, which prints its figures.
- `make test` runs the tests and the sign-off as CI does (`make check`, then `signoff run signoff/misdet.toml`).

`make check` runs the tests of the bench measurements (tests/test_measure.py) and the controller's self-checking testbench in Icarus (tests/ctrl). CI (.ci/run) installs what is missing, builds from source, runs `make check`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

A whole `signoff run` took 28 minutes on 8 cores, planted faults included. The longest benches are the loop (18 to 21 minutes a corner when all benches share the cores), the transfer (9 minutes), the wake-up (7 to 8 minutes a corner) and the slope (3 to 4 minutes a run, eleven runs with the mismatch samples). Each bench's `minutes` in signoff/misdet.toml is about twice its measured time.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: det_core, det_mirror, mode_ladder, bias_ref, comp_lo, comp_hi, logic_if |
| spice/ | the macro netlist over the leaves |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice testbenches and the measurement script of the ramp, wake-up and loop benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, the controller testbench and the planted faults |
| doc/ | design review table and notes on the design failures met |
