import argparse
import math
import os
import re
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
# the park record must run this many output periods after pd rises, and out must have run steadily
# for this many periods before
PARK_TAIL = 3
PARK_RUNNING = 4
PD_HIGH = 0.9
RATIO = 4
# output period in input periods for each level of mc
MODULUS = {0: 4, 1: 5}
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


def read_modulus(directory):
    """The commanded modulus of a division run, from the last .param that sets mc in the deck the
    run simulated (ngspice keeps the last one). signoff sets SIGNOFF_MC only for rows that name mc,
    so where it is set it must agree with the deck."""
    path = Path(directory) / "run.sp"
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}")

    text = None
    in_param = False
    for line in lines:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".param"):
            in_param, body = True, stripped[len(".param"):]
        elif in_param and stripped.startswith("+"):
            body = stripped[1:]
        else:
            in_param = False
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", body):
            if name.lower() == "mc":
                text = value
    if text is None:
        raise MeasurementError(f"{path} sets no mc")
    modulus = modulus_of(text, f"mc in {path}")

    variable = os.environ.get("SIGNOFF_MC")
    if variable is not None and modulus_of(variable, "SIGNOFF_MC") != modulus:
        raise MeasurementError(f"SIGNOFF_MC={variable} and the deck's mc={text} disagree")
    return modulus


def modulus_of(text, source):
    try:
        level = float(text)
    except ValueError:
        raise MeasurementError(f"{source} is not a number: {text!r}")
    if level not in MODULUS:
        raise MeasurementError(f"{source} must be 0 or 1: {text!r}")
    return MODULUS[int(level)]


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


def divider_figures(time, out, supply, fin, vdd, settle, modulus=RATIO):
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

    worst, jitter = worst_and_jitter(ratios, fin, modulus)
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


def request_margin(time, requests, reference, phases, fin, settle):
    """Least time in ps by which a request line takes its active level, crossing the level
    shifter's reference, before the rising zero crossing of the phase that takes it.

    requests and phases are the four lines and the four phases in branch order. Line 0 is active
    low and the others active high. Only the edges that set a line are judged, because a line that
    clears is taken harmlessly one phase period later while the next branch holds its one."""
    input_period = 1 / fin
    least = math.inf
    for branch, (line, phase) in enumerate(zip(requests, phases)):
        sets = crossings(time, line - reference, 0.0, rising=branch != 0)
        # a set in the record's last phase period has its edge beyond the record's end
        sets = sets[(sets >= settle) & (sets <= time[-1] - 4 * input_period)]
        if not len(sets):
            raise MeasurementError(f"request line {branch} is never set after the settling time")
        edges = crossings(time, phase, 0.0, rising=True)
        for moment in sets:
            before = edges[edges <= moment]
            after = edges[edges > moment]
            # a set comes at least one input period after the previous edge of its phase, so a
            # crossing closer behind an edge than that has missed the edge
            if len(before) and moment - before[-1] < input_period:
                margin = before[-1] - moment
            elif len(after):
                margin = after[0] - moment
            else:
                raise MeasurementError(f"phase {branch} has no rising edge after the request at "
                                       f"{1e9 * moment:.3f} ns")
            least = min(least, margin)
    return {"request_margin_ps": 1e12 * least}


def first_pulse(time, out, pd, vdd):
    """Width of the first high pulse of out after pd falls over that of the second, in percent."""
    level = vdd / 2
    pd_falls = crossings(time, pd, level, rising=False)
    if not len(pd_falls):
        raise MeasurementError("pd never falls through vdd/2")
    rises = crossings(time, out, level, rising=True)
    falls = crossings(time, out, level, rising=False)
    rises = rises[rises > pd_falls[-1]]
    widths = []
    for rise in rises[:2]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if len(widths) < 2:
        raise MeasurementError(f"out gives {len(widths)} whole high pulses after pd falls, not two")
    return {"first_pulse_pct": 100 * widths[0] / widths[1]}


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


