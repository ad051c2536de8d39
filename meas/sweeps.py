import argparse
import csv
import io
import math
import re
import statistics
import sys
from pathlib import Path

RATIO = 4
BAND = 0.01
FOLDER = re.compile(r"^(?P<corner>.+?)_fin_(?P<fin>[^_]+)_vid_(?P<vid>[^_]+)(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^\s*(?P<name>[a-z0-9_]+)\s*=\s*(?P<value>\S+)\s*$")


class SweepError(Exception):
    pass


# run folders

def read_figures(path):
    """Figures printed in one post.log, or an empty dict with the log's last line as reason."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match["name"]] = float(match["value"])
            except ValueError:
                raise SweepError(f"{path} prints a figure that is not a number: {line.strip()}")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    reason = lines[-1] if lines else "empty post.log"
    return figures, reason


def read_runs(folder, bench):
    """One entry a run folder of BENCH under a signoff sim output folder."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise SweepError(f"{base} does not exist")
    runs = []
    for path in sorted(base.iterdir()):
        match = FOLDER.match(path.name)
        if not path.is_dir() or not match:
            raise SweepError(f"{path} is not a run folder of the form CORNER_fin_F_vid_V")
        log = path / "post.log"
        figures, reason = read_figures(log) if log.exists() else ({}, "no post.log")
        runs.append({
            "corner": match["corner"],
            "fin": float(match["fin"]),
            "vid": float(match["vid"]),
            "sample": int(match["sample"]) if match["sample"] else None,
            "figures": figures,
            "reason": reason,
        })
    if not runs:
        raise SweepError(f"{base} holds no runs")
    return runs


def divides(figures):
    ratio = figures.get("ratio")
    return ratio is not None and math.isfinite(ratio) and abs(ratio - RATIO) <= BAND


# sensitivity

def least_dividing(points):
    """Lowest vid from which every higher grid vid divides; None if the highest does not."""
    least = None
    for vid, good in sorted(points, reverse=True):
        if not good:
            break
        least = vid
    return least


def sensitivity_rows(runs):
    grid = sorted({run["vid"] for run in runs})
    groups = {}
    for run in runs:
        if run["sample"] is not None:
            raise SweepError("a sensitivity run folder holds a mismatch sample")
        groups.setdefault((run["corner"], run["fin"]), {})[run["vid"]] = run
    rows = []
    for (corner, fin), by_vid in sorted(groups.items()):
        missing = [vid for vid in grid if vid not in by_vid]
        if missing:
            raise SweepError(f"{corner} at {fin:g} Hz has no run at vid {missing}")
        least = least_dividing([(vid, divides(by_vid[vid]["figures"])) for vid in grid])
        ratios = [by_vid[vid]["figures"].get("ratio") for vid in grid]
        rows.append({"corner": corner, "fin": fin, "least": least, "ratios": ratios})
    return grid, rows


def sensitivity_csv(grid, rows, source):
    buffer = io.StringIO()
    buffer.write(f"# written by meas/sweeps.py sensitivity from the signoff sim runs in {source}\n")
    buffer.write("# least_mvppd is the lowest vid from which every higher vid divides by four within 0.01\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", "fin_ghz", "least_mvppd"] + [f"ratio_{1e3 * vid:g}mv" for vid in grid])
    for row in rows:
        least = "" if row["least"] is None else f"{1e3 * row['least']:g}"
        ratios = ["" if ratio is None else f"{ratio:.5f}" for ratio in row["ratios"]]
        writer.writerow([row["corner"], f"{row['fin'] / 1e9:g}", least] + ratios)
    return buffer.getvalue()


# mismatch

MISMATCH_FIGURES = (("ratio", RATIO), ("duty_pct", 50.0), ("jitter_ps", 0.0))


def mismatch_rows(runs):
    groups = {}
    for run in runs:
        if run["sample"] is None:
            continue
        groups.setdefault((run["corner"], run["fin"], run["vid"]), []).append(run)
    if not groups:
        raise SweepError("no mismatch sample folders")
    rows = []
    for (corner, fin, vid), samples in sorted(groups.items()):
        failed = [run for run in samples if any(name not in run["figures"] for name, _ in MISMATCH_FIGURES)]
        if failed:
            raise SweepError(f"sample {failed[0]['sample']} at {fin:g} Hz printed no figures: {failed[0]['reason']}")
        for name, centre in MISMATCH_FIGURES:
            values = [run["figures"][name] for run in samples]
            worst = max(values, key=lambda value: abs(value - centre))
            rows.append({"corner": corner, "fin": fin, "vid": vid, "figure": name, "count": len(values),
                         "mean": statistics.fmean(values), "sigma": statistics.stdev(values) if len(values) > 1 else 0.0,
                         "worst": worst})
    return rows


def mismatch_table(rows, source):
    lines = [f"Written by meas/sweeps.py mismatch from the signoff sim runs in {source}.", "",
             "| fin (GHz) | corner | vid (mVppd) | figure | samples | mean | sigma | worst |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['fin'] / 1e9:g} | {row['corner']} | {1e3 * row['vid']:g} | {row['figure']} | "
                     f"{row['count']} | {row['mean']:.5g} | {row['sigma']:.3g} | {row['worst']:.5g} |")
    return "\n".join(lines) + "\n"


# crossings

def stability_margins(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}")
    margins = {}
    for row in csv.DictReader(lines):
        if row.get("row") == "stability":
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise SweepError(f"{path} has a stability value that is not a number: {row}")
            corner = row["where"].split()[0]
            margins[corner] = min(value, margins.get(corner, math.inf))
    if not margins:
        raise SweepError(f"{path} holds no stability row")
    return margins


