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


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["transfer", "slope", "wake", "loop"])
    parser.add_argument("data", nargs="+")
    parser.add_argument("--carrier", type=float, default=0.0)
    parser.add_argument("--steps", type=float, nargs="*", default=[])
    parser.add_argument("--wakes", type=float, nargs="*", default=[])
    parser.add_argument("--stops", type=float, nargs="*", default=[])
    parser.add_argument("--holds", type=float, nargs="*", default=[])
    parser.add_argument("--blank", type=int, default=None)
    parser.add_argument("--level", type=float, default=0.6)
    parser.add_argument("--settle", type=float, default=0.0)
    parser.add_argument("--release", type=float, default=0.0)
    args = parser.parse_args(argv)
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
