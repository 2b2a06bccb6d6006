#!/usr/bin/env python3
import math
import re
import subprocess
import sys
from pathlib import Path

import model
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "model_params_tt.txt"
SOURCES = [ROOT / "model" / "misdet_model.sv", ROOT / "model" / "misdet_domain.sv", ROOT / "rtl" / "misdet_ctrl.sv",
           ROOT / "benches" / "bist_tb.sv"]
LEVELS = 3
LEVEL_FIGURES = ["input_mv", "mode_in", "mode_out", "read_in_v", "read_out_v", "base_in_v", "base_out_v", "estimate_in_mv",
                 "estimate_out_mv", "gain_db", "error_db", "own_error_db"]
FIGURES = (["gain_db"] + [f"level{level}_{name}" for level in range(1, LEVELS + 1) for name in LEVEL_FIGURES]
           + ["gain_error_db", "own_gain_error_db"])
PRINTED_DB = 1e-4   # the testbench prints dB to four places


class BistError(Exception):
    pass


# FIGURES

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


def parse_figures(text, names=FIGURES):
    """Every figure in names, exactly once and as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise BistError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BistError(f"{name} is not a number: {value!r}")
        if not math.isfinite(found[name]):
            raise BistError(f"{name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise BistError(f"the testbench printed no {', '.join(missing)}")
    return found


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise BistError("no levels to judge")
    return max(errors, key=abs)


def check_worst(found, levels=LEVELS):
    """The testbench's worst errors must be those of its own levels."""
    for figure, name in (("gain_error_db", "error_db"), ("own_gain_error_db", "own_error_db")):
        largest = abs(worst([found[f"level{level}_{name}"] for level in range(1, levels + 1)]))
        if abs(found[figure] - largest) > 1.5 * PRINTED_DB:
            raise BistError(f"{figure} of {found[figure]} dB is not the largest level error, {largest} dB")


# RUNS

def messages(text):
    return [line.strip() for line in text.splitlines() if re.match(r"\s*(bist:|FATAL|ERROR)", line)]


def simulate(folder, params_path, typical_path=TYPICAL, arguments=()):
    """Compiles and runs the testbench on a corner's parameter file, and returns its checked figures."""
    folder = Path(folder)
    for what, path in (("parameter file", params_path), ("typical parameter file", typical_path)):
        if not Path(path).is_file():
            raise BistError(f"no {what} at {path}")

    image = folder / "bist_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "bist_tb", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise BistError(f"iverilog stopped with status {compiled.returncode}: {compiled.stderr.strip()}")

    log = folder / "bist.log"
    done = subprocess.run(["vvp", "-n", str(image), f"+misdet_params={params_path}",
                           f"+misdet_typical={typical_path}", *arguments],
                          capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    log.write_text(text)
    stops = messages(text)
    if done.returncode != 0 or any(line.startswith(("FATAL", "ERROR")) for line in stops):
        detail = "; ".join(stops) or "no message"
        raise BistError(f"the testbench stopped with status {done.returncode}: {detail} (see {log})")

    found = parse_figures(text)
    check_worst(found)
    return found


# COMMAND

def main():
    try:
        folder, header, netlist, corner, sample = model.signoff_environment()
        params_path, _, _ = model.block_parameters(folder, header, netlist, corner, sample)
        found = simulate(folder, params_path)
    except (BistError, model.ModelError, MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
