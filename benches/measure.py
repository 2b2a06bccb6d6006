#!/usr/bin/env python3
"""Figures of the detector benches: mode windows, chord slope and wake-up time."""
import argparse
import math
import sys

LOW_EDGE = 0.2
HIGH_EDGE = 0.85


class MeasureError(Exception):
    pass


# READING

def read_columns(path, names):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks column {', '.join(missing)}")
    index = [header.index(name) for name in names]
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(fields[i]) for i in index]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric")
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path} line {number} holds nan")
        for column, value in zip(columns, values):
            column.append(value)
    return columns


# ENVELOPE

def envelope(time, signal, period):
    """Peak amplitude from the RMS over the carrier period ending at each sample."""
    energy = [0.0]
    for i in range(1, len(time)):
        step = time[i] - time[i - 1]
        energy.append(energy[-1] + 0.5 * step * (signal[i] ** 2 + signal[i - 1] ** 2))
    result = []
    start = 0
    for i, now in enumerate(time):
        if now - period < time[0]:
            result.append(0.0)
            continue
        while time[start + 1] < now - period:
            start += 1
        # integral up to exactly one period back, interpolated inside the sample step
        fraction = (now - period - time[start]) / (time[start + 1] - time[start])
        before = energy[start] + fraction * (energy[start + 1] - energy[start])
        result.append(math.sqrt(max(2.0 * (energy[i] - before) / period, 0.0)))
    return result


