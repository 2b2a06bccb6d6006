#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

MODES = 8
HEADER = ["amplitude_mv"] + [f"mode{mode}_v" for mode in range(MODES)]


class CurveError(ValueError):
    pass


# READING

def read_curves(path):
    """Amplitudes in mV and the eight modes' outputs in V from the model bench's model_curves.txt."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"cannot read {path}: {error}")
    lines = [words for words in lines if not words[0].startswith("#")]
    if not lines or lines[0] != HEADER:
        raise CurveError(f"{path} does not start with the columns {' '.join(HEADER)}")
    if len(lines) < 3:
        raise CurveError(f"{path} holds fewer than two rows")

    amplitudes = []
    outputs = [[] for _ in range(MODES)]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(HEADER):
            raise CurveError(f"{path} row {number} has {len(words)} fields, not {len(HEADER)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path} row {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path} row {number} is not finite")
        if amplitudes and values[0] <= amplitudes[-1]:
            raise CurveError(f"{path} row {number}: the amplitude does not rise")
        amplitudes.append(values[0])
        for column, value in zip(outputs, values[1:]):
            column.append(value)
    return amplitudes, outputs


def read_levels(path):
    """trip_lo_v and trip_hi_v from the model's parameter file."""
    found = {}
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"cannot read {path}: {error}")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] in ("trip_lo_v", "trip_hi_v"):
            if words[0] in found:
                raise CurveError(f"{path}: {words[0]} appears twice")
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise CurveError(f"{path}: {words[0]} is not a number")
    if len(found) != 2:
        raise CurveError(f"{path} lacks trip_lo_v or trip_hi_v")
    low, high = found["trip_lo_v"], found["trip_hi_v"]
    if not 0 < low < high:
        raise CurveError(f"{path}: trip levels {low} and {high} V are out of order")
    return low, high


# DRAWING

def draw(amplitudes, outputs, levels, corner, run, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for mode, column in enumerate(outputs):
        axes.plot(amplitudes, column, lw=1, label=f"mode {mode}")
    for level in levels:
        axes.axhline(level, color="grey", lw=0.8, ls="--")
    axes.set_xlim(amplitudes[0], amplitudes[-1])
    axes.set_ylim(0, None)
    axes.set_xlabel("carrier amplitude at the probed node (mV)")
    axes.set_ylabel("out (V)")
    axes.set_title(f"Static transfer of the model at {corner}", fontsize=10, loc="left")
    axes.set_title(run, fontsize=6, color="dimgrey", loc="right")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(png, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots the model's static transfer curves of one corner.")
    parser.add_argument("curves", help="model_curves.txt of a model bench run")
    parser.add_argument("params", help="model_params.txt of the same run, for the window levels")
    parser.add_argument("png")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the command that made the run, printed on the plot")
    arguments = parser.parse_args(argv)
    try:
        amplitudes, outputs = read_curves(arguments.curves)
        levels = read_levels(arguments.params)
    except CurveError as error:
        print(f"model_curves: {error}", file=sys.stderr)
        return 1
    draw(amplitudes, outputs, levels, arguments.corner, arguments.run, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
