import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CARRIER = 2.4e9
STEP = 20e-12


# SYNTHETIC RUNS

def law(amplitude, low, high):
    """Output that reads 0.2 V at low and 0.85 V at high, linear between."""
    return 0.2 + 0.65 * (amplitude - low) / (high - low)


def ramp_run(windows, span=0.06, settle=40e-9, ramp=60e-9, lag=0.0):
    time, out, rf, mode = [], [], [], []
    t = 0.0
    for key, (low, high) in enumerate(windows):
        start_amp = max(low - span, 0.0)
        peak_amp = high + span
        segment = 0.0
        length = settle + 2 * ramp
        while segment < length:
            if segment < settle:
                amp = start_amp
            elif segment < settle + ramp:
                amp = start_amp + (peak_amp - start_amp) * (segment - settle) / ramp
            else:
                amp = peak_amp - (peak_amp - start_amp) * (segment - settle - ramp) / ramp
            seen = amp - lag if segment < settle + ramp else amp + lag
            time.append(t)
            rf.append(amp * math.sin(2 * math.pi * CARRIER * t))
            out.append(law(seen, low, high))
            mode.append(float(key))
            t += STEP
            segment += STEP
    return time, out, rf, mode


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# KNOWN ANSWERS

def test_windows_and_overlap_known():
    windows = [(0.000, 0.090), (0.060, 0.120), (0.100, 0.170)]
    time, out, rf, mode = ramp_run(windows)
    found, overlap, low, high = measure.transfer(time, out, rf, mode, CARRIER, 20e-9)
    assert found[1][0] == pytest.approx(0.060, abs=1.5e-3)
    assert found[2][1] == pytest.approx(0.170, abs=1.5e-3)
    assert overlap == pytest.approx(0.020, abs=2e-3)
    assert high == pytest.approx(0.170, abs=1.5e-3)


def test_lag_cancels_between_ramps():
    windows = [(0.030, 0.090), (0.070, 0.140)]
    time, out, rf, mode = ramp_run(windows, lag=0.010)
    found, overlap, low, high = measure.transfer(time, out, rf, mode, CARRIER, 20e-9)
    assert found[1][0] == pytest.approx(0.070, abs=1.5e-3)
    assert overlap == pytest.approx(0.020, abs=2e-3)


def test_output_above_window_floor_reads_lowest_amplitude():
    time, out, rf, mode = ramp_run([(0.000, 0.090), (0.060, 0.120)], span=0.01)
    out = [max(value, 0.3) if key == 0 else value for value, key in zip(out, mode)]
    found, overlap, low, high = measure.transfer(time, out, rf, mode, CARRIER, 20e-9)
    assert low == pytest.approx(0.0, abs=1e-3)


def test_worst_overlap_in_either_order():
    first_small = [(0.0, 0.070), (0.065, 0.150), (0.100, 0.200)]
    last_small = [(0.0, 0.100), (0.060, 0.150), (0.145, 0.200)]
    for windows in (first_small, last_small):
        time, out, rf, mode = ramp_run(windows)
        _, overlap, _, _ = measure.transfer(time, out, rf, mode, CARRIER, 20e-9)
        assert overlap == pytest.approx(0.005, abs=2e-3)


def test_chord_slope_known_and_sign():
    time, out, rf, mode = ramp_run([(0.100, 0.165)])
    slope, a_low, a_high = measure.chord(time, out, rf, CARRIER, 20e-9)
    assert slope == pytest.approx(10.0, rel=0.03)
    falling = [1.05 - value for value in out]
    with pytest.raises(measure.MeasureError):
        measure.chord(time, falling, rf, CARRIER, 20e-9)


# BAD INPUT

def test_window_not_reached_fails():
    time, out, rf, mode = ramp_run([(0.0, 0.09), (0.06, 0.12)])
    out = [min(value, 0.5) for value in out]
    with pytest.raises(measure.MeasureError):
        measure.transfer(time, out, rf, mode, CARRIER, 20e-9)


def test_missing_column_fails(tmp_path):
    time, out, rf, mode = ramp_run([(0.0, 0.09), (0.06, 0.12)])
    path = tmp_path / "run.txt"
    write(path, ["time", "v(out)", "v(rf)"], [time, out, rf])
    assert measure.main(["transfer", str(path), "--carrier", "2.4e9", "--settle", "20e-9"]) == 1


def test_garbled_line_fails(tmp_path):
    time, out, rf, mode = ramp_run([(0.0, 0.09), (0.06, 0.12)])
    path = tmp_path / "run.txt"
    write(path, ["time", "v(out)", "v(rf)", "v(mode)"], [time, out, rf, mode])
    with open(path, "a") as handle:
        handle.write("1e-6 0.3 nan 1\n")
    assert measure.main(["transfer", str(path), "--carrier", "2.4e9", "--settle", "20e-9"]) == 1