def crossings(xs, ys, level, rising):
    """Values of x where y crosses level in the given direction, interpolated."""
    found = []
    for i in range(1, len(ys)):
        a, b = ys[i - 1], ys[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(xs[i - 1] + (level - a) * (xs[i] - xs[i - 1]) / (b - a))
    return found


def crossing(xs, ys, level, rising, pick_last=False):
    """First (or last) value of x where y crosses level; None when it never does."""
    found = crossings(xs, ys, level, rising)
    if not found:
        return None
    return found[-1] if pick_last else found[0]


# WINDOWS

def segments(time, mode):
    groups = {}
    for i, value in enumerate(mode):
        # rows on the edge between two modes belong to neither
        if abs(value - round(value)) < 0.05:
            groups.setdefault(int(round(value)), []).append(i)
    for key, rows in groups.items():
        if rows != list(range(rows[0], rows[-1] + 1)):
            raise MeasureError(f"mode {key} appears in more than one piece of the run")
    return dict(sorted(groups.items()))


def window(amplitude, out, settle, levels=(LOW_EDGE, HIGH_EDGE), floor_allowed=True):
    """Amplitudes where out enters and leaves the window, averaged over the up and down ramps."""
    rows = [i for i in range(len(amplitude)) if i >= settle]
    if len(rows) < 4:
        raise MeasureError("segment too short")
    peak = max(rows, key=lambda i: amplitude[i])
    up = rows[:rows.index(peak) + 1]
    down = rows[rows.index(peak):]
    if len(up) < 2 or len(down) < 2:
        raise MeasureError("segment has no up and down ramp")
    edges = []
    for level in levels:
        rising = crossing([amplitude[i] for i in up], [out[i] for i in up], level, True)
        falling = crossing([amplitude[i] for i in down], [out[i] for i in down], level, False, pick_last=True)
        if floor_allowed and level == levels[0]:
            # already inside the window at the lowest amplitude swept
            if out[up[0]] >= level:
                rising = amplitude[up[0]]
            if out[down[-1]] >= level:
                falling = amplitude[down[-1]]
        if rising is None or falling is None:
            raise MeasureError(f"output does not cross {level} V on both ramps")
        edges.append(0.5 * (rising + falling))
    return edges


def transfer(time, out, rf, mode, carrier, settle_time):
    amplitude = envelope(time, rf, 1.0 / carrier)
    windows = {}
    for key, rows in segments(time, mode).items():
        start = time[rows[0]]
        settle = next((k for k, i in enumerate(rows) if time[i] >= start + settle_time), len(rows))
        windows[key] = window([amplitude[i] for i in rows], [out[i] for i in rows], settle)
    keys = list(windows)
    if keys != list(range(len(keys))) or len(keys) < 2:
        raise MeasureError(f"modes found: {keys}")
    overlaps = [windows[m][1] - windows[m + 1][0] for m in keys[:-1]]
    return windows, min(overlaps), windows[keys[0]][0], windows[keys[-1]][1]


def chord(time, out, rf, carrier, settle_time, low=0.3, high=0.8):
    amplitude = envelope(time, rf, 1.0 / carrier)
    start = next(i for i, t in enumerate(time) if t >= time[0] + settle_time)
    a_low, a_high = window(amplitude, out, start, (low, high), floor_allowed=False)
    if a_high <= a_low:
        raise MeasureError("output does not rise with amplitude")
    return (high - low) / (a_high - a_low), a_low, a_high


# WAKE-UP

def smooth(time, signal, period):
    """Mean over the carrier period ending at each sample, so ripple does not count as unsettled."""
    area = [0.0]
    for i in range(1, len(time)):
        area.append(area[-1] + 0.5 * (time[i] - time[i - 1]) * (signal[i] + signal[i - 1]))
    result = []
    start = 0
    for i, now in enumerate(time):
        while start < i and time[start] < now - period:
            start += 1
        span = now - time[start]
        result.append((area[i] - area[start]) / span if span > 0 else signal[i])
    return result


def mean_between(time, signal, begin, end):
    rows = [i for i, t in enumerate(time) if begin <= t <= end]
    if len(rows) < 2:
        raise MeasureError(f"no samples between {begin} and {end}")
    area = sum(0.5 * (time[i] - time[i - 1]) * (signal[i] + signal[i - 1]) for i in rows[1:])
    return area / (time[rows[-1]] - time[rows[0]])


def wake(time, out, release, carrier, band=0.01, tail=100e-9):
    """Time from release until out stays within band of its final value."""
    if time[-1] - release < 4 * tail:
        raise MeasureError("run ends too soon after release")
    level = smooth(time, out, 1.0 / carrier)
    final = mean_between(time, level, time[-1] - tail, time[-1])
    before = mean_between(time, level, time[-1] - 2 * tail, time[-1] - tail)
    if final <= 0.05:
        raise MeasureError(f"final output {final:.4f} V is too low to judge 1%")
    if abs(before - final) > 0.25 * band * final:
        raise MeasureError("output is still moving at the end of the run")
    last = None
    for t, value in zip(time, level):
        if t >= release and abs(value - final) > band * final:
            last = t
    if last is None:
        return 0.0, final
    return last - release, final


# MODE SEARCH

def decisions(time, clock, valid, steps, level, stops=()):
    """Decisions (rising clock edges) from each step to a valid that holds until the next step or stop."""
    if not steps or any(b <= a for a, b in zip(steps, steps[1:])):
        raise MeasureError("steps must be given in increasing time")
    if max(list(steps) + list(stops)) >= time[-1]:
        raise MeasureError("the run ends before the last step")
    clock_edges = crossings(time, clock, level, True)
    if len(clock_edges) < 2:
        raise MeasureError("no clock in the run")
    counts = []
    for number, start in enumerate(steps):
        later = [t for t in list(steps) + list(stops) if t > start]
        end = min(later) if later else time[-1] + 1.0
        rows = [i for i, t in enumerate(time) if start <= t < end]
        held = None
        for i in rows:
            if valid[i] >= level:
                if held is None:
                    held = time[i]
            else:
                held = None
        if held is None:
            counts.append(None)
        else:
            counts.append(sum(1 for t in clock_edges if start < t <= held + 1e-12))
    return counts


# KEEPER

def code(rows, level):
    """Binary value of bit columns, most significant first, at each sample."""
    return [sum(1 << (len(bits) - 1 - k) for k, bit in enumerate(bits) if bit >= level) for bits in zip(*rows)]


def steady(time, values, hold=1e-9):
    """Codes with every value held for less than hold replaced by the value that follows it.

    The bits of a multi-bit move cross the threshold a few ps apart, so a move from 2 to 5 passes
    through 0 or 7 for an instant, which is no mode of the circuit."""
    runs = []
    for i, value in enumerate(values):
        if runs and runs[-1][0] == value:
            runs[-1][2] = i
        else:
            runs.append([value, i, i])
    result = list(values)
    for number in range(len(runs) - 2, 0, -1):
        value, first, last = runs[number]
        end = time[runs[number + 1][1]]
        if end - time[first] < hold:
            replacement = result[runs[number + 1][1]]
            for i in range(first, last + 1):
                result[i] = replacement
    return result


def value_at(time, values, moment):
    """Value of a sampled signal at the last sample at or before moment."""
    index = None
    for i, t in enumerate(time):
        if t > moment:
            break
        index = i
    if index is None:
        raise MeasureError(f"no sample at or before {moment:.4g} s")
    return values[index]


def previous_code(time, values, active, moment, level):
    """Value before the last change in the stretch where active is high up to moment, or the present value.

    Changes while active is low (a clear in sleep, the load of the kept mode) are not moves."""
    index = max(i for i, t in enumerate(time) if t <= moment)
    present = values[index]
    for i in range(index, 0, -1):
        if active[i] < level or active[i - 1] < level:
            break
        if values[i - 1] != present:
            return values[i - 1]
    return present


def keeper(time, pd, rst_n, mode, kept, ready, enable, clock_ctrl, level, window=5e-9, reach=100e-9):
    """Errors of the mode keeper over every off event, and its least closing margin.

    An off event is pd rising or rst_n falling. Where ready falls within reach after it, the keeper
    must hold the mode present at the event or the one before it, and the controller must load that
    mode before ready rises again; after rst_n both must be 0. An event that ready does not follow is
    a pulse that the gates filtered, and is counted apart. The first sample counts as a power-up.
    The margin is the time from the keeper's enable falling to the first mode change after a rising
    edge of clk_ctrl that follows it within window.
    """
    if len(time) < 2:
        raise MeasureError("the run holds fewer than two samples")
    mode = steady(time, mode)
    kept = steady(time, kept)
    off = [p >= level or r < level for p, r in zip(pd, rst_n)]
    events = [(time[0], "reset")]
    for i in range(1, len(time)):
        if off[i] and not off[i - 1]:
            events.append((time[i], "reset" if rst_n[i] < level else "pd"))
    ready_rises = crossings(time, ready, level, True)
    ready_falls = crossings(time, ready, level, False)
    keep_errors = 0
    reset_errors = 0
    filtered = 0
    kept_seen = set()
    for moment, kind in events:
        if moment > time[0]:
            if value_at(time, ready, moment) < level:
                raise MeasureError(f"ready is low at the event at {moment:.4g} s, so it tests nothing")
            falls = [t for t in ready_falls if moment <= t <= moment + reach]
            if not falls:
                filtered += 1
                continue
            start = falls[0]
        else:
            start = moment
        later = [t for t in ready_rises if t > start]
        if not later:
            raise MeasureError(f"ready never rises again after the event at {moment:.4g} s")
        before_ready = later[0] - 1e-9
        held = value_at(time, kept, before_ready)
        loaded = value_at(time, mode, before_ready)
        if kind == "reset":
            reset_errors += held != 0 or loaded != 0
            continue
        allowed = {value_at(time, mode, moment), previous_code(time, mode, ready, moment, level)}
        keep_errors += held not in allowed or loaded != held
        kept_seen.add(held)
    enable_falls = crossings(time, enable, level, False)
    margins = []
    for rise in crossings(time, clock_ctrl, level, True):
        closing = [t for t in enable_falls if rise - window <= t <= rise]
        if not closing:
            continue
        start = closing[-1]
        following = [i for i in range(1, len(time)) if start < time[i] <= rise + window and mode[i] != mode[i - 1]]
        if following:
            margins.append(time[following[0]] - start)
    if not margins:
        raise MeasureError("no mode change follows a closing of the keeper")
    return keep_errors, reset_errors, min(margins), len(events), filtered, len(margins), kept_seen


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["transfer", "slope", "wake", "loop", "keeper"])
    parser.add_argument("data", nargs="+")
    parser.add_argument("--carrier", type=float, default=0.0)
    parser.add_argument("--steps", type=float, nargs="*", default=[])
    parser.add_argument("--wakes", type=float, nargs="*", default=[])
    parser.add_argument("--stops", type=float, nargs="*", default=[])
    parser.add_argument("--holds", type=float, nargs="*", default=[])
    parser.add_argument("--blank", type=int, default=None)
    parser.add_argument("--level", type=float, default=0.6)
    parser.add_argument("--supply", type=float, default=None, help="logic threshold at half this supply")
    parser.add_argument("--settle", type=float, default=0.0)
    parser.add_argument("--release", type=float, default=0.0)
    args = parser.parse_args(argv)
    if args.supply is not None:
        args.level = 0.5 * args.supply
    try:
        if args.kind == "transfer":
            time, out, rf, mode = read_columns(args.data[0], ["time", "v(out)", "v(rf)", "v(mode)"])
            windows, overlap, low, high = transfer(time, out, rf, mode, args.carrier, args.settle)
            for key, (a_low, a_high) in windows.items():
                print(f"window{key}_low_mv = {1e3 * a_low:.2f}")
                print(f"window{key}_high_mv = {1e3 * a_high:.2f}")
            print(f"overlap_mv = {1e3 * overlap:.2f}")
            print(f"low_mv = {1e3 * low:.2f}")
            print(f"high_mv = {1e3 * high:.2f}")
        elif args.kind == "loop":
            time, clock, valid = read_columns(args.data[0], ["time", "v(clk)", "v(valid)"])
            events = sorted(args.steps + args.wakes)
            counts = dict(zip(events, decisions(time, clock, valid, events, args.level, args.stops)))
            for number, start in enumerate(events):
                kind = "wake" if start in args.wakes else "step"
                count = counts[start]
                print(f"{kind}{number}_decisions = {-1 if count is None else count}")
            print(f"misses = {list(counts.values()).count(None)}")
            held = [counts[start] for start in args.steps if counts[start] is not None]
            if held:
                print(f"decisions = {max(held)}")
            if args.wakes or args.holds:
                if args.blank is None:
                    raise MeasureError("wakes and holds need --blank, the edges blanked after a release")
                if any(start not in args.wakes for start in args.holds):
                    raise MeasureError("every hold must also be given as a wake")
                first = counts[min(args.wakes)]
                print(f"wake_search_decisions = {-1 if first is None else first - args.blank}")
            if args.holds:
                # the kept mode is right only if the first decision after the release is already valid
                kept = all(counts[start] == args.blank + 1 for start in args.holds)
                print(f"release_valid = {int(kept)}")
        elif args.kind == "keeper":
            names = ["time", "v(pd)", "v(rst_n)", "v(mode2)", "v(mode1)", "v(mode0)", "v(mode_kept2)",
                     "v(mode_kept1)", "v(mode_kept0)", "v(ready)", "v(xdut.xlogic.en)", "v(clk_ctrl)"]
            columns = read_columns(args.data[0], names)
            time, pd, rst_n = columns[:3]
            mode = code(columns[3:6], args.level)
            kept = code(columns[6:9], args.level)
            ready, enable, clock_ctrl = columns[9:]
            keep_errors, reset_errors, margin, events, filtered, moves, seen = keeper(
                time, pd, rst_n, mode, kept, ready, enable, clock_ctrl, args.level)
            print(f"events = {events}")
            print(f"filtered = {filtered}")
            print(f"moves = {moves}")
            print(f"kept_modes = {len(seen - {0})}")
            print(f"keep_errors = {keep_errors}")
            print(f"reset_errors = {reset_errors}")
            print(f"close_margin_ns = {1e9 * margin:.3f}")
        elif args.kind == "wake":
            worst = None
            for number, path in enumerate(args.data):
                time, out = read_columns(path, ["time", "v(out)"])
                delay, final = wake(time, out, args.release, args.carrier)
                print(f"wake_run{number}_ns = {1e9 * delay:.1f}")
                worst = delay if worst is None else max(worst, delay)
            print(f"wake_ns = {1e9 * worst:.1f}")
        else:
            time, out, rf = read_columns(args.data[0], ["time", "v(out)", "v(rf)"])
            slope, a_low, a_high = chord(time, out, rf, args.carrier, args.settle)
            print(f"a_low_mv = {1e3 * a_low:.2f}")
            print(f"a_high_mv = {1e3 * a_high:.2f}")
            print(f"chord_vv = {slope:.3f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
