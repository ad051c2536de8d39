import argparse
import os
import sys
from pathlib import Path

import numpy as np

LINES = 4
SIGNALS = ["clk", "mc", "ready"] + [f"request{line}" for line in range(LINES)]
# the request is read this far into each clock period, just before the next edge
SAMPLE_POINT = 0.9
VALID_LOW = 0.1
VALID_HIGH = 0.9


class MeasurementError(Exception):
    pass


# pointer rule, r in true polarity with bit j the line of phase j

def next_selection(selected, mc):
    newest = [bool(selected >> j & 1) and not selected >> ((j + 1) % LINES) & 1 for j in range(LINES)]
    if sum(newest) != 1:
        return 0b0001
    following = 0
    for j in range(LINES):
        if newest[j] or (mc and newest[(j - 1) % LINES]):
            following |= 1 << j
    return following


def pins_of(selected):
    # line 0 is stored inverted
    return selected ^ 0b0001


def selection_of(pins):
    return pins ^ 0b0001


# record

def read_record(path):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    header = lines[0].split()
    columns = {}
    for name in SIGNALS:
        key = f"v({name})"
        if key not in header:
            raise MeasurementError(f"{path} lacks {key}")
        columns[name] = header.index(key)
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has ragged rows")
    record = {name: data[:, index] for name, index in columns.items()}
    record["time"] = data[:, 0]
    if np.any(np.diff(record["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return record


def crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start):
    later = times[times > start]
    return later[0] if len(later) else None


def pins_at(record, moment, vdd):
    pins = 0
    for line in range(LINES):
        if np.interp(moment, record["time"], record[f"request{line}"]) > vdd / 2:
            pins |= 1 << line
    return pins


# figures

def step_figures(record, vdd):
    time = record["time"]
    half = vdd / 2
    edges = crossings(time, record["clk"], half, True)
    release = crossings(time, record["ready"], half, True)
    if len(release) != 1:
        raise MeasurementError(f"ready rises {len(release)} times")
    edges = edges[edges > release[0]]
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} clock edges after reset")
    period = float(np.median(np.diff(edges)))

    reset_errors = int(pins_at(record, release[0], vdd) != 0)
    errors = 0
    moves = 0
    delays = []
    valid = []
    for edge in edges:
        if edge + SAMPLE_POINT * period > time[-1]:
            break
        before = pins_at(record, edge, vdd)
        after = pins_at(record, edge + SAMPLE_POINT * period, vdd)
        mc = np.interp(edge, time, record["mc"]) > half
        expected = pins_of(next_selection(selection_of(before), mc))
        if after != expected:
            errors += 1
        if selection_of(after) != selection_of(before):
            moves += 1

        for line in range(LINES):
            wave = record[f"request{line}"]
            if before >> line & 1 == after >> line & 1:
                continue
            rising = bool(after >> line & 1)
            middle = first_after(crossings(time, wave, half, rising), edge)
            settled = first_after(crossings(time, wave, (VALID_HIGH if rising else VALID_LOW) * vdd, rising), edge)
            if middle is None or settled is None:
                raise MeasurementError(f"request{line} never crosses after the edge at {edge * 1e9:.3f} ns")
            delays.append(middle - edge)
            valid.append(settled - edge)
    if not delays:
        raise MeasurementError("no request line moved")

    # 20 to 80 % rise of clk, worst edge
    rises = []
    low = crossings(time, record["clk"], 0.2 * vdd, True)
    high = crossings(time, record["clk"], 0.8 * vdd, True)
    for edge in edges:
        start = low[np.argmin(np.abs(low - edge))]
        stop = high[np.argmin(np.abs(high - edge))]
        rises.append(stop - start)

    return {
        "edges": len(edges),
        "moves": moves,
        "errors": errors,
        "reset_errors": reset_errors,
        "clk_to_request_ns": max(delays) * 1e9,
        "clk_to_valid_ns": max(valid) * 1e9,
        "clk_rise_ns": max(rises) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["step"])
    parser.add_argument("--record", type=Path)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        record_path = args.record or Path(os.environ["SIGNOFF_DIR"]) / "logic_step.txt"
        figures = step_figures(read_record(record_path), vdd)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"logic_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if figures["errors"] or figures["reset_errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
