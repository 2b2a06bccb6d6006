import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from model_law import read_params, static_out

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "misdet_model.sv"
SWEEP_BENCH = ROOT / "model" / "misdet_model_tb.sv"
DYNAMICS_BENCH = ROOT / "tests" / "cases" / "model_test_dynamics_tb.sv"
PARAMS = ROOT / "tests" / "cases" / "model_test_params.txt"

STEP_NS = 1.0   # the model's default step
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
EDGE = re.compile(r"^edge_(lo|hi)_m[0-7]_mv = ", re.MULTILINE)


# STATIC LAW

def crossing(params, mode, level):
    if static_out(params, mode, 0.0) >= level:
        return 0.0
    low, high = 0.0, 1.0
    while high - low > 1e-10:
        middle = 0.5 * (low + high)
        if static_out(params, mode, middle) > level:
            high = middle
        else:
            low = middle
    return high


def law_edges(params):
    edges = {}
    for mode in range(8):
        edges[f"edge_lo_m{mode}_mv"] = 1e3 * crossing(params, mode, params["trip_lo_v"])
        edges[f"edge_hi_m{mode}_mv"] = 1e3 * crossing(params, mode, params["trip_hi_v"])
    return edges


# RUNS

def write_params(path, changes=None, drop=(), extra=()):
    changes = changes or {}
    lines = []
    for line in PARAMS.read_text().splitlines():
        words = line.split()
        if words and words[0] in drop:
            continue
        if words and words[0] in changes:
            line = f"{words[0]} {changes[words[0]]}"
        lines.append(line)
    lines.extend(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed, so the model cannot be tested"
    folder = tmp_path_factory.mktemp("model")
    images = {}
    for name, bench, top in (("sweep", SWEEP_BENCH, "misdet_model_tb"),
                             ("dynamics", DYNAMICS_BENCH, "model_test_dynamics_tb")):
        image = folder / f"{name}.vvp"
        result = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(MODEL), str(bench)],
            capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        assert "warning" not in (result.stdout + result.stderr).lower(), result.stderr
        images[name] = image
    return images


def run(image, *args):
    result = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True,
                            text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def run_ok(image, *args):
    status, text = run(image, *args)
    assert status == 0 and "FATAL" not in text, text
    return figures(text)


def sweep(build, params_path, *args):
    found = run_ok(build["sweep"], f"+misdet_params={params_path}", "+sweep", *args)
    edges = {name: value for name, value in found.items() if name.startswith("edge_")}
    assert len(edges) == 16, found
    return edges


@pytest.fixture(scope="module")
def base_edges(build):
    return sweep(build, PARAMS)


# KNOWN ANSWERS

def test_edges_follow_static_law(base_edges):
    expected = law_edges(read_params(PARAMS))
    for name, value in expected.items():
        assert base_edges[name] == pytest.approx(value, abs=0.1), name
    assert base_edges["edge_lo_m0_mv"] == 0.0
    assert base_edges["edge_lo_m1_mv"] > 10.0


def test_doubled_k_halves_edges(build, base_edges, tmp_path):
    params = read_params(PARAMS)
    path = write_params(tmp_path / "k.txt", {"k": 2 * params["k"]})
    edges = sweep(build, path)
    for name, value in base_edges.items():
        assert edges[name] == pytest.approx(value / 2, abs=0.2), name


def test_doubled_n_vt_follows_law(build, base_edges, tmp_path):
    params = read_params(PARAMS)
    path = write_params(tmp_path / "n_vt.txt", {"n_vt_v": 2 * params["n_vt_v"]})
    expected = law_edges(read_params(path))
    assert max(abs(expected[name] - base_edges[name]) for name in expected) > 20.0
    edges = sweep(build, path)
    for name, value in expected.items():
        assert edges[name] == pytest.approx(value, abs=0.1), name


def test_halved_ramp_moves_no_edge(build, base_edges):
    edges = sweep(build, PARAMS, "+ramp_uv_per_ns=25")
    for name, value in base_edges.items():
        assert edges[name] == pytest.approx(value, abs=0.05), name


def test_points_read_static_law(build):
    params = read_params(PARAMS)
    amplitudes = (0.0, 0.15, 0.2, 0.5)
    found = run_ok(build["sweep"], f"+misdet_params={PARAMS}", "+point_mode=3",
                   "+point_amplitude=" + ",".join(str(value) for value in amplitudes))
    assert len(found) == len(amplitudes), found
    for index, amplitude in enumerate(amplitudes):
        expected = static_out(params, 3, amplitude)
        assert found[f"point{index}_out_v"] == pytest.approx(expected, rel=1e-6, abs=1e-9)
    assert found["point3_out_v"] <= params["sat_v"]


# DYNAMICS

@pytest.fixture(scope="module")
def slow_bias(build):
    return run_ok(build["dynamics"], f"+misdet_params={PARAMS}")


