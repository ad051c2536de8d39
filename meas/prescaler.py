import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

SETTLE_NS = {"div": 40.0, "power_up": 90.0, "core": 20.0}
PERIOD_COUNT = 48
WAKE_GOOD_PERIODS = 32
WAKE_TOLERANCE = 0.05
WAKE_TAIL = 1.05
RUNT_LOW = 0.1
RUNT_HIGH = 0.9
# a pulse narrower than this fraction of the output period counts as a runt
RUNT_WIDTH = 0.25
IPD_WINDOW = 20e-9
PD_HIGH = 0.9
RATIO = 4
CORE_RATIO = 2
# the latch clock is read this far into each of its half periods, where its coupling has drooped
# most and the next step of the core has not begun
LATCH_CLOCK_POINT = 0.85


class MeasurementError(Exception):
    pass


# record and environment

def read_record(path, names):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = [name.lower() for name in lines[0].split()]
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path} repeats a column name: {lines[0].strip()}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not numeric: {line.strip()}")
    data = np.array(rows)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if not np.all(np.diff(data[:, header.index("time")]) > 0):
        raise MeasurementError(f"{path} has time that does not increase")
    return {name: data[:, header.index(name)] for name in names}


def read_positive(variable):
    text = os.environ.get(variable)
    if text is None:
        raise MeasurementError(f"{variable} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{variable} is not a number: {text!r}")
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{variable} must be positive: {text!r}")
    return value


# waveform helpers

def crossings(time, values, level, rising):
    # a sample exactly at the level counts as high, so edges alternate strictly
    high = values >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    step = values[index + 1] - values[index]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / step


def mean_between(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, values), points) / (stop - start)


def high_fraction(time, values, level, start, stop):
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    edges = np.sort(np.concatenate((rises, falls)))
    edges = edges[(edges > start) & (edges < stop)]
    bounds = np.concatenate(([start], edges, [stop]))
    lengths = np.diff(bounds)
    first_high = np.interp(start, time, values) >= level
    high = lengths[0::2] if first_high else lengths[1::2]
    return high.sum() / (stop - start)


# figures

def period_ratios(time, values, level, fin, settle, count=PERIOD_COUNT):
    """Periods between rising crossings after settling, in input periods, with the rising
    crossings used and whether all of them were whole periods."""
    end = time[-1]
    if end <= settle:
        raise MeasurementError(f"record ends at {end * 1e9:.3f} ns, before the settling time")

    rises = crossings(time, values, level, rising=True)
    rises = rises[rises >= settle]
    if len(rises) > count:
        rises = rises[:count + 1]
        return np.diff(rises) * fin, rises, True

    print(f"only {max(len(rises) - 1, 0)} whole periods after settling", file=sys.stderr)
    # the open tail is a lower bound on one more period, so a stalled signal reads far from nominal
    tail = end - (rises[-1] if len(rises) else settle)
    return np.append(np.diff(rises), tail) * fin, rises, False


def worst_and_jitter(ratios, fin, nominal):
    worst = ratios[np.argmax(np.abs(ratios - nominal))]
    deviations = (ratios - nominal) / fin
    return worst, 1e12 * np.sqrt(np.mean(deviations ** 2))


def divider_figures(time, out, supply, fin, vdd, settle):
    level = vdd / 2
    ratios, rises, whole = period_ratios(time, out, level, fin, settle)
    if whole:
        falls = crossings(time, out, level, rising=False)
        # first fall at or after each rise, which always lies before the next rise
        high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
        duty = np.mean(high / np.diff(rises))
        current = -mean_between(time, supply, rises[0], rises[-1])
    else:
        duty = high_fraction(time, out, level, settle, time[-1])
        current = -mean_between(time, supply, settle, time[-1])

    worst, jitter = worst_and_jitter(ratios, fin, RATIO)
    return {"ratio": worst, "duty_pct": 100 * duty, "idd_ma": 1e3 * current, "jitter_ps": jitter}


def core_figures(time, phase, fin, settle):
    # the summed phase (i1 + i2) - (i3 + i4) swings about zero at fin / 2
    ratios = period_ratios(time, phase, 0.0, fin, settle)[0]
    worst, jitter = worst_and_jitter(ratios, fin, CORE_RATIO)
    after = phase[time >= settle]
    return {"ratio": worst, "jitter_ps": jitter, "phase_vpp": after.max() - after.min()}


def input_swing(time, inp, inn, settle):
    after = time >= settle
    if np.count_nonzero(after) < 2:
        raise MeasurementError("no input samples after the settling time")
    difference = inp[after] - inn[after]
    return {"input_vppd": difference.max() - difference.min()}


def latch_clock(time, summed, settle):
    """Smallest differential clock of the master-slave divider, (sum12 - sum34), at the end of
    its half periods after settling, given as a peak-to-peak swing."""
    after = time >= settle
    changes = crossings(time[after], summed[after], 0.0, rising=True)
    changes = np.sort(np.concatenate((changes, crossings(time[after], summed[after], 0.0, rising=False))))
    if len(changes) < 3:
        raise MeasurementError("the latch clock crosses zero fewer than three times after settling")
    points = changes[:-1] + LATCH_CLOCK_POINT * np.diff(changes)
    return {"latch_clock_end_vppd": 2 * np.abs(np.interp(points, time, summed)).min()}


