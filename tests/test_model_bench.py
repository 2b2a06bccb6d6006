import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402


# BIAS POINTS FROM A KNOWN LAW
# ln(out) = (vgs + dibl * vds) / n_vt_rf + c, with vds falling by cascode_slope per unit of ln(out)

def bias_text(n_vt_rf=0.036, dibl=0.07, cascode_slope=0.033, step=0.0224, vds_shift=0.04):
    lines = []
    for mode, cascode in [(m, 0) for m in range(8)] + [(7, 1), (7, -1)]:
        vgs = 0.294 - step * mode - 0.003 * cascode
        shift = vds_shift * cascode
        # solve ln(out) = (vgs + dibl * (a - s ln(out) + shift)) / n_vt_rf + c for ln(out)
        constant = math.log(0.3) - 0.294 / n_vt_rf
        log_out = ((vgs + dibl * (0.4 + shift)) / n_vt_rf + constant) / (1 + dibl * cascode_slope / n_vt_rf)
        vds = 0.4 + shift - cascode_slope * log_out
        lines.append(f"bias mode {mode} cascode {cascode} out {math.exp(log_out):.12g} vgs {vgs:.12g} vds {vds:.12g}")
    lines += ["trip lo 0.2 0.202 hi 0.85 0.848", "delay lo 1e-08 1.2e-08 hi 2e-08 1.5e-08",
              "coupling 0.85 port 1.003 drain 0.36 0.01"]
    return "\n".join(lines) + "\n"


def test_slopes_known_answer():
    bias, trip, delay, coupling = model.parse_blocks(bias_text())
    slopes = model.fit_slopes(bias)
    assert slopes["n_vt_rf_v"] == pytest.approx(0.036, rel=1e-6)
    assert slopes["dibl"] == pytest.approx(0.07, rel=1e-6)
    # the mode steps see the slope raised by the drain's share
    assert slopes["n_vt_v"] == pytest.approx(0.036 + 0.07 * 0.033, rel=1e-6)
    assert slopes["drops"][3] == pytest.approx(3 * 0.0224, rel=1e-9)
    assert trip == [0.2, 0.202, 0.85, 0.848]
    assert coupling[2] == 0.36


def test_slopes_factor_of_two():
    slopes = model.fit_slopes(model.parse_blocks(bias_text(n_vt_rf=0.072, dibl=0.0))[0])
    assert slopes["n_vt_rf_v"] == pytest.approx(0.072, rel=1e-6)
    assert slopes["n_vt_v"] == pytest.approx(0.072, rel=1e-6)
    assert slopes["dibl"] == pytest.approx(0.0, abs=1e-6)


def test_output_falling_with_gate_fails():
    text = bias_text().replace("cascode 0 out", "cascode 0 out -")
    with pytest.raises(model.ModelError):
        model.parse_blocks(text)


@pytest.mark.parametrize("cut", ["bias mode 4 cascode 0", "bias mode 7 cascode -1", "trip lo", "delay lo", "coupling"])
def test_missing_block_line_fails(cut):
    text = "\n".join(line for line in bias_text().splitlines() if not line.startswith(cut))
    with pytest.raises(model.ModelError):
        model.parse_blocks(text)


def test_garbled_and_repeated_block_lines_fail():
    with pytest.raises(model.ModelError):
        model.parse_blocks(bias_text().replace("trip lo 0.2 0.202", "trip lo 0.2 x"))
    with pytest.raises(model.ModelError):
        model.parse_blocks(bias_text().replace("coupling 0.85 port 1.003 drain 0.36 0.01", "coupling 0.85 port 1.003"))
    with pytest.raises(model.ModelError):
        model.parse_blocks(bias_text() + "bias mode 3 cascode 0 out 0.1 vgs 0.2 vds 0.3\n")
    with pytest.raises(model.ModelError):
        model.parse_blocks(bias_text().replace("vgs 0.294 ", "vgs nan ", 1))


# MIRROR

def test_mirror_known_answer():
    current = [i * 50e-9 for i in range(61)]
    gain = 5.2e5
    out = [model.compress(0.006 + gain * i, 1.25, 3.5) for i in current]
    fit = model.fit_mirror(current, out, ceiling=0.95)
    assert fit["sat_v"] == pytest.approx(1.25, rel=0.01)
    assert fit["sat_power"] == pytest.approx(3.5, rel=0.02)
    assert fit["mirror_error_v"] < 1e-3


def test_mirror_factor_of_two():
    current = [i * 50e-9 for i in range(61)]
    out = [model.compress(0.006 + 5.2e5 * i, 2.5, 3.5) for i in current]
    assert model.fit_mirror(current, out, ceiling=1.5)["sat_v"] == pytest.approx(2.5, rel=0.01)


def test_mirror_too_short_fails():
    current = [i * 50e-9 for i in range(10)]
    out = [0.006 + 5.2e5 * i for i in current]
    with pytest.raises(model.ModelError):
        model.fit_mirror(current, out, ceiling=0.95)


