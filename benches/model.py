#!/usr/bin/env python3
"""Model bench: block runs of the detector path, the model's parameters, its eight sweeps and its agreement."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, mean_between, read_columns

ROOT = Path(__file__).resolve().parent.parent
MODES = 8
TOP_MODE = MODES - 1
KNOWN_MODE = 3


class ModelError(Exception):
    pass


# READING

BIAS = re.compile(r"^bias mode (\d) cascode (-?1|0) out (\S+) vgs (\S+) vds (\S+)\s*$")
TRIP = re.compile(r"^trip lo (\S+) (\S+) hi (\S+) (\S+)\s*$")
DELAY = re.compile(r"^delay lo (\S+) (\S+) hi (\S+) (\S+)\s*$")
COUPLING = re.compile(r"^coupling (\S+) port (\S+) drain (\S+) (\S+)\s*$")
POINT = re.compile(r"^point (mid|top) mode (\d) out (\S+) before (\S+) rf_rms (\S+)\s*$")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise ModelError(f"{what} is not finite")
    return value


def parse_blocks(text):
    """The lines that the block deck echoes, as numbers."""
    bias = {}
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if match := BIAS.match(line):
            key = (int(match[1]), int(match[2]))
            if key in bias:
                raise ModelError(f"bias point {key} appears twice")
            bias[key] = tuple(number(match[i], f"bias point {key}") for i in (3, 4, 5))
        elif line.startswith(("trip ", "delay ", "coupling ")):
            for name, pattern in (("trip", TRIP), ("delay", DELAY), ("coupling", COUPLING)):
                if line.startswith(name + " "):
                    match = pattern.match(line)
                    if not match:
                        raise ModelError(f"garbled {name} line: {line!r}")
                    if name in found:
                        raise ModelError(f"{name} line appears twice")
                    found[name] = [number(value, name) for value in match.groups()]
    wanted = [(mode, 0) for mode in range(MODES)] + [(TOP_MODE, 1), (TOP_MODE, -1)]
    missing = [key for key in wanted if key not in bias]
    if missing:
        raise ModelError(f"bias points missing: {missing}")
    for name in ("trip", "delay", "coupling"):
        if name not in found:
            raise ModelError(f"no {name} line in the block run")
    return bias, found["trip"], found["delay"], found["coupling"]


def parse_points(text):
    points = {}
    for line in text.splitlines():
        if match := POINT.match(line.strip()):
            points[match[1]] = (int(match[2]), *(number(match[i], "agreement point") for i in (3, 4, 5)))
    missing = [name for name in ("mid", "top") if name not in points]
    if missing:
        raise ModelError(f"agreement points missing: {missing}")
    return points


# FITS

def least_squares(rows, targets):
    """Coefficients of an ordinary least-squares fit, by the normal equations."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-30:
            raise ModelError("the fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def fit_slopes(bias):
    """Slopes of the detector from the bias points.

    n_vt is the slope that the mode steps show, with the drain under the cascode following the current.
    At the carrier the drain holds still, so the detector's own slope n_vt_rf comes from a fit of
    ln(out) on both Vgs and Vds, with the cascode points breaking the tie between them.
    """
    modes = [bias[(mode, 0)] for mode in range(MODES)]
    if any(out <= 0 for out, _, _ in bias.values()):
        raise ModelError("an output of the bias points is not positive")
    slope, _ = least_squares([[vgs, 1.0] for _, vgs, _ in modes], [math.log(out) for out, _, _ in modes])
    points = list(bias.values())
    gate, drain, _ = least_squares([[vgs, vds, 1.0] for _, vgs, vds in points], [math.log(out) for out, _, _ in points])
    if slope <= 0 or gate <= 0:
        raise ModelError("the output does not rise with the gate bias")
    n_vt = 1.0 / slope
    n_vt_rf = 1.0 / gate
    for name, value in (("n_vt", n_vt), ("n_vt_rf", n_vt_rf)):
        if not 0.01 < value < 0.1:
            raise ModelError(f"{name} of {1e3 * value:.1f} mV is outside 10 to 100 mV")
    return {
        "n_vt_v": n_vt,
        "n_vt_rf_v": n_vt_rf,
        "dibl": drain / gate,
        "drops": [modes[0][1] - vgs for _, vgs, _ in modes],
        "outputs": [out for out, _, _ in modes],
    }


def compress(linear, saturation, power):
    return linear / (1.0 + (linear / saturation) ** power) ** (1.0 / power)


def expand(out, saturation, power):
    """The linear output that compress() turns into out."""
    if not 0 <= out < saturation:
        raise ModelError(f"output {out:.4f} V is at or above the mirror's saturation {saturation:.4f} V")
    low, high = out, out
    while compress(high, saturation, power) < out:
        high *= 2.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if compress(middle, saturation, power) < out:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_mirror(current, out, ceiling):
    """Saturation of the mirror's output: out = u / (1 + (u/sat)^p)^(1/p), u the linear output.

    u is the output with no sink plus the small-signal gain of the first step times the sink current.
    Only outputs up to ceiling are fitted, the range that the windows use.
    """
    if len(current) < 6 or current[0] != 0 or any(b <= a for a, b in zip(current, current[1:])):
        raise ModelError("the mirror sweep must start at 0 and rise")
    gain = (out[1] - out[0]) / (current[1] - current[0])
    if gain <= 0:
        raise ModelError("the mirror's output does not rise with its current")
    pairs = [(out[0] + gain * i, o) for i, o in zip(current, out) if o <= ceiling]
    if len(pairs) < 6 or max(o for _, o in pairs) < 0.8 * ceiling:
        raise ModelError("the mirror sweep does not reach the top of the windows")

    # squares rather than the largest error, whose kinks stop the pattern search below
    def error(saturation, power):
        return sum((compress(u, saturation, power) - o) ** 2 for u, o in pairs)

    best = None
    for power in [1.0 + 0.25 * i for i in range(29)]:
        for saturation in [0.5 + 0.02 * i for i in range(126)]:
            if saturation > max(o for _, o in pairs):
                candidate = (error(saturation, power), saturation, power)
                best = candidate if best is None or candidate < best else best
    # pattern search from the best grid point: the error has a narrow diagonal valley
    step_s, step_p = 0.02, 0.25
    for _ in range(5000):
        if step_s < 1e-7:
            break
        _, saturation, power = best
        moved = False
        for ds in (-step_s, 0, step_s):
            for dp in (-step_p, 0, step_p):
                s, p = saturation + ds, power + dp
                if p > 0.5 and s > max(o for _, o in pairs):
                    candidate = (error(s, p), s, p)
                    if candidate[0] < best[0]:
                        best, moved = candidate, True
        if not moved:
            step_s, step_p = step_s / 2, step_p / 2
    _, saturation, power = best
    worst = max(abs(compress(u, saturation, power) - o) for u, o in pairs)
    return {"sat_v": saturation, "sat_power": power, "gain_ohm": gain, "mirror_error_v": worst}


def output_pole(frequency, magnitude):
    """Time constant from the -3 dB frequency of the output's response."""
    if len(frequency) < 3 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ModelError("the pole sweep must rise in frequency")
    level = magnitude[0] / math.sqrt(2.0)
    for i in range(1, len(frequency)):
        if magnitude[i] <= level < magnitude[i - 1]:
            ratio = math.log(magnitude[i - 1] / level) / math.log(magnitude[i - 1] / magnitude[i])
            corner = frequency[i - 1] * (frequency[i] / frequency[i - 1]) ** ratio
            return 1.0 / (2.0 * math.pi * corner)
    raise ModelError("the output's response never falls by 3 dB")


def residual_tail(time, value, start, final, low=0.02, high=0.5):
    """Samples after start where |value - final| lies between low and high of the whole move."""
    rows = [i for i, t in enumerate(time) if t >= start]
    if not rows:
        raise ModelError("no samples after the move")
    total = abs(value[rows[0]] - final)
    if total <= 0:
        raise ModelError("nothing moves")
    return [(time[i], abs(value[i] - final)) for i in rows if low * total <= abs(value[i] - final) <= high * total]


def bias_settling(time, vgs, move, end):
    """Time constant of the gate bias after a mode move, fitted to the log of its residual.

    The fit spans the move from half way to 2% of it, the part that a reading after the move sees.
    """
    final = mean_between(time, vgs, end - 50e-9, end)
    tail = residual_tail(time, vgs, move, final)
    if len(tail) < 4 or tail[-1][0] - tail[0][0] <= 0:
        raise ModelError("the gate bias settles too fast to fit")
    slope, _ = least_squares([[t, 1.0] for t, _ in tail], [math.log(r) for _, r in tail])
    if slope >= 0:
        raise ModelError("the gate bias does not settle after the move")
    return -1.0 / slope


def wake_time(time, out, release, end, band=0.01):
    """Time from release until out stays within band of its value at end."""
    final = mean_between(time, out, end - 100e-9, end)
    if final <= 0.05:
        raise ModelError(f"output {final:.4f} V after the wake is too low to judge 1%")
    last = None
    for t, value in zip(time, out):
        if release <= t <= end and abs(value - final) > band * final:
            last = t
    if last is None:
        raise ModelError("the output is already settled at the release")
    return last - release


# PARAMETERS

NAMES = (["n_vt_v", "n_vt_rf_v", "k", "dibl", "drain_share"] + [f"base{m}_v" for m in range(MODES)]
         + [f"dv{m}_v" for m in range(1, MODES)]
         + ["sat_v", "sat_power", "tau_out_ns", "tau_bias_ns", "wake_ns",
            "trip_lo_v", "trip_hi_v", "delay_lo_ns", "delay_hi_ns"])


def parameters(blocks_text, mirror, pole, settle):
    """Every parameter of the model from the block runs. mirror, pole and settle are (columns) of the runs."""
    bias, trip, delay, coupling = parse_blocks(blocks_text)
    slopes = fit_slopes(bias)
    trip_lo = 0.5 * (trip[0] + trip[1])
    trip_hi = 0.5 * (trip[2] + trip[3])
    if not 0 < trip_lo < trip_hi:
        raise ModelError("trip points out of order")
    sink, sink_out = mirror
    saturation = fit_mirror(sink, sink_out, ceiling=trip_hi + 0.1)
    tau_out = output_pole(*pole)
    time, out, vgs = settle
    tau_bias = bias_settling(time, vgs, move=1222e-9, end=time[-1])
    wake = wake_time(time, out, release=22e-9, end=1220e-9)
    params = {
        "n_vt_v": slopes["n_vt_v"],
        "n_vt_rf_v": slopes["n_vt_rf_v"],
        "k": coupling[0],
        "dibl": slopes["dibl"],
        # in-phase share of the gate's swing that Cgd puts on the drain, which DIBL turns into more drive
        "drain_share": coupling[2],
        "sat_v": saturation["sat_v"],
        "sat_power": saturation["sat_power"],
        "tau_out_ns": 1e9 * tau_out,
        "tau_bias_ns": 1e9 * tau_bias,
        # the model's output starts after this delay and then follows its pole
        "wake_ns": max(0.0, 1e9 * (wake - math.log(100.0) * tau_out)),
        "trip_lo_v": trip_lo,
        "trip_hi_v": trip_hi,
        "delay_lo_ns": 1e9 * max(delay[0], delay[1]),
        "delay_hi_ns": 1e9 * max(delay[2], delay[3]),
    }
    for mode in range(MODES):
        params[f"base{mode}_v"] = expand(slopes["outputs"][mode], params["sat_v"], params["sat_power"])
    for mode in range(1, MODES):
        params[f"dv{mode}_v"] = slopes["drops"][mode]
    extras = {"port_share": coupling[1], "v0_v": slopes["outputs"][0], "wake_s": wake,
              "mirror_error_v": saturation["mirror_error_v"], "mirror_gain_ohm": saturation["gain_ohm"]}
    return params, extras


def write_parameters(path, params, corner, sample):
    lines = [f"corner {corner}", f"sample {sample}", "source benches/model.py"]
    lines += [f"{name} {params[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


# FIGURES OF THE WINDOWS

def window_figures(edges):
    """Least overlap of adjacent modes, lowest and highest amplitude covered, from edges[mode] = (low, high)."""
    if sorted(edges) != list(range(MODES)):
        raise ModelError(f"edges of modes {sorted(edges)}, not 0 to {TOP_MODE}")
    for mode, (low, high) in edges.items():
        if not 0 <= low < high:
            raise ModelError(f"mode {mode} has an empty or negative window")
    overlaps = [edges[mode][1] - edges[mode + 1][0] for mode in range(TOP_MODE)]
    return min(overlaps), edges[0][0], edges[TOP_MODE][1]


def parse_edges(text):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(edge_(?:lo|hi)_m\d_mv)\s*=\s*(\S+)\s*$", text):
        if name in found:
            raise ModelError(f"{name} printed twice")
        found[name] = number(value, name)
    edges = {}
    for mode in range(MODES):
        names = (f"edge_lo_m{mode}_mv", f"edge_hi_m{mode}_mv")
        if any(name not in found for name in names):
            raise ModelError(f"the model printed no edges of mode {mode}")
        edges[mode] = tuple(1e-3 * found[name] for name in names)
    return edges


# RUNS

def run(command, log, cwd, timeout=600):
    """Runs a tool with its output in log and its messages in log.err, which are kept apart because
    ngspice's notes on stderr would otherwise land inside the lines that it echoes."""
    with open(log, "w") as output, open(f"{log}.err", "w") as messages:
        done = subprocess.run(command, cwd=cwd, stdout=output, stderr=messages, timeout=timeout)
    text = Path(log).read_text() + Path(f"{log}.err").read_text()
    if done.returncode != 0:
        raise ModelError(f"{command[0]} stopped with status {done.returncode}; see {log}")
    return text


SPICE_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|failed!")


def spice(deck, folder, header, netlist, name, params=()):
    """Runs a deck of benches/ with the corner's header and cells, and returns its log."""
    text = (ROOT / "benches" / deck).read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include model_path.inc", f".include {ROOT / 'benches' / 'model_path.inc'}")
    lines = [title, f".include {header}", f".include {netlist}", body.replace("\n.end\n", "\n")]
    lines += [f".param {key}={value:.9g}" for key, value in params]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n.end\n")
    log = run(["ngspice", "-b", f"{name}.sp"], folder / f"{name}.log", folder)
    errors = [line for line in log.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise ModelError(f"ngspice in {name}: {errors[0].strip()}")
    return log


def model_run(folder, params_path, arguments, name):
    simulation = folder / "misdet_model_tb.vvp"
    if not simulation.exists():
        run(["iverilog", "-g2012", "-o", str(simulation), "-s", "misdet_model_tb",
             str(ROOT / "model" / "misdet_model.sv"), str(ROOT / "model" / "misdet_model_tb.sv")],
            folder / "iverilog.log", folder)
    text = run(["vvp", "-n", str(simulation), f"+misdet_params={params_path}", *arguments], folder / f"{name}.log", folder)
    if re.search(r"(?m)^(FATAL|ERROR)", text):
        raise ModelError(f"the model stopped: see {folder / name}.log")
    return text


def model_curves(folder, params_path):
    """Writes model_curves.txt, the model's static output of every mode from 0 to 320 mV, and checks its shape."""
    path = folder / "model_curves.txt"
    model_run(folder, params_path, [f"+curves={path}"], "curves")
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    if len(rows) != 322 or any(len(row) != 1 + MODES for row in rows):
        raise ModelError(f"{path} is not a header and 321 rows of {1 + MODES} columns")
    return path


def model_point(folder, params_path, mode, amplitude, name):
    text = model_run(folder, params_path, [f"+point_mode={mode}", f"+point_amplitude={amplitude:.9g}"], name)
    found = re.findall(r"(?m)^\s*point0?_out_v\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ModelError(f"the model printed {len(found)} outputs for one point")
    return number(found[0], "point_out_v")


# COMMAND

def block_parameters(folder, header, netlist, corner, sample):
    """Runs the block deck and writes the model's parameter file; returns its path, the parameters and extras."""
    blocks = spice("model_blocks.sp", folder, header, netlist, "blocks")
    mirror = read_columns(folder / "mirror.txt", ["i-sweep", "v(out)"])
    pole = read_columns(folder / "pole.txt", ["frequency", "vm(out)"])
    settle = read_columns(folder / "settle.txt", ["time", "v(out)", "vgs"])
    params, extras = parameters(blocks, mirror, pole, settle)
    params_path = folder / "model_params.txt"
    write_parameters(params_path, params, corner, sample or 0)
    return params_path, params, extras


def signoff_environment():
    """The run folder, header, netlist, corner and sample that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_SEED", ""))
    except KeyError as error:
        raise ModelError(f"{error} is not set")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    only_parameters = argv == ["--parameters"]
    if argv and not only_parameters:
        print(f"model: unknown arguments {argv}", file=sys.stderr)
        return 1
    try:
        folder, header, netlist, corner, sample = signoff_environment()
        params_path, params, extras = block_parameters(folder, header, netlist, corner, sample)
        if only_parameters:
            return 0

        edges = parse_edges(model_run(folder, params_path, ["+sweep"], "sweep"))
        model_curves(folder, params_path)
        overlap, low, high = window_figures(edges)
        print(f"v0_v = {extras['v0_v']:.6g}")
        for name in ("n_vt_v", "n_vt_rf_v", "k", "dibl", "drain_share", "tau_out_ns", "tau_bias_ns", "wake_ns",
                     "trip_lo_v", "trip_hi_v", "delay_lo_ns", "delay_hi_ns", "sat_v"):
            print(f"{name} = {params[name]:.6g}")
        print(f"step_mv = {1e3 * params['dv7_v'] / 7:.3f}")
        for mode in range(MODES):
            print(f"edge_lo_m{mode}_mv = {1e3 * edges[mode][0]:.2f}")
            print(f"edge_hi_m{mode}_mv = {1e3 * edges[mode][1]:.2f}")
        print(f"overlap_mv = {1e3 * overlap:.2f}")
        print(f"low_mv = {1e3 * low:.2f}")
        print(f"high_mv = {1e3 * high:.2f}")

        # The carrier runs belong to the corners alone, since the agreement rows have no samples.
        if not sample:
            middle = 0.5 * (edges[KNOWN_MODE][0] + edges[KNOWN_MODE][1])
            top = edges[TOP_MODE][1]
            share = extras["port_share"]
            log = spice("model_carrier.sp", folder, header, netlist, "carrier",
                        [("amp_mid", middle / share), ("amp_top", top / share)])
            points = parse_points(log)
            for name, (mode, out, before, rf_rms) in points.items():
                if abs(out - before) > 0.005:
                    raise ModelError(f"the {name} point is still moving: {before:.4f} then {out:.4f} V")
                amplitude = math.sqrt(2.0) * rf_rms
                predicted = model_point(folder, params_path, mode, amplitude, f"point_{name}")
                print(f"{name}_amplitude_mv = {1e3 * amplitude:.2f}")
                print(f"{name}_transistor_v = {out:.4f}")
                print(f"{name}_model_v = {predicted:.4f}")
                key = "agree_mv" if name == "mid" else "agree_top_mv"
                print(f"{key} = {1e3 * abs(predicted - out):.2f}")
    except (ModelError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
