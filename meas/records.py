import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np

from prescaler import MeasurementError, read_record

FOLDER = re.compile(r"^(?P<corner>.+?)_fin_(?P<fin>[^_]+)(?:_mc_(?P<mc>[^_]+))?_vid_(?P<vid>[^_]+)$")
CELL_LABEL = re.compile(r"^\*\s+(?P<cell>presc_\w+)(?:,\s*(?P<note>.*))?$")

# record name: bench, columns of its wrdata file and their names in the csv, window and step in seconds
RECORDS = {
    "phases": {
        "bench": "phases",
        "columns": {"v(xdut.i1)": "i1_v", "v(xdut.i2)": "i2_v", "v(xdut.i3)": "i3_v",
                    "v(xdut.i4)": "i4_v", "v(out)": "out_v"},
        "start": 40e-9,
        "stop": 44e-9,
        "step": 10e-12,
    },
    "wake": {
        "bench": "wake",
        "columns": {"v(pd)": "pd_v", "v(out)": "out_v"},
        "start": 58e-9,
        "stop": 80e-9,
        "step": 25e-12,
    },
}


class RecordError(Exception):
    pass


# waveform

def resample(path, columns, start, stop, step):
    """Time grid from start to stop and each column interpolated onto it."""
    try:
        record = read_record(path, ["time"] + list(columns))
    except MeasurementError as error:
        raise RecordError(str(error))
    time = record["time"]
    if start < time[0] or stop > time[-1]:
        raise RecordError(f"{path} covers {1e9 * time[0]:g} to {1e9 * time[-1]:g} ns, "
                          f"not {1e9 * start:g} to {1e9 * stop:g} ns")

    count = int(round((stop - start) / step)) + 1
    grid = start + step * np.arange(count)
    return grid, {name: np.interp(grid, time, record[name]) for name in columns}


def record_csv(path, columns, start, stop, step, first_line):
    grid, values = resample(path, columns, start, stop, step)
    buffer = io.StringIO()
    buffer.write(f"# {first_line}\n")
    buffer.write(",".join(["time_ns"] + list(columns.values())) + "\n")
    for index, time in enumerate(grid):
        fields = [f"{1e9 * time:.3f}"] + [f"{values[name][index]:.5f}" for name in columns]
        buffer.write(",".join(fields) + "\n")
    return buffer.getvalue()


# run folder

def netlist_of(folder):
    """Which cells of a run were extracted, from the labels signoff puts in its cells.spice."""
    path = folder / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}")
    extracted, schematic = [], []
    for line in lines:
        match = CELL_LABEL.match(line.strip())
        if match:
            note = match["note"] or ""
            (extracted if "extracted" in note else schematic).append(match["cell"])
    if not extracted and not schematic:
        raise RecordError(f"{path} names no prescaler cell")
    parts = []
    if extracted:
        parts.append(f"{listed(extracted)} extracted")
    if schematic:
        parts.append(f"{listed(schematic)} schematic")
    return " with ".join(parts)


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def run_folder(base, bench):
    folder = Path(base) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder} does not exist")
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if len(runs) != 1:
        raise RecordError(f"{folder} holds {len(runs)} run folders, not one")
    match = FOLDER.match(runs[0].name)
    if not match:
        raise RecordError(f"{runs[0]} is not a run folder of the form CORNER_fin_F_vid_V")
    return runs[0], match


def write(name, base, config):
    spec = RECORDS[name]
    folder, match = run_folder(base, spec["bench"])
    first_line = (f"written by meas/records.py {name} (make records) from the run {folder} of "
                  f"signoff sim {config} {spec['bench']}: corner {match['corner']}, "
                  f"fin {float(match['fin']) / 1e9:g} GHz, vid {1e3 * float(match['vid']):g} mVppd, "
                  f"netlist {netlist_of(folder)}")
    return record_csv(folder / f"{spec['bench']}.txt", spec["columns"], spec["start"], spec["stop"],
                      spec["step"], first_line)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="small csv records of the transistor benches")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--config", required=True, help="the configuration that signoff sim ran")
    arguments = parser.parse_args(argv)
    try:
        sys.stdout.write(write(arguments.record, arguments.folder, arguments.config))
    except RecordError as error:
        print(f"{arguments.record}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
