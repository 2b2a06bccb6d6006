import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bist  # noqa: E402
from model_law import bessel_i0, compressed, read_params, static_out  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_test_params.txt"
LEVELS_MV = (30.0, 45.0, 60.0)
GAIN_DB = 12.0


# STATIC LAW

def invert(params, mode, volts):
    low, high = 0.0, 1.0
    while high - low > 1e-11:
        middle = 0.5 * (low + high)
        if static_out(params, mode, middle) > volts:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# THE TESTER, IN PYTHON
# A 10-bit read-out of 1.2 V, the middle of the code, and the typical law with its output at no carrier
# scaled to the one read in the same mode

def adc(volts):
    lsb = 1.2 / 1024
    return (min(max(math.floor(volts / lsb), 0), 1023) + 0.5) * lsb


def calibrated(typical, corner, mode, amplitude):
    """The tester's estimate of amplitude in mode, from readings of the corner's law."""
    low, high = 0.0, 10.0
    base = adc(static_out(corner, mode, 0.0))
    while high - low > 1e-13:
        middle = 0.5 * (low + high)
        if compressed(typical, middle) > base:
            high = middle
        else:
            low = middle
    linear = 0.5 * (low + high)
    read = adc(static_out(corner, mode, amplitude))
    drive = typical["k"] * (1.0 + typical["dibl"] * typical["drain_share"]) / typical["n_vt_rf_v"]
    exponent = typical["n_vt_rf_v"] / typical["n_vt_v"]
    low, high = 0.0, 1.0
    while high - low > 1e-11:
        middle = 0.5 * (low + high)
        if compressed(typical, linear * bessel_i0(drive * middle) ** exponent) > read:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def expected_errors(typical, corner, found, gain_db=GAIN_DB, levels=LEVELS_MV):
    errors = []
    for level, mode_in, mode_out in zip(levels, level_figures(found, "mode_in"), level_figures(found, "mode_out")):
        amplitude = 1e-3 * level
        estimate_in = calibrated(typical, corner, int(mode_in), amplitude)
        estimate_out = calibrated(typical, corner, int(mode_out), amplitude * 10 ** (gain_db / 20))
        errors.append(20 * math.log10(estimate_out / estimate_in) - gain_db)
    return errors


# RUNS

def changed(folder, name, changes):
    """A copy of the test parameter file with some values replaced."""
    lines = []
    for line in PARAMS.read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            line = f"{words[0]} {changes[words[0]]:.9g}" if changes[words[0]] is not None else ""
        lines.append(line)
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, params_path, typical_path=PARAMS, levels=LEVELS_MV, gain_db=GAIN_DB):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed, so the bench cannot be tested"
    arguments = [f"+gain_db={gain_db}"] + [f"+level{i}_mv={level}" for i, level in enumerate(levels, 1)]
    return bist.simulate(folder, params_path, typical_path, arguments)


def level_figures(found, name):
    return [found[f"level{level}_{name}"] for level in range(1, bist.LEVELS + 1)]


# KNOWN ANSWERS

@pytest.mark.parametrize("gain_db", [12.0, 6.0])
def test_same_law_predicts_gain(tmp_path, gain_db):
    found = run(tmp_path, PARAMS, gain_db=gain_db)
    params = read_params(PARAMS)
    assert found["gain_db"] == gain_db
    assert level_figures(found, "error_db") == pytest.approx(expected_errors(params, params, found, gain_db), abs=2e-3)
    assert found["gain_error_db"] < 0.25
    for gain, own in zip(level_figures(found, "gain_db"), level_figures(found, "own_error_db")):
        assert own == pytest.approx(0.0, abs=0.06)
    for level, estimate in zip(LEVELS_MV, level_figures(found, "estimate_in_mv")):
        assert estimate == pytest.approx(level, rel=0.03)


def test_higher_k_reads_every_amplitude_high_alike(tmp_path):
    # The law sees k only in the product k * amplitude, so a corner with k 5%
    # higher reads every amplitude 5% high in any mode, and the ratio holds.
    params = read_params(PARAMS)
    corner_path = changed(tmp_path, "bist_k_high.txt", {"k": 1.05 * params["k"]})
    found = run(tmp_path, corner_path)
    corner = read_params(corner_path)
    assert level_figures(found, "error_db") == pytest.approx(expected_errors(params, corner, found), abs=2e-3)
    assert found["own_gain_error_db"] < 0.06
    for level, estimate in zip(LEVELS_MV, level_figures(found, "estimate_in_mv")):
        assert estimate == pytest.approx(1.05 * level, rel=0.03)