def test_expand_inverts_compress():
    for linear in (0.01, 0.3, 0.85, 1.1):
        assert model.expand(model.compress(linear, 1.3, 4.0), 1.3, 4.0) == pytest.approx(linear, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.expand(1.4, 1.3, 4.0)


# OUTPUT POLE, BIAS SETTLING, WAKE

def pole_sweep(tau):
    frequency = [1e5 * 10 ** (i / 40) for i in range(200)]
    magnitude = [5e5 / math.hypot(1.0, 2 * math.pi * f * tau) for f in frequency]
    return frequency, magnitude


@pytest.mark.parametrize("tau", [12e-9, 24e-9])
def test_output_pole_known_answer(tau):
    assert model.output_pole(*pole_sweep(tau)) == pytest.approx(tau, rel=0.005)


def test_output_pole_flat_fails():
    frequency, _ = pole_sweep(12e-9)
    with pytest.raises(model.ModelError):
        model.output_pole(frequency, [1.0] * len(frequency))


def settle_run(tau, move=1222e-9, end=2200e-9):
    time = [i * 1e-9 for i in range(int(end / 1e-9) + 1)]
    vgs = [0.294 if t < move else 0.137 + 0.157 * math.exp(-(t - move) / tau) for t in time]
    return time, vgs


@pytest.mark.parametrize("tau", [40e-9, 80e-9])
def test_bias_settling_known_answer(tau):
    time, vgs = settle_run(tau)
    assert model.bias_settling(time, vgs, 1222e-9, time[-1]) == pytest.approx(tau, rel=0.01)


def test_bias_settling_rising_move():
    time, vgs = settle_run(50e-9)
    rising = [0.5 - value for value in vgs]
    assert model.bias_settling(time, rising, 1222e-9, time[-1]) == pytest.approx(50e-9, rel=0.01)


def test_bias_settling_without_move_fails():
    time = [i * 1e-9 for i in range(2200)]
    with pytest.raises(model.ModelError):
        model.bias_settling(time, [0.3] * len(time), 1222e-9, time[-1])


def test_wake_known_answer():
    time = [i * 1e-9 for i in range(1300)]
    out = [0.0 if t < 122e-9 else 0.35 * (1 - math.exp(-(t - 122e-9) / 12e-9)) for t in time]
    # within 1% after 100 ns of delay and ln(100) time constants
    assert model.wake_time(time, out, 22e-9, 1220e-9) == pytest.approx(100e-9 + math.log(100) * 12e-9, abs=1.5e-9)


def test_wake_of_dead_output_fails():
    time = [i * 1e-9 for i in range(1300)]
    with pytest.raises(model.ModelError):
        model.wake_time(time, [0.001] * len(time), 22e-9, 1220e-9)


# WINDOW FIGURES

def nominal_edges():
    return {m: (0.0 if m == 0 else 0.025 + 0.03 * m, 0.1 + 0.03 * m) for m in range(8)}


def test_window_figures_known_answer():
    overlap, low, high = model.window_figures(nominal_edges())
    assert overlap == pytest.approx(0.045)
    assert low == 0.0
    assert high == pytest.approx(0.31)


@pytest.mark.parametrize("worst", [1, 5])
def test_window_figures_pick_the_worst_either_way(worst):
    edges = nominal_edges()
    low, high = edges[worst + 1]
    edges[worst + 1] = (low + 0.04, high)
    overlap, _, _ = model.window_figures(edges)
    assert overlap == pytest.approx(edges[worst][1] - edges[worst + 1][0])
    assert overlap == pytest.approx(0.005)


def test_window_figures_gap_is_negative():
    edges = nominal_edges()
    edges[4] = (edges[3][1] + 0.01, edges[4][1] + 0.05)
    assert model.window_figures(edges)[0] == pytest.approx(-0.01)


def test_window_figures_bad_input_fails():
    edges = nominal_edges()
    del edges[6]
    with pytest.raises(model.ModelError):
        model.window_figures(edges)
    edges = nominal_edges()
    edges[2] = (0.2, 0.1)
    with pytest.raises(model.ModelError):
        model.window_figures(edges)


def test_parse_edges():
    text = "".join(f"edge_lo_m{m}_mv = {10.0 * m}\nedge_hi_m{m}_mv = {10.0 * m + 50}\n" for m in range(8))
    edges = model.parse_edges(text)
    assert edges[3] == pytest.approx((0.03, 0.08))
    with pytest.raises(model.ModelError):
        model.parse_edges(text.replace("edge_hi_m5_mv", "edge_hi_m9_mv"))
    with pytest.raises(model.ModelError):
        model.parse_edges(text + "edge_lo_m2_mv = 1\n")


def test_parse_points():
    text = "point mid mode 3 out 0.43 before 0.429 rf_rms 0.106\npoint top mode 7 out 0.85 before 0.849 rf_rms 0.21\n"
    points = model.parse_points(text)
    assert points["top"] == (7, 0.85, 0.849, 0.21)
    with pytest.raises(model.ModelError):
        model.parse_points(text.splitlines()[0])


# PARAMETER FILE

def test_parameter_file_lists_every_name(tmp_path):
    params = {name: 1.0 + index for index, name in enumerate(model.NAMES)}
    path = tmp_path / "params.txt"
    model.write_parameters(path, params, "tt", 0)
    lines = path.read_text().splitlines()
    assert lines[0] == "corner tt"
    names = [line.split()[0] for line in lines[3:]]
    assert names == list(model.NAMES)
    assert float(lines[3].split()[1]) == 1.0


def test_command_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert model.main(["--sweep"]) == 1