def test_missing_file_fails(tmp_path):
    assert measure.main(["slope", str(tmp_path / "none.txt"), "--carrier", "4e9", "--settle", "1e-8"]) == 1


def test_command_prints_figures(tmp_path, capsys):
    time, out, rf, mode = ramp_run([(0.0, 0.09), (0.06, 0.12)])
    path = tmp_path / "run.txt"
    write(path, ["time", "v(out)", "v(rf)", "v(mode)"], [time, out, rf, mode])
    assert measure.main(["transfer", str(path), "--carrier", "2.4e9", "--settle", "20e-9"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["overlap_mv"]) == pytest.approx(30.0, abs=1.0)
    assert float(figures["high_mv"]) == pytest.approx(120.0, abs=1.0)


# WAKE-UP

def wake_run(tau, final=0.5, release=100e-9, stop=1.6e-6, ripple=0.002):
    time, out = [], []
    t = 0.0
    while t <= stop:
        settled = final * (1 - math.exp(-(t - release) / tau)) if t > release else 0.0
        time.append(t)
        out.append(settled + ripple * math.sin(2 * math.pi * CARRIER * t))
        t += STEP
    return time, out


def test_wake_known_time_constant():
    time, out = wake_run(50e-9)
    delay, final = measure.wake(time, out, 100e-9, CARRIER)
    assert final == pytest.approx(0.5, rel=1e-3)
    assert delay == pytest.approx(50e-9 * math.log(100), rel=0.03)


def test_wake_worst_of_two_runs_in_either_order(tmp_path, capsys):
    paths = []
    for tau in (40e-9, 120e-9):
        time, out = wake_run(tau)
        path = tmp_path / f"w{len(paths)}.txt"
        write(path, ["time", "v(out)"], [time, out])
        paths.append(str(path))
    for order in (paths, paths[::-1]):
        assert measure.main(["wake", *order, "--carrier", "2.4e9", "--release", "100e-9"]) == 0
        printed = capsys.readouterr().out
        figures = dict(line.split(" = ") for line in printed.splitlines())
        assert float(figures["wake_ns"]) == pytest.approx(120 * math.log(100), rel=0.03)


def test_wake_unsettled_run_fails():
    time, out = wake_run(600e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake(time, out, 100e-9, CARRIER)


def test_wake_dead_output_fails():
    time, out = wake_run(50e-9, final=0.0)
    with pytest.raises(measure.MeasureError):
        measure.wake(time, out, 100e-9, CARRIER)


# MODE SEARCH

def loop_run(valid_at, period=250e-9, stop=4e-6, step=1e-9):
    """Clock of the given period, valid high over the given (start, end) spans."""
    time, clock, valid = [], [], []
    t = 0.0
    while t <= stop:
        phase = (t % period) / period
        time.append(t)
        clock.append(1.2 if phase < 0.5 else 0.0)
        valid.append(1.2 if any(a <= t < b for a, b in valid_at) else 0.0)
        t += step
    return time, clock, valid


def test_decisions_counted_to_held_valid():
    # steps at 1.01 us and 2.51 us; valid rises after 3 and then 2 clock edges
    time, clock, valid = loop_run([(1.76e-6, 2.51e-6), (3.01e-6, 4.1e-6)])
    counts = measure.decisions(time, clock, valid, [1.01e-6, 2.51e-6], 0.6)
    assert counts == [3, 2]


def test_valid_that_drops_is_not_held():
    time, clock, valid = loop_run([(1.26e-6, 1.51e-6), (2.01e-6, 4.1e-6)])
    counts = measure.decisions(time, clock, valid, [1.01e-6], 0.6)
    assert counts == [4]


def test_step_without_valid_is_a_miss_and_worst_taken(tmp_path, capsys):
    time, clock, valid = loop_run([(1.76e-6, 2.51e-6)])
    path = tmp_path / "loop.txt"
    write(path, ["time", "v(clk)", "v(valid)"], [time, clock, valid])
    assert measure.main(["loop", str(path), "--steps", "1.01e-6", "2.51e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["misses"] == "1"
    assert figures["decisions"] == "3"
    time, clock, valid = loop_run([(1.26e-6, 2.51e-6), (3.76e-6, 4.1e-6)])
    write(path, ["time", "v(clk)", "v(valid)"], [time, clock, valid])
    assert measure.main(["loop", str(path), "--steps", "1.01e-6", "2.51e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["misses"] == "0"
    assert figures["decisions"] == "5"


def test_loop_without_steps_fails(tmp_path):
    time, clock, valid = loop_run([(1.76e-6, 2.51e-6)])
    path = tmp_path / "loop.txt"
    write(path, ["time", "v(clk)", "v(valid)"], [time, clock, valid])
    assert measure.main(["loop", str(path)]) == 1
    assert measure.main(["loop", str(path), "--steps", "9e-6"]) == 1


def test_wake_events_are_checked_but_not_counted(tmp_path, capsys):
    # wake at 0.11 us with valid after 7 edges, step at 2.26 us with valid after 2
    time, clock, valid = loop_run([(1.76e-6, 2.26e-6), (2.76e-6, 4.1e-6)])
    path = tmp_path / "loop.txt"
    write(path, ["time", "v(clk)", "v(valid)"], [time, clock, valid])
    assert measure.main(["loop", str(path), "--steps", "2.26e-6", "--wakes", "0.11e-6", "--blank", "5"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["wake0_decisions"] == "7"
    assert figures["wake_search_decisions"] == "2"
    assert figures["decisions"] == "2"
    assert figures["misses"] == "0"


def test_stop_ends_the_window_of_a_step():
    # valid holds from 1.76 us until power-down at 2.51 us, then drops
    time, clock, valid = loop_run([(1.76e-6, 2.51e-6)])
    assert measure.decisions(time, clock, valid, [1.01e-6], 0.6) == [None]
    assert measure.decisions(time, clock, valid, [1.01e-6], 0.6, stops=[2.51e-6]) == [3]


def test_release_valid_only_on_the_first_decision(tmp_path, capsys):
    # release at 0.11 us: valid after 6 edges is the first decision, after 7 it is not
    path = tmp_path / "loop.txt"
    arguments = ["loop", str(path), "--steps", "2.26e-6", "--wakes", "0.11e-6", "--holds", "0.11e-6", "--blank", "5"]
    for valid_from, expected in ((1.51e-6, "1"), (1.76e-6, "0")):
        time, clock, valid = loop_run([(valid_from, 2.26e-6), (2.76e-6, 4.1e-6)])
        write(path, ["time", "v(clk)", "v(valid)"], [time, clock, valid])
        assert measure.main(arguments) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert figures["release_valid"] == expected


def test_release_without_valid_is_not_kept(tmp_path, capsys):
    time, clock, valid = loop_run([(2.76e-6, 4.1e-6)])
    path = tmp_path / "loop.txt"
    write(path, ["time", "v(clk)", "v(valid)"], [time, clock, valid])
    arguments = ["loop", str(path), "--steps", "2.26e-6", "--wakes", "0.11e-6", "--holds", "0.11e-6", "--blank", "5"]
    assert measure.main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["release_valid"] == "0"
    assert figures["wake_search_decisions"] == "-1"


def test_holds_need_blank_and_a_wake(tmp_path):
    time, clock, valid = loop_run([(1.51e-6, 2.26e-6), (2.76e-6, 4.1e-6)])
    path = tmp_path / "loop.txt"
    write(path, ["time", "v(clk)", "v(valid)"], [time, clock, valid])
    assert measure.main(["loop", str(path), "--steps", "2.26e-6", "--wakes", "0.11e-6", "--holds", "0.11e-6"]) == 1
    assert measure.main(["loop", str(path), "--steps", "2.26e-6", "--holds", "0.11e-6", "--blank", "5"]) == 1


# KEEPER

NS = 1e-9


class KeeperRun:
    """Digital traces on a 0.1 ns grid: levels at 0 or 1, events given in ns."""

    def __init__(self, end_ns=400.0):
        self.time = [k * 0.1 * NS for k in range(int(end_ns * 10) + 1)]
        count = len(self.time)
        self.pd = [0.0] * count
        self.rst_n = [1.0] * count
        self.mode = [0] * count
        self.kept = [0] * count
        self.ready = [1.0] * count
        self.enable = [1.0] * count
        self.clock_ctrl = [0.0] * count

    def index(self, at_ns):
        return int(round(at_ns * 10))

    def set(self, trace, from_ns, value, to_ns=None):
        end = len(self.time) if to_ns is None else self.index(to_ns)
        for i in range(self.index(from_ns), end):
            trace[i] = value

    def move(self, edge_ns, new_mode, margin_ns):
        """Enable falls at the edge, clk_ctrl rises 0.1 ns later, the mode moves margin_ns after the enable."""
        self.set(self.enable, edge_ns, 0.0, edge_ns + 125.0)
        self.set(self.clock_ctrl, edge_ns + 0.1, 1.0, edge_ns + 125.0)
        self.set(self.mode, edge_ns + margin_ns, new_mode)

    def figures(self):
        return measure.keeper(self.time, self.pd, self.rst_n, self.mode, self.kept, self.ready,
                              self.enable, self.clock_ctrl, 0.5)


def held_run(kept_value, margins=(0.3, 0.7)):
    """Mode 0 at power-up, moves to 3 and then 4, pd in the high phase after the second move, release, ready."""
    run = KeeperRun()
    run.set(run.ready, 0.0, 0.0, 20.0)
    run.move(50.0, 3, margins[0])
    run.set(run.kept, 176.0, 3)
    run.move(200.0, 4, margins[1])
    run.set(run.pd, 210.0, 1.0, 260.0)
    run.set(run.ready, 212.0, 0.0, 350.0)
    run.set(run.kept, 210.0, kept_value)
    run.set(run.mode, 213.0, 0)
    run.set(run.mode, 300.0, kept_value)
    return run


def test_keeper_holding_the_mode_before_the_move_is_no_error():
    keep_errors, reset_errors, margin, events, filtered, moves, seen = held_run(3).figures()
    assert (keep_errors, reset_errors, events, filtered, moves) == (0, 0, 2, 0, 2)
    assert margin == pytest.approx(0.3 * NS, abs=0.06 * NS)
    assert seen == {3}


def test_keeper_holding_a_mix_of_two_modes_is_an_error():
    # 3 (011) to 4 (100) kept as 7 (111)
    assert held_run(7).figures()[0] == 1


def test_keeper_least_margin_in_either_order():
    assert held_run(3, (0.3, 0.7)).figures()[2] == pytest.approx(0.3 * NS, abs=0.06 * NS)
    assert held_run(3, (0.7, 0.3)).figures()[2] == pytest.approx(0.3 * NS, abs=0.06 * NS)


def test_keeper_load_of_another_mode_is_an_error():
    run = held_run(3)
    run.set(run.mode, 300.0, 5)
    assert run.figures()[0] == 1


def test_keeper_reset_must_clear_the_kept_mode():
    run = held_run(3)
    run.set(run.rst_n, 210.0, 0.0, 230.0)
    run.set(run.pd, 0.0, 0.0)
    assert run.figures()[1] == 1
    run.set(run.kept, 210.0, 0)
    run.set(run.mode, 300.0, 0)
    assert run.figures()[:2] == (0, 0)


def test_keeper_needs_ready_after_every_event():
    run = held_run(3)
    run.set(run.ready, 212.0, 0.0)
    with pytest.raises(measure.MeasureError):
        run.figures()


def test_keeper_counts_a_filtered_pulse_apart():
    run = held_run(3)
    run.set(run.pd, 100.0, 1.0, 100.5)
    figures = run.figures()
    assert figures[0] == 0 and figures[3:5] == (3, 1)


def test_keeper_mode_before_ignores_the_load():
    # mode 4 before the power-down, cleared and loaded as 3: pd with no move since keeps only 3
    run = held_run(3)
    run.set(run.pd, 380.0, 1.0, 385.0)
    run.set(run.ready, 382.0, 0.0, 395.0)
    run.set(run.kept, 381.0, 4)
    run.set(run.mode, 383.0, 0)
    run.set(run.mode, 390.0, 4)
    assert run.figures()[0] == 1


def test_keeper_needs_a_move():
    run = KeeperRun()
    run.set(run.ready, 0.0, 0.0, 20.0)
    with pytest.raises(measure.MeasureError):
        run.figures()


def test_keeper_command_fails_on_a_missing_or_garbled_file(tmp_path):
    assert measure.main(["keeper", str(tmp_path / "absent.txt")]) == 1
    garbled = tmp_path / "keeper.txt"
    garbled.write_text("time v(pd)\n0 zero\n")
    assert measure.main(["keeper", str(garbled)]) == 1


def test_steady_drops_an_instant_between_two_modes():
    time = [k * 0.01e-9 for k in range(400)]
    codes = [2] * 100 + [0] * 3 + [5] * 297
    assert measure.steady(time, codes) == [2] * 100 + [5] * 300
    # a value held for 2 ns is a mode of its own
    codes = [2] * 100 + [0] * 200 + [5] * 100
    assert measure.steady(time, codes) == codes


def test_keeper_ignores_the_instant_code_of_a_multi_bit_move():
    run = held_run(3)
    # the move from 3 (011) to 4 (100) passes through 7 for 0.1 ns before it settles
    run.set(run.mode, 200.7, 7, 200.8)
    assert run.figures()[0] == 0
