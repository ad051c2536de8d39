import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np

import sweeps
from prescaler import MeasurementError, read_record

FOLDER = re.compile(r"^(?P<corner>.+?)_fin_(?P<fin>[^_]+)(?:_mc_(?P<mc>[^_]+))?_vid_(?P<vid>[^_]+)$")
PARK_FOLDER = re.compile(r"^(?P<corner>.+?)_fin_(?P<fin>[^_]+)_phase_(?P<phase>[^_]+)_vid_(?P<vid>[^_]+)$")
CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# the first high pulse after pd falls counts as whole from this fraction of the second one
FIRST_PULSE_TARGET = 90.0
DIVIDE_BY_FIVE = (4.99, 5.01)
REQUEST_MARGIN_TARGET = 150.0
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


# tables from the printed figures

def read_figures(folder, names):
    """The named figures that the post script printed into the run's post.log."""
    path = folder / "post.log"
    try:
        figures, reason = sweeps.read_figures(path)
    except sweeps.SweepError as error:
        raise RecordError(f"{error}, so the run failed")
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{path} has no {', '.join(missing)}: {reason}")
    return {name: figures[name] for name in names}


def runs_of(base, bench, pattern, names):
    """Every run folder of a bench with its parameters and figures, in corner order."""
    folder = Path(base) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder} does not exist")
    runs = []
    for path in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = pattern.match(path.name)
        if not match:
            raise RecordError(f"{path} is not a run folder of the bench {bench}")
        run = {key: value if key == "corner" else float(value)
               for key, value in match.groupdict().items() if value is not None}
        run.update(folder=path, figures=read_figures(path, names))
        runs.append(run)
    if not runs:
        raise RecordError(f"{folder} holds no runs")
    rank = {corner: index for index, corner in enumerate(CORNER_ORDER)}
    return sorted(runs, key=lambda run: (rank.get(run["corner"], len(rank)), run["corner"], run["fin"],
                                         run.get("phase", 0.0)))


def netlists(runs):
    names = sorted({netlist_of(run["folder"]) for run in runs})
    return " and ".join(names)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def park_document(base, config):
    runs = runs_of(base, "park", PARK_FOLDER, ["rises_after_pd", "out_high_after_ns", "pd_phase_pct"])
    rows = []
    for run in runs:
        figures = run["figures"]
        rows.append([run["corner"], f"{run['fin'] / 1e9:g}", f"{run['phase']:g}", f"{figures['pd_phase_pct']:.1f}",
                     "high" if figures["out_high_after_ns"] > 0 else "low", f"{figures['rises_after_pd']:g}",
                     f"{figures['out_high_after_ns']:.3f}"])
    late = [run for run in runs if run["figures"]["rises_after_pd"] != 0]
    if late:
        verdict = (f"{len(late)} of the {len(runs)} runs {'gives' if len(late) == 1 else 'give'} a rising edge "
                   f"on out after pd rises, so the park is not clean there.")
    else:
        verdict = f"None of the {len(runs)} runs gives a rising edge on out after pd rises."
    vid = sorted({run["vid"] for run in runs})
    lines = [
        "# Park record",
        "",
        "When pd rises, the converter's output gate closes through a local inverter of pd, ahead of ready "
        "and the release flip-flop, so out stops low without a last pulse. A high pulse that is under way "
        "is cut short.",
        "",
        "Each run of the park testbench (benches/park.sp) starts the whole chain with pd high for 5 ns, "
        "lets out run, and raises pd through a kit inverter with 200 ps edges 60 ns in plus a fraction of "
        "an output period (phase). The point at which pd crosses vdd/2 is given as a percentage of the "
        "output period after the last rising edge of out. After pd rises, out must give no rising "
        "crossing of vdd/2 for the 10 ns to the end of the record.",
        "",
        table(["Corner", "fin (GHz)", "Phase", "pd at (% of period)", "out when pd rises",
               "Rising edges after pd", "out high after pd (ns)"], rows),
        "",
        verdict,
        "",
        f"Written by meas/records.py park (`make park`) from the runs in {base} of `signoff sim {config} park`, "
        f"{', '.join(f'{1e3 * value:g}' for value in vid)} mVppd, netlist {netlists(runs)}.",
    ]
    return "\n".join(lines) + "\n"


def first_pulse_document(base, config):
    runs = runs_of(base, "wake", FOLDER, ["first_pulse_pct", "t_wake_ns", "runts"])
    rows = []
    for run in runs:
        figures = run["figures"]
        rows.append([run["corner"], f"{run['fin'] / 1e9:g}", f"{figures['first_pulse_pct']:.1f}",
                     f"{figures['t_wake_ns']:.2f}", f"{figures['runts']:g}"])
    short = [run for run in runs if run["figures"]["first_pulse_pct"] < FIRST_PULSE_TARGET]
    if short:
        verdict = (f"The first pulse is shorter than {FIRST_PULSE_TARGET:g} % of the second in "
                   f"{len(short)} of the {len(runs)} runs.")
    else:
        verdict = f"The first pulse is at least {FIRST_PULSE_TARGET:g} % of the second in every run."
    vid = sorted({run["vid"] for run in runs})
    lines = [
        "# First pulse after wake-up",
        "",
        "The release flip-flop takes ready on a rising edge of the converter's logic clock, where out "
        "falls, so enable must reach the output gate within the half period that follows. The first high "
        "pulse of out after pd falls is then as wide as the later ones. At the slow corner and 2.5 GHz "
        "that half period is 0.8 ns.",
        "",
        "Each run is the wake testbench (benches/wake.sp), with pd high for 60 ns and then low. The first "
        "pulse is the width of the first high pulse of out at vdd/2 after pd falls, as a percentage of the "
        f"second one, and must be at least {FIRST_PULSE_TARGET:g} %. Runts are counted after pd falls, "
        "as in the wake row.",
        "",
        table(["Corner", "fin (GHz)", "First pulse (%)", "t_wake (ns)", "Runts"], rows),
        "",
        verdict,
        "",
        f"Written by meas/records.py first-pulse (`make first-pulse`) from the runs in {base} of "
        f"`signoff sim {config} wake`, {', '.join(f'{1e3 * value:g}' for value in vid)} mVppd, "
        f"netlist {netlists(runs)}.",
    ]
    return "\n".join(lines) + "\n"


