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
WINDOW_MVPPD = (10, 400)
# points that do not divide are drawn on the upper edge, above the highest input searched
AXIS_MVPPD = (1, 700)
AXIS_GHZ = (0.9, 2.6)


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


def read_window(path):
    """Transistor window by corner, as sorted (fin_ghz, mvppd or None, status) triples, and each corner's
    own core frequency in GHz where it was recorded."""
    points, free = {}, {}
    for line, row in read_table(path, ["corner", "fin_ghz", "status", "least_mvppd", "core_free_ghz"]):
        fin = number(path, line, "fin_ghz", row["fin_ghz"])
        least = number(path, line, "least_mvppd", row["least_mvppd"], empty=True)
        if row["status"] not in ("divides", "below_range", "none") or (least is None) != (row["status"] == "none"):
            raise RecordError(f"{path} line {line} has status {row['status']!r} with least_mvppd {row['least_mvppd']!r}")
        points.setdefault(row["corner"], []).append((fin, least, row["status"]))
        core = number(path, line, "core_free_ghz", row["core_free_ghz"], empty=True)
        if core is not None:
            free[row["corner"]] = core
    missing = [corner for corner in CORNERS if corner not in points]
    if missing:
        raise RecordError(f"{path} has no row at {', '.join(missing)}")
    return {corner: sorted(points[corner]) for corner in CORNERS}, free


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


def sensitivity_plot(window, model, path):
    transistor, free = window
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    top = AXIS_MVPPD[1]
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        marker, size = MARKERS[corner]
        fins = [fin for fin, _, _ in transistor[corner]]
        values = [top if least is None else least for _, least, _ in transistor[corner]]
        axis.plot(fins, values, "-", color=color, alpha=0.35, clip_on=False)
        found = [(fin, least) for fin, least, status in transistor[corner] if status == "divides"]
        axis.plot([fin for fin, _ in found], [least for _, least in found], marker, color=color, markersize=size,
                  linestyle="none", label=f"{corner}, transistor")
        below = [fin for fin, _, status in transistor[corner] if status == "below_range"]
        axis.plot(below, [WINDOW_MVPPD[0]] * len(below), "v", color=color, markersize=8, linestyle="none")
        stalled = [fin for fin, _, status in transistor[corner] if status == "none"]
        axis.plot(stalled, [top] * len(stalled), "^", color=color, markerfacecolor="none", markersize=9,
                  linestyle="none", clip_on=False)

        fins = [fin for fin, _ in model[corner]]
        values = [top if least is None else least for _, least in model[corner]]
        axis.plot(fins, values, "--", color=color, linewidth=2, label=f"{corner}, model", clip_on=False)
        if corner in free:
            axis.axvline(2 * free[corner], color=color, linestyle=":", linewidth=1)

    for level in WINDOW_MVPPD:
        axis.axhline(level, color="0.6", linestyle=":")
    handles, labels = axis.get_legend_handles_labels()
    handles += [Line2D([], [], marker="v", color="0.3", linestyle="none"),
                Line2D([], [], marker="^", color="0.3", markerfacecolor="none", linestyle="none"),
                Line2D([], [], color="0.3", linestyle=":", linewidth=1)]
    labels += [f"divides at {WINDOW_MVPPD[0]} mVppd", f"no division at {WINDOW_MVPPD[1]} mVppd",
               "twice the core's own frequency"]
    axis.legend(handles, labels, loc="lower right", ncol=3, fontsize="small")

    axis.set_yscale("log")
    axis.set_xlim(*AXIS_GHZ)
    axis.set_ylim(*AXIS_MVPPD)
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
            read_window(records / "sensitivity.csv"), read_least(model), path),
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