def park_figures(time, out, pd, fin, vdd):
    """Rising edges of out after pd rises, how long out stays high after it, and where in the
    output period pd rose. out must have run before pd rose, or the record proves nothing."""
    level = vdd / 2
    pd_rises = crossings(time, pd, level, rising=True)
    if not len(pd_rises):
        raise MeasurementError("pd never rises through vdd/2")
    park = pd_rises[-1]
    period = RATIO / fin
    if time[-1] - park < PARK_TAIL * period:
        raise MeasurementError(f"record ends {1e9 * (time[-1] - park):.3f} ns after pd rises, "
                               f"less than {PARK_TAIL} output periods")

    rises = crossings(time, out, level, rising=True)
    before = rises[(rises < park) & (rises >= park - (PARK_RUNNING + 1) * period)]
    steady = np.abs(np.diff(before) / period - 1) <= WAKE_TOLERANCE
    if len(before) < PARK_RUNNING or not steady.all():
        raise MeasurementError(f"out does not run in the {PARK_RUNNING + 1} output periods before pd rises")

    falls = crossings(time, out, level, rising=False)
    falls = falls[falls > park]
    if np.interp(park, time, out) < level:
        high = 0.0
    else:
        high = (falls[0] if len(falls) else time[-1]) - park
    return {"rises_after_pd": len(rises[rises > park]), "out_high_after_ns": 1e9 * high,
            "pd_phase_pct": 100 * (park - before[-1]) / period}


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

REQUEST_COLUMNS = [f"v(xdut.request{branch})" for branch in range(4)]
REFERENCE_COLUMN = "v(xdut.xphsel.reference)"
PHASE_COLUMNS = ["v(xdut.op)", "v(xdut.on)", "v(xdut.mp)", "v(xdut.mn)"]


def measure(bench, settle_ns=None):
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasurementError("SIGNOFF_DIR is not set")
    fin = read_positive("SIGNOFF_FIN")
    vdd = read_positive("SIGNOFF_VDD")
    path = Path(directory) / f"{bench}.txt"

    if bench == "park":
        if settle_ns is not None:
            raise MeasurementError("--settle-ns does not apply to park")
        record = read_record(path, ["time", "v(out)", "v(pd)"])
        return park_figures(record["time"], record["v(out)"], record["v(pd)"], fin, vdd)

    if bench == "wake":
        if settle_ns is not None:
            raise MeasurementError("--settle-ns does not apply to wake")
        record = read_record(path, ["time", "v(out)", "v(pd)", "i(vdd)"])
        figures = wake_figures(record["time"], record["v(out)"], record["v(pd)"], record["i(vdd)"], fin, vdd)
        figures.update(first_pulse(record["time"], record["v(out)"], record["v(pd)"], vdd))
        return figures

    settle = SETTLE_NS[bench] if settle_ns is None else settle_ns
    if not math.isfinite(settle) or settle < 0:
        raise MeasurementError(f"settling time must be zero or more: {settle}")
    if bench == "core":
        record = read_record(path, ["time", "phase"])
        return core_figures(record["time"], record["phase"], fin, settle * 1e-9)

    names = ["time", "v(out)", "i(vdd)"]
    modulus = RATIO
    if bench == "div":
        modulus = read_modulus(directory)
        names += ["v(inp)", "v(inn)", "v(xdut.xmsdiv.sum12)", "v(xdut.xmsdiv.sum34)"]
        if modulus != RATIO:
            names += REQUEST_COLUMNS + [REFERENCE_COLUMN] + PHASE_COLUMNS
    record = read_record(path, names)
    time = record["time"]
    figures = divider_figures(time, record["v(out)"], record["i(vdd)"], fin, vdd, settle * 1e-9, modulus)
    if bench == "div":
        figures.update(input_swing(time, record["v(inp)"], record["v(inn)"], settle * 1e-9))
        summed = record["v(xdut.xmsdiv.sum12)"] - record["v(xdut.xmsdiv.sum34)"]
        figures.update(latch_clock(time, summed, settle * 1e-9))
        if modulus != RATIO:
            slave = record["v(xdut.op)"] - record["v(xdut.on)"]
            master = record["v(xdut.mp)"] - record["v(xdut.mn)"]
            requests = [record[name] for name in REQUEST_COLUMNS]
            figures.update(request_margin(time, requests, record[REFERENCE_COLUMN],
                                          [slave, master, -slave, -master], fin, settle * 1e-9))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a prescaler bench")
    parser.add_argument("bench", choices=["div", "wake", "power_up", "core", "park"])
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