def div5_document(base, config):
    runs = runs_of(base, "div", FOLDER, ["ratio", "duty_pct", "idd_ma", "jitter_ps", "request_margin_ps"])
    if any(run.get("mc") != 1.0 for run in runs):
        raise RecordError(f"{base} holds a division run with mc low")
    rows = []
    for run in runs:
        figures = run["figures"]
        rows.append([run["corner"], f"{run['fin'] / 1e9:g}", f"{figures['ratio']:.4f}", f"{figures['jitter_ps']:.2f}",
                     f"{figures['duty_pct']:.2f}", f"{figures['idd_ma']:.3f}", f"{figures['request_margin_ps']:.0f}"])
    wrong = [run for run in runs if not DIVIDE_BY_FIVE[0] <= run["figures"]["ratio"] <= DIVIDE_BY_FIVE[1]]
    if wrong:
        verdict = (f"{len(wrong)} of the {len(runs)} runs {'has' if len(wrong) == 1 else 'have'} a period outside "
                   f"{DIVIDE_BY_FIVE[0]:g} to {DIVIDE_BY_FIVE[1]:g} input periods.")
    else:
        verdict = (f"Every period of the {len(runs)} runs lies within {DIVIDE_BY_FIVE[0]:g} to {DIVIDE_BY_FIVE[1]:g} "
                   f"input periods.")
    slow = [run for run in runs if run["corner"] == "ss_cold" and run["fin"] == 2e9]
    margin = (f" The request margin at ss_cold and 2.0 GHz is {slow[0]['figures']['request_margin_ps']:.0f} ps "
              f"(target {REQUEST_MARGIN_TARGET:g} ps)." if slow else "")
    vid = sorted({run["vid"] for run in runs})
    lines = [
        "# Division by five",
        "",
        "With mc held high the modulus logic moves the selection by one phase in every output period, so "
        "every period is five input periods long. Each run is the division testbench (benches/div.sp) with "
        "mc high. The ratio is the one of 48 periods after 40 ns that lies furthest from 5, in input "
        "periods, and the jitter is the rms deviation of the periods from five input periods. The request "
        "margin is the least time by which a request line crosses the selector's reference before the "
        "rising edge of the phase that takes it.",
        "",
        table(["Corner", "fin (GHz)", "Ratio", "Jitter (ps)", "Duty (%)", "idd (mA)", "Request margin (ps)"],
              rows),
        "",
        verdict + margin,
        "",
        f"Written by meas/records.py div5 (`make div5`) from the runs in {base} of `signoff sim {config} div`, "
        f"{', '.join(f'{1e3 * value:g}' for value in vid)} mVppd, netlist {netlists(runs)}.",
    ]
    return "\n".join(lines) + "\n"


def chain_document(base, config):
    runs = runs_of(base, "div", FOLDER, ["ratio", "duty_pct", "idd_ma", "jitter_ps", "input_vppd"])
    rows = []
    for run in runs:
        figures = run["figures"]
        margin = read_figures(run["folder"], ["request_margin_ps"])["request_margin_ps"] if run.get("mc") else None
        rows.append([run["corner"], f"{run['fin'] / 1e9:g}", "high" if run.get("mc") else "low",
                     f"{figures['ratio']:.4f}", f"{figures['duty_pct']:.2f}", f"{figures['idd_ma']:.3f}",
                     f"{figures['jitter_ps']:.2f}", f"{figures['input_vppd'] * 1e3:.1f}",
                     "" if margin is None else f"{margin:.0f}"])
    lines = [
        f"Division bench, `signoff sim {config} div`, runs in {base}, netlist {netlists(runs)}:",
        "",
        table(["Corner", "fin (GHz)", "mc", "Ratio", "Duty (%)", "idd (mA)", "Jitter (ps)", "Pins (mVppd)",
               "Request margin (ps)"], rows),
    ]
    return "\n".join(lines) + "\n"


DOCUMENTS = {"park": park_document, "first-pulse": first_pulse_document, "div5": div5_document, "sim": chain_document}


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="small records of the transistor benches")
    parser.add_argument("record", choices=sorted(RECORDS) + sorted(DOCUMENTS))
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--config", required=True, help="the configuration that signoff sim ran")
    arguments = parser.parse_args(argv)
    try:
        if arguments.record in DOCUMENTS:
            sys.stdout.write(DOCUMENTS[arguments.record](arguments.folder, arguments.config))
        else:
            sys.stdout.write(write(arguments.record, arguments.folder, arguments.config))
    except RecordError as error:
        print(f"{arguments.record}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
