import argparse
import concurrent.futures
import csv
import io
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import prescaler as waveforms  # noqa: E402
import model as model_bench  # noqa: E402
from model import Search  # noqa: E402

RATIO = 4
FOLDER = re.compile(r"^(?P<corner>.+?)_fin_(?P<fin>[^_]+)(?:_mc_(?P<mc>[^_]+))?_vid_(?P<vid>[^_]+)(?:_sample_(?P<sample>\d+))?$")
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


# sensitivity window

WINDOW_CORNERS = ("tt", "ss_hot", "ff_hot")
WINDOW_FREQUENCIES = tuple(1.0e9 + 0.25e9 * step for step in range(7))
WINDOW_RANGE = (0.01, 0.4)
WINDOW_RESOLUTION = 0.05
# A search run judges 16 output periods after 25 ns, where the division rows judge 48 after 40 ns, so
# that the 21 searches stay affordable. Each deck holds pd high for its first 5 ns so that the logic
# starts in reset, and ready releases out 10.7 to 14.7 ns after pd falls, so the window starts where
# the model bench's searches do. Each period must lie within 0.01 input periods of four, as in the
# division rows and the model bench.
WINDOW_SETTLE = 25e-9
WINDOW_PERIODS = 16
WINDOW_TOLERANCE = 0.01
WINDOW_ROUNDS = 12
# the core's own frequency is read at vid = 0, where fin sets only the length of the run
FREE_FIN = 1.5e9
WINDOW_BENCH = "window"


def judge(time, out, fin, vdd, settle=WINDOW_SETTLE, periods=WINDOW_PERIODS, tolerance=WINDOW_TOLERANCE):
    """Worst output period in input periods, whether each of the judged periods lies within the tolerance
    of four input periods, and the mean output frequency after settling."""
    ratios, _, whole = waveforms.period_ratios(time, out, vdd / 2, fin, settle, periods)
    worst = float(ratios[abs(ratios - RATIO).argmax()]) if len(ratios) else 0.0
    good = whole and bool(all(abs(ratio - RATIO) <= tolerance for ratio in ratios))
    rises = waveforms.crossings(time, out, vdd / 2, rising=True)
    rises = rises[rises >= settle]
    frequency = (len(rises) - 1) / (rises[-1] - rises[0]) if len(rises) >= 2 else 0.0
    return {"ratio": worst, "divides": int(good), "out_ghz": frequency / 1e9}


def judge_run(directory, fin, vdd):
    record = waveforms.read_record(Path(directory) / "div.txt", ["time", "v(out)"])
    return judge(record["time"], record["v(out)"], fin, vdd)


def read_window_run(folder, bench=WINDOW_BENCH):
    """Figures of the single run under one signoff sim output folder."""
    base = Path(folder) / "spec" / bench
    points = sorted(path for path in base.iterdir() if path.is_dir()) if base.is_dir() else []
    if len(points) != 1:
        raise SweepError(f"{base} holds {len(points)} run folders, not one")
    log = points[0] / "post.log"
    if not log.exists():
        raise SweepError(f"{points[0]} has no post.log, so the run failed; see its run.log")
    figures, reason = read_figures(log)
    missing = [name for name in ("ratio", "divides", "out_ghz") if name not in figures]
    if missing:
        raise SweepError(f"{log} has no {', '.join(missing)}: {reason}")
    if figures["divides"] not in (0, 1):
        raise SweepError(f"{log} gives divides = {figures['divides']:g}, not 0 or 1")
    return figures


def signoff_launcher(config, out, bench=WINDOW_BENCH):
    """A function that makes one signoff sim run, each in its own folder, and returns its figures."""

    def launch(corner, fin, vid):
        folder = Path(out) / f"{corner}_{fin / 1e9:g}ghz_{vid * 1e3:.3f}mv"
        folder.mkdir(parents=True, exist_ok=True)
        command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--at", f"fin={fin:g}", "--at", f"vid={vid:g}", "--at", f"settle={WINDOW_SETTLE:g}",
                   "--at", f"periods={WINDOW_PERIODS + 2}", "--out", str(folder)]
        # signoff sim exits non-zero on a missed row or a failed run, so the run's own figures decide
        with open(folder.with_name(folder.name + ".log"), "w") as log:
            subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        return read_window_run(folder, bench)
    return launch


class WindowPoint:
    def __init__(self, corner, fin):
        self.corner = corner
        self.fin = fin
        self.search = Search(WINDOW_RANGE[0], WINDOW_RANGE[1], WINDOW_RESOLUTION, 1)
        self.rounds = 0