def wake_figures(time, out, pd, supply, fin, vdd):
    level = vdd / 2
    pd_falls = crossings(time, pd, level, rising=False)
    if not len(pd_falls):
        raise MeasurementError("pd never falls through vdd/2")
    enable = pd_falls[-1]

    # the window closes where the pd edge leaves its high level, because the bias turns on
    # during the edge and its first milliamperes would otherwise count as leakage
    starts = crossings(time, pd, PD_HIGH * vdd, rising=False)
    starts = starts[starts <= enable]
    closing = starts[-1] if len(starts) else enable
    if closing - IPD_WINDOW < time[0]:
        raise MeasurementError("record starts less than 20 ns before pd falls")
    current = -mean_between(time, supply, closing - IPD_WINDOW, closing)

    nominal = RATIO / fin
    rises = crossings(time, out, level, rising=True)
    rises = rises[rises > enable]
    wake = time[-1] - enable
    if len(rises) and time[-1] - rises[-1] < WAKE_TAIL * nominal:
        good = np.abs(np.diff(rises) / nominal - 1) <= WAKE_TOLERANCE
        bad = np.flatnonzero(~good)
        first = bad[-1] + 1 if len(bad) else 0
        if len(rises) - 1 - first >= WAKE_GOOD_PERIODS:
            wake = rises[first] - enable

    return {"t_wake_ns": 1e9 * wake, "ipd_ua": 1e6 * current, "runts": runt_count(time, out, fin, vdd, enable)}


def pulses(time, values, low, high, start):
    """Excursions of the signal that begin and end after start: each stretch above the low level
    as a high pulse and each stretch below the high level as a low pulse, as (rising, begin, end)."""
    found = []
    for rising, level in ((True, low), (False, high)):
        begins = crossings(time, values, level, rising=rising)
        ends = crossings(time, values, level, rising=not rising)
        begins = begins[begins > start]
        for begin in begins:
            later = ends[ends > begin]
            if len(later):
                found.append((rising, begin, later[0]))
    return sorted(found, key=lambda pulse: pulse[1])


def runt_count(time, out, fin, vdd, start):
    """Pulses on out after start that miss the far level (90 % of vdd for a high pulse, 10 % for a
    low one) or are narrower than a quarter of an output period at vdd/2."""
    low, high, middle = RUNT_LOW * vdd, RUNT_HIGH * vdd, vdd / 2
    shortest = RUNT_WIDTH * RATIO / fin
    count = 0
    for rising, begin, end in pulses(time, out, low, high, start):
        inside = (time > begin) & (time < end)
        if rising:
            reached = inside.any() and out[inside].max() >= high
        else:
            reached = inside.any() and out[inside].min() <= low
        window = (time >= begin) & (time <= end)
        into = crossings(time[window], out[window], middle, rising=rising)
        back = crossings(time[window], out[window], middle, rising=not rising)
        width = back[-1] - into[0] if len(into) and len(back) and back[-1] > into[0] else 0.0
        if not reached or width < shortest:
            count += 1
    return count


# command line

def measure(bench, settle_ns=None):
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasurementError("SIGNOFF_DIR is not set")
    fin = read_positive("SIGNOFF_FIN")
    vdd = read_positive("SIGNOFF_VDD")
    path = Path(directory) / f"{bench}.txt"

    if bench == "wake":
        if settle_ns is not None:
            raise MeasurementError("--settle-ns does not apply to wake")
        record = read_record(path, ["time", "v(out)", "v(pd)", "i(vdd)"])
        return wake_figures(record["time"], record["v(out)"], record["v(pd)"], record["i(vdd)"], fin, vdd)

    settle = SETTLE_NS[bench] if settle_ns is None else settle_ns
    if not math.isfinite(settle) or settle < 0:
        raise MeasurementError(f"settling time must be zero or more: {settle}")
    if bench == "core":
        record = read_record(path, ["time", "phase"])
        return core_figures(record["time"], record["phase"], fin, settle * 1e-9)

    names = ["time", "v(out)", "i(vdd)"]
    if bench == "div":
        names += ["v(inp)", "v(inn)", "v(xdut.xmsdiv.sum12)", "v(xdut.xmsdiv.sum34)"]
    record = read_record(path, names)
    figures = divider_figures(record["time"], record["v(out)"], record["i(vdd)"], fin, vdd, settle * 1e-9)
    if bench == "div":
        figures.update(input_swing(record["time"], record["v(inp)"], record["v(inn)"], settle * 1e-9))
        summed = record["v(xdut.xmsdiv.sum12)"] - record["v(xdut.xmsdiv.sum34)"]
        figures.update(latch_clock(record["time"], summed, settle * 1e-9))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a prescaler bench")
    parser.add_argument("bench", choices=["div", "wake", "power_up", "core"])
    parser.add_argument("--settle-ns", type=float)
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.bench, arguments.settle_ns)
        if not all(math.isfinite(value) for value in figures.values()):
            raise MeasurementError(f"a figure is not finite: {figures}")
    except MeasurementError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
