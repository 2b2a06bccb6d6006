#!/usr/bin/env python3
"""Writes doc/model_vs_transfer.rst: the model's window edges at tt beside those of the transfer bench."""
import re
import sys
from pathlib import Path

MODES = 8


def figures(path, pattern):
    text = Path(path).read_text()
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        if re.fullmatch(pattern, name):
            if name in found:
                raise ValueError(f"{path}: {name} printed twice")
            found[name] = float(value)
    return found


def edges(model_log, transfer_log):
    """Rows of (mode, edge, model mV, transistor mV, difference) for the sixteen edges."""
    model = figures(model_log, r"edge_(lo|hi)_m\d_mv")
    transfer = figures(transfer_log, r"window\d_(low|high)_mv")
    rows = []
    for mode in range(MODES):
        for edge, model_name, transfer_name in (("low", f"edge_lo_m{mode}_mv", f"window{mode}_low_mv"),
                                                ("high", f"edge_hi_m{mode}_mv", f"window{mode}_high_mv")):
            if model_name not in model or transfer_name not in transfer:
                raise ValueError(f"no {edge} edge of mode {mode} in both runs")
            rows.append((mode, edge, model[model_name], transfer[transfer_name],
                         model[model_name] - transfer[transfer_name]))
    return rows


def main(model_log, transfer_log, output, run):
    rows = edges(model_log, transfer_log)
    lines = ["Model against transistors at tt", "===============================", "",
             f"Window edges of the eight modes at tt, from one run ({run}). The model's edges are where its",
             "comparators trip on slow amplitude ramps, with the trip points of the block runs. The transfer bench's",
             "edges are where the transistors' output crosses 0.2 and 0.85 V on ramps of 210 ns each way, the mean of",
             "the up and the down ramp. Both are carrier amplitudes at the probed node. This is a record and",
             "gates nothing.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 10 10 20 20 20", "",
             "   * - Mode", "     - Edge", "     - Model (mV)", "     - Transistors (mV)", "     - Difference (mV)"]
    for mode, edge, model, transistor, difference in rows:
        lines += [f"   * - {mode}", f"     - {edge}", f"     - {model:.2f}", f"     - {transistor:.2f}",
                  f"     - {difference:+.2f}"]
    Path(output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: model_vs_transfer.py MODEL_LOG TRANSFER_LOG OUTPUT RUN", file=sys.stderr)
        sys.exit(1)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"model_vs_transfer: {error}", file=sys.stderr)
        sys.exit(1)