def crossings_table(division, wake, margins, source):
    corners = sorted({run["corner"] for run in division} | {run["corner"] for run in wake} | set(margins))
    frequencies = sorted({run["fin"] for run in division})
    header = ["corner"]
    for fin in frequencies:
        header += [f"ratio {fin / 1e9:g} GHz", f"duty {fin / 1e9:g} GHz (%)", f"jitter {fin / 1e9:g} GHz (ps)"]
    header += ["idd 2 GHz (mA)", "t_wake (ns)", "ipd (uA)", "phase margin (deg)"]
    lines = [f"Written by meas/sweeps.py crossings from the signoff sim runs in {source}.", "",
             "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]

    def figure(runs, corner, name, fin=None, digits=5):
        for run in runs:
            if run["corner"] == corner and (fin is None or run["fin"] == fin) and run["sample"] is None:
                value = run["figures"].get(name)
                return f"{value:.{digits}g}" if value is not None else f"no figure ({run['reason']})"
        return "not run"

    for corner in corners:
        cells = [corner]
        for fin in frequencies:
            cells += [figure(division, corner, "ratio", fin, 6), figure(division, corner, "duty_pct", fin, 4),
                      figure(division, corner, "jitter_ps", fin, 3)]
        cells += [figure(division, corner, "idd_ma", 2e9, 4), figure(wake, corner, "t_wake_ns", 2e9, 4),
                  figure(wake, corner, "ipd_ua", 2e9, 3),
                  f"{margins[corner]:.4g}" if corner in margins else "not run"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# model

MODEL_POINTS = ("1g0", "1g5", "2g0", "2g5")
MODEL_COLUMNS = (("least_mvppd", "sens_{}_mv"), ("gain", "gain_{}"), ("clock_limit_vppd", "clock_limit_{}_vppd"),
                 ("least_clock_vppd", "least_clock_{}_vppd"))


def read_model_runs(folder):
    """Figures of the model bench by corner, from each corner's command.log."""
    base = Path(folder) / "spec" / "model"
    if not base.is_dir():
        raise SweepError(f"{base} does not exist")
    runs = {}
    for path in sorted(base.iterdir()):
        log = path / "command.log"
        if not path.is_dir() or not log.exists():
            raise SweepError(f"{path} has no command.log")
        figures, _ = read_figures(log)
        if "free_ghz" not in figures:
            raise SweepError(f"{log} holds no model parameters")
        runs[path.name] = figures
    if not runs:
        raise SweepError(f"{base} holds no runs")
    return runs


def model_csv(runs, source):
    buffer = io.StringIO()
    buffer.write(f"# written by meas/sweeps.py model from the signoff sim runs of the model bench in {source}\n")
    buffer.write("# least_mvppd is the model's least dividing input, empty where it does not divide up to 2 Vppd\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", "fin_ghz"] + [column for column, _ in MODEL_COLUMNS] + ["free_ghz", "wake_ns"])
    for corner, figures in runs.items():
        for point in MODEL_POINTS:
            values = []
            for _, name in MODEL_COLUMNS:
                value = figures.get(name.format(point))
                values.append("" if value is None else f"{value:.5g}")
            writer.writerow([corner, point.replace("g", ".")] + values
                            + [f"{figures['free_ghz']:.5g}", f"{figures['wake_delay_ns']:.4g}"])
    return buffer.getvalue()


def fault_table(clean, patched, sources, corner="tt"):
    if corner not in clean or corner not in patched:
        raise SweepError(f"both runs must hold the model bench at {corner}")
    clean_figures = clean[corner]
    patched_figures = patched[corner]
    names = sorted(set(clean_figures) | set(patched_figures))
    lines = [f"<!-- written by meas/sweeps.py fault from the model bench runs at {corner} in {sources} -->", "",
             "| Figure | Clean | Coupling capacitors at 1 x 1 um |", "|---|---|---|"]
    for name in names:
        before = clean_figures.get(name)
        after = patched_figures.get(name)
        lines.append(f"| {name} | {'none' if before is None else f'{before:g}'} | "
                     f"{'none' if after is None else f'{after:g}'} |")
    return "\n".join(lines) + "\n"


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="records of the division sweeps")
    parser.add_argument("record", choices=["sensitivity", "mismatch", "crossings", "model", "fault"])
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("stability", nargs="?",
                        help="crossings: the --out folder of the stability run, if not the same; "
                             "fault: the --out folder of the model bench on the patched copy")
    arguments = parser.parse_args(argv)
    try:
        if arguments.record == "model":
            sys.stdout.write(model_csv(read_model_runs(arguments.folder), arguments.folder))
            return 0
        if arguments.record == "fault":
            if not arguments.stability:
                raise SweepError("fault needs the clean and the patched run folders")
            sys.stdout.write(fault_table(read_model_runs(arguments.folder), read_model_runs(arguments.stability),
                                         f"{arguments.folder} and {arguments.stability}"))
            return 0
        runs = read_runs(arguments.folder, "div")
        if arguments.record == "crossings":
            table = crossings_table(runs, read_runs(arguments.folder, "wake"),
                                    stability_margins(arguments.stability or arguments.folder),
                                    " and ".join(filter(None, (arguments.folder, arguments.stability))))
            sys.stdout.write(table)
        elif arguments.record == "sensitivity":
            grid, rows = sensitivity_rows(runs)
            sys.stdout.write(sensitivity_csv(grid, rows, arguments.folder))
        else:
            sys.stdout.write(mismatch_table(mismatch_rows(runs), arguments.folder))
    except SweepError as error:
        print(f"{arguments.record}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