def test_higher_mode0_floor_is_calibrated_out(tmp_path):
    # Only mode 0 sees base0, and only the input detector sits there. Read
    # uncalibrated, its amplitude would read high and the gain 0.3 dB low or
    # more; the reading with the carrier off takes that out.
    typical = read_params(PARAMS)
    corner_path = changed(tmp_path, "bist_floor_high.txt", {"base0_v": 1.1 * typical["base0_v"]})
    corner = read_params(corner_path)
    found = run(tmp_path, corner_path)
    assert level_figures(found, "mode_in") == [0, 0, 0]
    uncalibrated = [20 * math.log10(1e-3 * level / invert(typical, 0, static_out(corner, 0, 1e-3 * level)))
                    for level in LEVELS_MV]
    assert all(error < -0.3 for error in uncalibrated)
    errors = level_figures(found, "error_db")
    assert errors == pytest.approx(expected_errors(typical, corner, found), abs=2e-3)
    assert max(abs(error) for error in errors) < 0.25


# WORST LEVEL

def test_worst_picked_in_both_orders():
    assert bist.worst([0.1, -0.3]) == -0.3
    assert bist.worst([-0.3, 0.1]) == -0.3
    assert bist.worst([0.4, -0.3]) == 0.4
    assert bist.worst([-0.3, 0.4]) == 0.4


def test_testbench_picks_worst_in_both_orders(tmp_path):
    typical = read_params(PARAMS)
    corner = changed(tmp_path, "bist_floor_high.txt", {"base0_v": 1.1 * typical["base0_v"]})
    forward = run(tmp_path, corner, levels=LEVELS_MV)
    backward = run(tmp_path, corner, levels=LEVELS_MV[::-1])
    errors = level_figures(forward, "error_db")
    assert len({round(error, 2) for error in errors}) == len(errors)
    assert level_figures(backward, "error_db") == errors[::-1]
    assert forward["gain_error_db"] == backward["gain_error_db"] == max(abs(error) for error in errors)


def test_worst_figure_that_disagrees_fails():
    found = {f"level{level}_{name}": 0.1 * level for level in (1, 2, 3)
             for name in ("error_db", "own_error_db")}
    found.update(gain_error_db=0.3, own_gain_error_db=0.3)
    bist.check_worst(found)
    found["gain_error_db"] = 0.2
    with pytest.raises(bist.BistError):
        bist.check_worst(found)


# BAD INPUTS

def figure_text(**replaced):
    values = {name: f"{0.5 + 0.01 * index:.4f}" for index, name in enumerate(bist.FIGURES)}
    values.update(replaced)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_figures_read_back():
    found = bist.parse_figures(figure_text() + "level1_gain = 3\nbist: note\n")
    assert sorted(found) == sorted(bist.FIGURES)
    assert found["gain_db"] == 0.5
    assert found["level1_input_mv"] == pytest.approx(0.51)


@pytest.mark.parametrize("text", [
    figure_text(level2_gain_db=None),
    figure_text(gain_error_db=None),
    figure_text(level2_read_in_v="0.4461 V"),
    figure_text() + "level3_error_db = 0.1\n",
    figure_text(level1_error_db="x"),
    figure_text(level1_error_db="nan"),
    "",
])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(bist.BistError):
        bist.parse_figures(text)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(bist.BistError, match="no parameter file"):
        run(tmp_path, tmp_path / "absent.txt")
    with pytest.raises(bist.BistError, match="no typical parameter file"):
        run(tmp_path, PARAMS, typical_path=tmp_path / "absent.txt")


def test_refused_parameter_file_fails(tmp_path):
    corner = changed(tmp_path, "bist_no_k.txt", {"k": None})
    with pytest.raises(bist.BistError, match="missing k"):
        run(tmp_path, corner)


def test_reading_at_the_carrierless_output_fails(tmp_path):
    # 0.1 mV raises the output by less than one code of the read-out
    with pytest.raises(bist.BistError, match="at or below the output with no carrier"):
        run(tmp_path, PARAMS, levels=(0.1, 45.0, 60.0))


def test_search_without_valid_mode_fails(tmp_path):
    with pytest.raises(bist.BistError, match="no valid mode"):
        run(tmp_path, PARAMS, levels=(30.0, 45.0, 200.0))


def test_command_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bist.main() == 1