def run_window(corners, frequencies, launch, jobs, rounds=WINDOW_ROUNDS):
    """Every search and each corner's free run, with at most jobs runs at once. Each search takes its
    next point as soon as its last one ends, and the longest runs start first."""
    points = [WindowPoint(corner, fin) for fin in sorted(frequencies) for corner in corners]
    free = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        active = {}

        def submit(point):
            if point.rounds >= rounds:
                raise SweepError(f"the search at {point.corner}, {point.fin / 1e9:g} GHz is open after {rounds} rounds")
            point.rounds += 1
            for vid in point.search.next_points():
                active[pool.submit(launch, point.corner, point.fin, vid)] = (point, vid)

        try:
            for corner in corners:
                active[pool.submit(launch, corner, FREE_FIN, 0.0)] = (corner, 0.0)
            for point in points:
                submit(point)
            while active:
                finished, _ = concurrent.futures.wait(active, return_when=concurrent.futures.FIRST_COMPLETED)
                for future in finished:
                    owner, vid = active.pop(future)
                    figures = future.result()
                    if isinstance(owner, str):
                        free[owner] = figures
                        continue
                    owner.search.record(vid, bool(figures["divides"]), figures)
                    if not owner.search.done() and owner not in [point for point, _ in active.values()]:
                        submit(owner)
        finally:
            for future in active:
                future.cancel()
    return points, free


def window_rows(points, free):
    rows = []
    for point in sorted(points, key=lambda point: (point.corner, point.fin)):
        least, bound = point.search.least()
        failing = point.search.highest_failing()
        if least == math.inf:
            status, ratio = "none", point.search.results[point.search.top][1]["ratio"]
        else:
            status = "below_range" if bound else "divides"
            ratio = point.search.results[least][1]["ratio"]
        frequency = free[point.corner]["out_ghz"]
        rows.append({
            "corner": point.corner,
            "fin": point.fin,
            "status": status,
            "least": None if least == math.inf else least,
            "failing": failing,
            "ratio": ratio,
            "runs": len(point.search.results),
            # out runs at half the core's own frequency
            "core_free_ghz": 2 * frequency if frequency > 0 else None,
        })
    return rows


def window_csv(rows, source, command):
    buffer = io.StringIO()
    buffer.write(f"# written by meas/sweeps.py window from the signoff sim runs in {source}\n")
    buffer.write(f"# run: {command}\n")
    buffer.write(f"# each run: signoff sim CONFIG {WINDOW_BENCH} --corner CORNER --samples 0 -j 1 --at fin=FIN "
                 f"--at vid=VID --at settle={WINDOW_SETTLE:g} --at periods={WINDOW_PERIODS + 2} (benches/div.sp)\n")
    low, high = RATIO - WINDOW_TOLERANCE, RATIO + WINDOW_TOLERANCE
    buffer.write(f"# a run divides when each of the {WINDOW_PERIODS} output periods after {WINDOW_SETTLE * 1e9:g} ns "
                 f"lies within {WINDOW_TOLERANCE:g} input periods of four ({low:g} to {high:g})\n")
    buffer.write(f"# vid is bisected from {WINDOW_RANGE[0] * 1e3:g} to {WINDOW_RANGE[1] * 1e3:g} mVppd to "
                 f"{100 * WINDOW_RESOLUTION:g} %, least_mvppd is the lowest dividing vid and highest_failing_mvppd "
                 "the highest failing vid below it\n")
    buffer.write(f"# status none: no division at {WINDOW_RANGE[1] * 1e3:g} mVppd, below_range: division at "
                 f"{WINDOW_RANGE[0] * 1e3:g} mVppd\n")
    buffer.write(f"# core_free_ghz is 2 fin / ratio of a run with vid = 0 at {FREE_FIN / 1e9:g} GHz\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", "fin_ghz", "status", "least_mvppd", "highest_failing_mvppd", "ratio_at_least",
                     "runs", "core_free_ghz"])
    for row in rows:
        writer.writerow([
            row["corner"], f"{row['fin'] / 1e9:g}", row["status"],
            "" if row["least"] is None else f"{1e3 * row['least']:.4g}",
            "" if row["failing"] is None else f"{1e3 * row['failing']:.4g}",
            f"{row['ratio']:.5f}", row["runs"],
            "" if row["core_free_ghz"] is None else f"{row['core_free_ghz']:.4f}",
        ])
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