@pytest.fixture(scope="module")
def fast_bias(build, tmp_path_factory):
    path = write_params(tmp_path_factory.mktemp("fast") / "fast.txt", {"tau_bias_ns": 5})
    return run_ok(build["dynamics"], f"+misdet_params={path}")


def test_output_time_constant(slow_bias):
    tau = read_params(PARAMS)["tau_out_ns"]
    assert slow_bias["tau_63_ns"] == pytest.approx(tau, rel=0.05)


def test_comparator_delays(slow_bias):
    params = read_params(PARAMS)
    assert slow_bias["lo_delay_ns"] == pytest.approx(params["delay_lo_ns"], abs=STEP_NS)
    assert slow_bias["hi_delay_ns"] == pytest.approx(params["delay_hi_ns"], abs=STEP_NS)


def test_bias_settling_holds_hi_after_move(slow_bias, fast_bias):
    for found in (slow_bias, fast_bias):
        assert found["move_starts_above"] == 1
        assert found["move_hi_before"] == 1
        assert found["move_hi_settled"] == 0
    assert slow_bias["move_hi_after_120_ns"] == 1
    assert fast_bias["move_hi_after_120_ns"] == 0


def test_power_down_forces_outputs_low_at_once(slow_bias):
    assert slow_bias["pd_hi_before"] == 1
    assert slow_bias["pd_lo_before"] == 1
    assert slow_bias["pd_out_v"] == 0.0
    assert slow_bias["pd_hi"] == 0
    assert slow_bias["pd_lo"] == 0
    assert slow_bias["pd_lo_at_once"] == 0
    assert slow_bias["pd_out_at_once_v"] == 0.0


def test_output_held_through_wake(slow_bias):
    wake = read_params(PARAMS)["wake_ns"]
    assert wake <= slow_bias["wake_out_ns"] <= wake + STEP_NS


def test_idles_when_settled_and_wakes_on_inputs(slow_bias):
    assert slow_bias["idle_changes"] == 0
    assert slow_bias["amplitude_changes"] > 0
    assert slow_bias["mode_changes"] > 0


# BAD INPUTS

# changes, names left out, lines added, the name on the line that must be
# reported (None when no line applies), and the message
BAD_FILES = {
    "garbled": ({"tau_out_ns": "eleven"}, (), (), "tau_out_ns", "expected a name and a number"),
    "no_value": ({}, ("tau_out_ns",), ("tau_out_ns",), "tau_out_ns",
                 "expected a name and a number"),
    "trailing": ({"k": "0.82V"}, (), (), "k", "expected a name and a number"),
    "missing": ({}, ("wake_ns",), (), None, "missing wake_ns"),
    "repeated": ({}, (), ("k 0.9",), "k", "k repeated"),
    "unknown": ({}, (), ("gain 3",), "gain", "unknown name gain"),
    "negative_tau": ({"tau_bias_ns": -110}, (), (), "tau_bias_ns", "tau_bias_ns must be positive"),
    "zero_n_vt": ({"n_vt_v": 0}, (), (), "n_vt_v", "n_vt_v must be positive"),
    "negative_delay": ({"delay_lo_ns": -1}, (), (), "delay_lo_ns",
                       "delay_lo_ns must not be negative"),
    "trips_crossed": ({"trip_lo_v": 0.9}, (), (), "trip_lo_v",
                      "trip_lo_v must lie below trip_hi_v"),
}


def assert_refused(status, text, *needles):
    assert status != 0, text
    assert "FATAL" in text, text
    assert not EDGE.search(text), text
    for needle in needles:
        assert needle in text, text


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_parameter_file_is_refused(build, tmp_path, case):
    changes, drop, extra, name, message = BAD_FILES[case]
    path = write_params(tmp_path / f"{case}.txt", changes, drop, extra)
    status, text = run(build["sweep"], f"+misdet_params={path}", "+sweep")
    assert_refused(status, text, str(path), message)
    if name:
        lines = path.read_text().splitlines()
        number = max(index for index, line in enumerate(lines, 1) if line.split()[:1] == [name])
        assert f"line {number}:" in text, text


def test_missing_plusarg_is_refused(build):
    status, text = run(build["sweep"], "+sweep")
    assert_refused(status, text, "+misdet_params")


def test_missing_file_is_refused(build, tmp_path):
    path = tmp_path / "absent.txt"
    status, text = run(build["sweep"], f"+misdet_params={path}", "+sweep")
    assert_refused(status, text, str(path))


def test_garbled_point_is_refused(build):
    status, text = run(build["sweep"], f"+misdet_params={PARAMS}", "+point_mode=3",
                       "+point_amplitude=0.1,x")
    assert_refused(status, text, "cannot read 'x'")
    assert not figures(text)
