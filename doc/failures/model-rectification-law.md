# Model law fitted to the mode steps reads low at the carrier

The first form of the model was the plan's law, Vout = V0·exp(-m·ΔV/nVT)·I0(k·Va/nVT), with nVT fitted to the outputs of the eight modes at no carrier and k from an AC run at 2.4 GHz. At tt the extracted core gave nVT = 38.3 mV and k = 0.850. Carrier runs of the detector path in mode 3 (scratch copies of benches/model_carrier.sp, 250 ns at 40 ps steps, not kept) gave 0.436 V at 150.4 mV and 0.848 V at 188.9 mV, where that law gave 0.392 V and 0.812 V. The model read 44 mV low in the middle of the window, past the 30 mV of the agreement row. In amplitude the law needed 4% to 8% more carrier than the transistors for the same output, and more at the bottom of the window than at its top.

## Causes

- The mode steps move M1's drain as well as its gate. The cascode MC1 holds the drain one Vgs below vcas, so a lower current raises the drain and DIBL (about 0.07 V/V for M1) gives part of the current back. The steps therefore show a slope of 38.3 mV, while M1 at a fixed drain has 35.5 to 36.1 mV (a DC sweep of a kit device of M1's size, and the fit below). At 2.4 GHz the drain's capacitance holds it still, so the carrier sees the steeper slope.
- Holding the drain still is not the whole story. With the intrinsic slope, and the mean current taking back its share through the cascode as the steps show, the model read 23 mV low in mode 3 and 81 mV low at the top of mode 7 at tt (103 mV at ff_hot). The AC run showed why: Cgd puts 36% of the gate's swing on the drain, in phase, and DIBL turns that into about 2.4% more drive. At the top of mode 7 the argument of I0 is near 7, so 2.4% of drive is 15% of output.
- The mirror compresses near the top of the window. A DC sweep of extra current out of its diode gave an incremental gain 18% below its small-signal value at 0.85 V at tt.

## Fix

The block deck (benches/model_blocks.sp) now measures each part, and the model (model/misdet_model.sv) states the law that they make:

- ln(out) against Vgs and Vds over the eight modes and two points with vcas moved by an injected 0.2 uA gives the intrinsic slope n_vt_rf and DIBL apart, because moving vcas breaks the tie between the two.
- The AC run gives k and the in-phase share of the gate's swing on the drain, so the drive is k·(1 + DIBL·share)·Va/n_vt_rf.
- The rectified gain is raised to n_vt_rf/n_vt, the share that the cascode's feedback leaves.
- The outputs of the eight modes at no carrier are used as measured, joined in ln(out) against the gate bias, since a single slope left mode 0 off its line by 2.5%.
- The mirror's compression is fitted as out = u/(1 + (u/sat)^p)^(1/p) to the sink sweep.

With this law the model bench (`signoff sim signoff/misdet.toml model --corner tt,ss_cold,ff_hot --samples 0`, extracted core, mirror and ladder) agreed with the transistors within 3.6 mV in the middle of mode 3 and within 22.6 mV at the top of mode 7 at the three corners. The remaining error at the top comes mostly from the drain's share, which the AC run takes at the bias of no carrier.