def read_window(path):
    """Transistor window by (corner, fin in GHz), as (status, least in mVppd or None)."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}")
    window = {}
    for row in csv.DictReader(lines):
        try:
            fin = float(row["fin_ghz"])
            least = float(row["least_mvppd"]) if row["least_mvppd"] else None
            status = row["status"]
        except (KeyError, TypeError, ValueError):
            raise SweepError(f"{path} has a row that is not a window point: {row}")
        if status not in ("divides", "below_range", "none") or (least is None) != (status == "none"):
            raise SweepError(f"{path} has a row whose status and least input disagree: {row}")
        window[(row["corner"], fin)] = (status, least)
    if not window:
        raise SweepError(f"{path} holds no rows")
    return window


def agreement_pct(model, transistor):
    """100 x abs(model / transistor - 1), or None where the transistor figure is no measured value."""
    status, least = transistor
    if status != "divides" or model is None:
        return None
    return 100 * abs(model / least - 1)


def model_csv(runs, source, window=None, window_source=None):
    buffer = io.StringIO()
    buffer.write(f"# written by meas/sweeps.py model from the signoff sim runs of the model bench in {source}\n")
    buffer.write("# least_mvppd is the model's least dividing input, empty where it does not divide up to 2 Vppd\n")
    columns = [column for column, _ in MODEL_COLUMNS]
    if window is not None:
        buffer.write(f"# transistor_mvppd is the least dividing input of the transistor window in {window_source}, "
                     "agree_pct is 100 abs(model / transistor - 1), empty where the window gives no measured value\n")
        buffer.write(f"# the model's search judges {model_bench.SEARCH_PERIODS} output periods after "
                     f"{model_bench.SEARCH_SETTLE * 1e9:g} ns past its wake-up delay, each within "
                     f"{model_bench.RATIO_TOLERANCE:g} of four input periods\n")
        columns += ["transistor_status", "transistor_mvppd", "agree_pct"]
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", "fin_ghz"] + columns + ["free_ghz", "wake_ns"])
    for corner, figures in runs.items():
        for point in MODEL_POINTS:
            values = []
            for _, name in MODEL_COLUMNS:
                value = figures.get(name.format(point))
                values.append("" if value is None else f"{value:.5g}")
            if window is not None:
                fin = float(point.replace("g", "."))
                if (corner, fin) not in window:
                    raise SweepError(f"{window_source} has no point at {corner}, {fin:g} GHz")
                status, least = window[(corner, fin)]
                model = figures.get(MODEL_COLUMNS[0][1].format(point))
                agree = agreement_pct(model, window[(corner, fin)])
                values += [status, "" if least is None else f"{least:.4g}", "" if agree is None else f"{agree:.1f}"]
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

def numbers(text):
    return [float(word) for word in text.split(",") if word]


def main(argv=None):
    parser = argparse.ArgumentParser(description="records of the division sweeps")
    parser.add_argument("record", choices=["window", "judge", "mismatch", "crossings", "model", "fault"])
    parser.add_argument("folder", nargs="?",
                        help="the --out folder of signoff sim; window: the folder for its runs")
    parser.add_argument("stability", nargs="?",
                        help="crossings: the --out folder of the stability run, if not the same; "
                             "fault: the --out folder of the model bench on the patched copy")
    parser.add_argument("--config", default="design/sensitivity.toml", help="window: the configuration with its bench")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="window: runs at once")
    parser.add_argument("--corners", default=",".join(WINDOW_CORNERS), help="window: corners")
    parser.add_argument("--frequencies", type=numbers, default=list(WINDOW_FREQUENCIES), help="window: fin in Hz")
    parser.add_argument("--transistor", help="model: the window record to compare the model with")
    parser.add_argument("--wake", help="crossings: the --out folder of the wake runs, if not the same")
    arguments = parser.parse_args(argv)
    try:
        if arguments.record == "judge":
            figures = judge_run(os.environ.get("SIGNOFF_DIR", "."), waveforms.read_positive("SIGNOFF_FIN"),
                                waveforms.read_positive("SIGNOFF_VDD"))
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        if not arguments.folder:
            raise SweepError("a folder is needed")
        if arguments.record == "window":
            corners = [corner for corner in arguments.corners.split(",") if corner]
            launch = signoff_launcher(arguments.config, arguments.folder)
            points, free = run_window(corners, arguments.frequencies, launch, arguments.jobs)
            command = shlex.join(["meas/sweeps.py"] + list(sys.argv[1:] if argv is None else argv))
            sys.stdout.write(window_csv(window_rows(points, free), arguments.folder, command))
            return 0
        if arguments.record == "model":
            transistor = read_window(arguments.transistor) if arguments.transistor else None
            sys.stdout.write(model_csv(read_model_runs(arguments.folder), arguments.folder, transistor,
                                       arguments.transistor))
            return 0
        if arguments.record == "fault":
            if not arguments.stability:
                raise SweepError("fault needs the clean and the patched run folders")
            sys.stdout.write(fault_table(read_model_runs(arguments.folder), read_model_runs(arguments.stability),
                                         f"{arguments.folder} and {arguments.stability}"))
            return 0
        runs = read_runs(arguments.folder, "div")
        if arguments.record == "crossings":
            table = crossings_table(runs, read_runs(arguments.wake or arguments.folder, "wake"),
                                    stability_margins(arguments.stability or arguments.folder),
                                    " and ".join(filter(None, (arguments.folder, arguments.wake,
                                                               arguments.stability))))
            sys.stdout.write(table)
        else:
            sys.stdout.write(mismatch_table(mismatch_rows(runs), arguments.folder))
    except (SweepError, waveforms.MeasurementError) as error:
        print(f"{arguments.record}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
