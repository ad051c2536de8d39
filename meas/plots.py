import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_hot")
# markers shrink from corner to corner, so equal points of two corners stay visible
MARKERS = {"tt": ("o", 10), "ss_hot": ("s", 7), "ff_hot": ("D", 4.5)}
SIZE = (8, 5)
DPI = 100
SWEEP_TOP_MVPPD = 200
# points that do not divide are drawn on the upper edge, above the highest input of the sweep
AXIS_TOP_MVPPD = 225


class RecordError(Exception):
    pass


# records

def read_table(path, columns):
    """Header and rows of a csv record as text, after its '# written by' line and other comments."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}")
    if not lines or not lines[0].startswith("# written by"):
        raise RecordError(f"{path} does not begin with a '# written by' line")

    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.startswith("#")]
    if len(numbered) < 2:
        raise RecordError(f"{path} holds no rows")
    header = [name.strip() for name in numbered[0][1].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in numbered[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise RecordError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        rows.append((number, dict(zip(header, fields))))
    return rows


def number(path, line, name, text, empty=False):
    if empty and text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RecordError(f"{path} line {line} has {name} {text!r}, not a number")
    return value


def read_least(path):
    """Least dividing input by corner, as sorted (fin_ghz, mvppd or None) pairs."""
    points = {}
    for line, row in read_table(path, ["corner", "fin_ghz", "least_mvppd"]):
        fin = number(path, line, "fin_ghz", row["fin_ghz"])
        least = number(path, line, "least_mvppd", row["least_mvppd"], empty=True)
        corner = points.setdefault(row["corner"], {})
        if fin in corner:
            raise RecordError(f"{path} line {line} repeats {row['corner']} at {fin:g} GHz")
        corner[fin] = least
    missing = [corner for corner in CORNERS if corner not in points]
    if missing:
        raise RecordError(f"{path} has no row at {', '.join(missing)}")
    return {corner: sorted(points[corner].items()) for corner in CORNERS}


def read_waveform(path, columns):
    names = ["time_ns"] + columns
    rows = read_table(path, names)
    if len(rows) < 2:
        raise RecordError(f"{path} holds fewer than two rows")
    waveform = {name: [number(path, line, name, row[name]) for line, row in rows] for name in names}
    time = waveform["time_ns"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise RecordError(f"{path} has time that does not increase")
    return waveform


# plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def sensitivity_plot(transistor, model, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    stalled = {"transistor": False, "model": False}
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        fins = [fin for fin, _ in model[corner]]
        values = [math.nan if least is None else least for _, least in model[corner]]
        axis.plot(fins, values, "-", color=color, label=f"{corner}, model")
        tops = [fin for fin, least in model[corner] if least is None]
        if tops:
            stalled["model"] = True
            axis.plot(tops, [AXIS_TOP_MVPPD] * len(tops), "x", color=color, markersize=9, clip_on=False)

        marker, size = MARKERS[corner]
        points = [(fin, least) for fin, least in transistor[corner] if least is not None]
        axis.plot([fin for fin, _ in points], [least for _, least in points], marker, color=color,
                  markersize=size, linestyle="none", label=f"{corner}, transistor")
        tops = [fin for fin, least in transistor[corner] if least is None]
        if tops:
            stalled["transistor"] = True
            axis.plot(tops, [AXIS_TOP_MVPPD] * len(tops), "^", color=color, markerfacecolor="none",
                      markersize=9, clip_on=False)

    axis.axhline(SWEEP_TOP_MVPPD, color="0.6", linestyle=":", label=f"highest input swept, {SWEEP_TOP_MVPPD} mVppd")
    handles, labels = axis.get_legend_handles_labels()
    if stalled["transistor"]:
        handles.append(Line2D([], [], marker="^", color="0.3", markerfacecolor="none", linestyle="none"))
        labels.append("transistor, no division")
    if stalled["model"]:
        handles.append(Line2D([], [], marker="x", color="0.3", linestyle="none"))
        labels.append("model, no division")
    axis.legend(handles, labels, loc="upper left", ncol=2, fontsize="small")

    axis.set_xlim(0.95, 2.55)
    axis.set_ylim(0, AXIS_TOP_MVPPD)
    axis.set_xlabel("input frequency (GHz)")
    axis.set_ylabel("least dividing input (mVppd)")
    save(figure, path)


def phases_plot(waveform, path):
    figure, (core, output) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for name in ("i1", "i2", "i3", "i4"):
        core.plot(waveform["time_ns"], waveform[f"{name}_v"], label=name)
    core.set_ylabel("core phase (V)")
    core.legend(loc="lower right", bbox_to_anchor=(1, 1), ncol=4, fontsize="small", frameon=False)

    output.plot(waveform["time_ns"], waveform["out_v"], color="k")
    output.set_ylabel("out (V)")
    output.set_xlabel("time (ns)")
    output.set_xlim(waveform["time_ns"][0], waveform["time_ns"][-1])
    save(figure, path)


def pd_fall(waveform, path):
    """Time where pd first falls through half its swing."""
    time, pd = waveform["time_ns"], waveform["pd_v"]
    level = (max(pd) + min(pd)) / 2
    for index in range(len(pd) - 1):
        if pd[index] >= level > pd[index + 1]:
            fraction = (pd[index] - level) / (pd[index] - pd[index + 1])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise RecordError(f"pd does not fall in {path}")


def wake_plot(waveform, path, source):
    enable = pd_fall(waveform, source)
    time = [value - enable for value in waveform["time_ns"]]
    figure, (control, output) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                             gridspec_kw={"height_ratios": [1, 2]})
    control.plot(time, waveform["pd_v"], color="C3")
    control.set_ylabel("pd (V)")

    output.plot(time, waveform["out_v"], color="k")
    output.set_ylabel("out (V)")
    output.set_xlabel("time after pd falls (ns)")
    output.set_xlim(time[0], time[-1])
    save(figure, path)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from the records in doc/")
    parser.add_argument("--records", type=Path, default=ROOT / "doc", help="folder of the csv records")
    parser.add_argument("--model", type=Path, help="the model's record, model_sensitivity.csv in --records if not given")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the pngs")
    arguments = parser.parse_args(argv)
    records = arguments.records
    model = arguments.model or records / "model_sensitivity.csv"

    # every plot is tried, so one missing record does not hide a fault in another
    plots = {
        "phases.png": lambda path: phases_plot(
            read_waveform(records / "phases.csv", ["i1_v", "i2_v", "i3_v", "i4_v", "out_v"]), path),
        "wake.png": lambda path: wake_plot(
            read_waveform(records / "wake.csv", ["pd_v", "out_v"]), path, records / "wake.csv"),
        "sensitivity.png": lambda path: sensitivity_plot(
            read_least(records / "sensitivity.csv"), read_least(model), path),
    }
    status = 0
    for name, draw in plots.items():
        try:
            draw(arguments.out / name)
        except RecordError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
