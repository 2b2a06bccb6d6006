#!/usr/bin/env python3
"""Plots the eight transfer curves of a transfer bench run (make plots)."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import measure  # noqa: E402


def main(data, png, carrier=2.4e9, settle=100e-9):
    time, out, rf, mode = measure.read_columns(data, ["time", "v(out)", "v(rf)", "v(mode)"])
    amplitude = measure.envelope(time, rf, 1.0 / carrier)
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    for key, rows in measure.segments(time, mode).items():
        start = time[rows[0]]
        kept = [i for i in rows if time[i] >= start + settle][::20]
        axes.plot([1e3 * amplitude[i] for i in kept], [out[i] for i in kept], lw=1, label=f"mode {key}")
    for level in (measure.LOW_EDGE, measure.HIGH_EDGE):
        axes.axhline(level, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("amplitude at the probed node (mV)")
    axes.set_ylabel("out (V)")
    axes.set_title("Transfer at 2.4 GHz, tt, drawn blocks extracted (ramps up and down)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
