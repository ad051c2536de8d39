import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "meas" / "sweeps.py"
specification = importlib.util.spec_from_file_location("prescaler_sweeps", SCRIPT)
sweeps = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sweeps)


def write_run(base, corner, fin, vid, text, sample=None):
    name = f"{corner}_fin_{fin}_vid_{vid}" + (f"_sample_{sample}" if sample is not None else "")
    folder = base / "spec" / "div" / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)


def figures(ratio, duty=50.0, jitter=0.8):
    return f"ratio = {ratio}\nduty_pct = {duty}\nidd_ma = 3.7\njitter_ps = {jitter}\ninput_vppd = 0.2\n"


# sensitivity window

FIN = 2e9
VDD = 1.8


def clock(fin, ratio, stop=60e-9, step=5e-12):
    time = np.arange(0, stop, step)
    return time, VDD / 2 * (1 + np.sin(2 * np.pi * time * fin / ratio))


def test_judge_reads_a_division_by_four():
    figures = sweeps.judge(*clock(FIN, 4.0), FIN, VDD)
    assert figures["divides"] == 1
    assert figures["ratio"] == pytest.approx(4.0, abs=1e-3)
    assert figures["out_ghz"] == pytest.approx(0.5, rel=1e-3)


def test_judge_takes_a_hundredth_of_an_input_period():
    assert sweeps.judge(*clock(FIN, 4.008), FIN, VDD)["divides"] == 1
    assert sweeps.judge(*clock(FIN, 3.992), FIN, VDD)["divides"] == 1
    off = sweeps.judge(*clock(FIN, 4.02), FIN, VDD)
    assert off["divides"] == 0
    assert off["ratio"] == pytest.approx(4.02, abs=2e-3)


def test_judge_gives_the_free_frequency_of_a_free_run():
    figures = sweeps.judge(*clock(FIN, 2 * FIN / 0.7456e9, stop=120e-9), FIN, VDD)
    assert figures["divides"] == 0
    assert 2 * figures["out_ghz"] == pytest.approx(0.7456, rel=1e-3)


def test_judge_fails_a_stalled_output():
    time, out = clock(FIN, 4.0, stop=30e-9)
    out[time > 20e-9] = 0.0
    figures = sweeps.judge(time, out, FIN, VDD)
    assert figures["divides"] == 0


def write_window_run(folder, text, name="tt_fin_2e9_vid_0.1"):
    point = folder / "spec" / "window" / name
    point.mkdir(parents=True)
    if text is not None:
        (point / "post.log").write_text(text)
    return folder


def test_window_run_reads_its_figures(tmp_path):
    folder = write_window_run(tmp_path, "ratio = 4.002\ndivides = 1\nout_ghz = 0.5\n")
    assert sweeps.read_window_run(folder) == {"ratio": 4.002, "divides": 1.0, "out_ghz": 0.5}


@pytest.mark.parametrize("text", [None, "ratio = four\ndivides = 1\nout_ghz = 0.5\n",
                                  "window: no rising edges\n", "ratio = 4\ndivides = 0.5\nout_ghz = 0.5\n"])
def test_a_missing_or_garbled_window_run_fails(tmp_path, text):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_window_run(write_window_run(tmp_path, text))


def test_a_window_folder_without_its_run_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_window_run(tmp_path)
    write_window_run(tmp_path, "ratio = 4\ndivides = 1\nout_ghz = 0.5\n")
    write_window_run(tmp_path, "ratio = 4\ndivides = 1\nout_ghz = 0.5\n", name="tt_fin_2e9_vid_0.2")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_window_run(tmp_path)


def synthetic(thresholds, free_ghz=0.75):
    """A launcher whose chain divides from a threshold a point; None never divides."""
    calls = []

    def launch(corner, fin, vid):
        calls.append((corner, fin, vid))
        if vid == 0:
            return {"ratio": 2 * fin / (free_ghz * 1e9), "divides": 0, "out_ghz": free_ghz / 2}
        threshold = thresholds[(corner, fin)]
        good = threshold is not None and vid >= threshold
        return {"ratio": 4.001 if good else 5.3, "divides": int(good), "out_ghz": fin / 4e9}
    return launch, calls


def test_window_bisection_lands_within_five_percent():
    launch, calls = synthetic({("tt", 1e9): 0.0537, ("tt", 2e9): 0.2213})
    points, free = sweeps.run_window(["tt"], [1e9, 2e9], launch, jobs=3)
    rows = {row["fin"]: row for row in sweeps.window_rows(points, free)}
    for fin, threshold in ((1e9, 0.0537), (2e9, 0.2213)):
        assert rows[fin]["status"] == "divides"
        assert threshold <= rows[fin]["least"] <= 1.05 * threshold
        assert rows[fin]["failing"] < threshold
        assert rows[fin]["runs"] <= 8
    assert rows[1e9]["core_free_ghz"] == pytest.approx(0.75)
    assert len([call for call in calls if call[2] == 0]) == 1


def test_window_point_that_never_divides():
    launch, _ = synthetic({("ss_hot", 2.5e9): None})
    points, free = sweeps.run_window(["ss_hot"], [2.5e9], launch, jobs=1)
    row = sweeps.window_rows(points, free)[0]
    assert row["status"] == "none"
    assert row["least"] is None
    assert row["ratio"] == 5.3
    assert max(points[0].search.results) == sweeps.WINDOW_RANGE[1]


def test_window_point_below_the_range():
    launch, _ = synthetic({("tt", 1.5e9): 0.002})
    points, free = sweeps.run_window(["tt"], [1.5e9], launch, jobs=2)
    row = sweeps.window_rows(points, free)[0]
    assert row["status"] == "below_range"
    assert row["least"] == sweeps.WINDOW_RANGE[0]


def test_window_stops_on_a_failed_run():
    def launch(corner, fin, vid):
        if vid > 0.05:
            raise sweeps.SweepError("no post.log")
        return {"ratio": 5.0, "divides": 0, "out_ghz": 0.4}
    with pytest.raises(sweeps.SweepError):
        sweeps.run_window(["tt"], [1e9], launch, jobs=2)


def test_window_record_says_what_was_judged():
    launch, _ = synthetic({("tt", 1e9): 0.0537, ("tt", 2.5e9): None})
    points, free = sweeps.run_window(["tt"], [1e9, 2.5e9], launch, jobs=2)
    text = sweeps.window_csv(sweeps.window_rows(points, free), "build/sensitivity", "meas/sweeps.py window")
    lines = text.splitlines()
    assert lines[0].startswith("# written by meas/sweeps.py window")
    assert "16 output periods after 25 ns" in text and "0.01 input periods of four (3.99 to 4.01)" in text
    rows = [line for line in lines if line.startswith("tt,")]
    assert rows[0].startswith("tt,1,divides,")
    assert rows[1].startswith("tt,2.5,none,,")
    assert rows[1].endswith(",0.7500")


def test_window_frequencies():
    # the specified range, 1.0 to 2.5 GHz, in steps of 0.25 GHz
    assert len(sweeps.WINDOW_FREQUENCIES) == 7
    assert sweeps.WINDOW_FREQUENCIES[0] == 1.0e9 and sweeps.WINDOW_FREQUENCIES[-1] == 2.5e9


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "tt", "2000000000.0", 0.2, "ratio = four\n")
    with pytest.raises(sweeps.SweepError, match="not a number"):
        sweeps.read_runs(tmp_path, "div")


def test_stray_folder_fails(tmp_path):
    (tmp_path / "spec" / "div" / "notes").mkdir(parents=True)
    with pytest.raises(sweeps.SweepError, match="not a run folder"):
        sweeps.read_runs(tmp_path, "div")


def test_missing_output_folder_fails(tmp_path):
    with pytest.raises(sweeps.SweepError, match="does not exist"):
        sweeps.read_runs(tmp_path, "div")


# mismatch

def test_mismatch_statistics(tmp_path):
    for sample, (ratio, duty) in enumerate(((4.002, 49.0), (3.997, 52.0), (4.001, 50.0))):
        write_run(tmp_path, "tt", "2000000000.0", 0.2, figures(ratio, duty), sample=sample)
    write_run(tmp_path, "tt", "2000000000.0", 0.2, figures(4.5))
    rows = {row["figure"]: row for row in sweeps.mismatch_rows(sweeps.read_runs(tmp_path, "div"))}
    assert rows["ratio"]["count"] == 3
    assert rows["ratio"]["worst"] == 3.997
    assert rows["duty_pct"]["worst"] == 52.0
    assert rows["duty_pct"]["mean"] == pytest.approx(50.333333)
    assert rows["duty_pct"]["sigma"] == pytest.approx(1.527525)


def test_mismatch_worst_in_either_order(tmp_path):
    for sample, ratio in enumerate((3.996, 4.003)):
        write_run(tmp_path, "tt", "1000000000.0", 0.2, figures(ratio), sample=sample)
    rows = {row["figure"]: row for row in sweeps.mismatch_rows(sweeps.read_runs(tmp_path, "div"))}
    assert rows["ratio"]["worst"] == 3.996


def test_mismatch_sample_without_figures_fails(tmp_path):
    write_run(tmp_path, "tt", "1000000000.0", 0.2, figures(4.0), sample=0)
    write_run(tmp_path, "tt", "1000000000.0", 0.2, "div: no rising edges of out after settling\n", sample=1)
    with pytest.raises(sweeps.SweepError, match="sample 1"):
        sweeps.mismatch_rows(sweeps.read_runs(tmp_path, "div"))


# crossings

def test_crossings_table(tmp_path):
    write_run(tmp_path, "ss_cold_low_rc", "1000000000.0", 0.2, figures(4.001))
    write_run(tmp_path, "ss_cold_low_rc", "2000000000.0", 0.2, figures(3.998, 51.2))
    wake = tmp_path / "spec" / "wake" / "ss_cold_low_rc_fin_2000000000.0_vid_0.2"
    wake.mkdir(parents=True)
    (wake / "post.log").write_text("t_wake_ns = 14.2\nipd_ua = 0.012\n")
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nstability,ss_cold_low_rc,97.5,deg,schematic\n"
        "stability,ss_cold_low_rc,180.0,deg,schematic\n")
    table = sweeps.crossings_table(sweeps.read_runs(tmp_path, "div"), sweeps.read_runs(tmp_path, "wake"),
                                   sweeps.stability_margins(tmp_path), "build/crossings")
    row = table.splitlines()[-1]
    assert row.startswith("| ss_cold_low_rc | 4.001 | 50 | 0.8 | 3.998 | 51.2 |")
    assert row.endswith("| 3.7 | 14.2 | 0.012 | 97.5 |")


def test_crossings_need_the_stability_row(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nwake,tt,14,ns,schematic\n")
    with pytest.raises(sweeps.SweepError, match="no stability row"):
        sweeps.stability_margins(tmp_path)


def test_crossings_with_the_stability_run_apart(tmp_path):
    division, stability = tmp_path / "division", tmp_path / "stability"
    write_run(division, "ff_cold_high_rc", "2000000000.0", 0.2, figures(4.002))
    wake = division / "spec" / "wake" / "ff_cold_high_rc_fin_2000000000.0_vid_0.2"
    wake.mkdir(parents=True)
    (wake / "post.log").write_text("t_wake_ns = 7.1\nipd_ua = 0.3\n")
    (stability / "spec").mkdir(parents=True)
    (stability / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nstability,ff_cold_high_rc,110.2,deg,schematic\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "crossings", str(division), str(stability)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    row = result.stdout.splitlines()[-1]
    assert row.startswith("| ff_cold_high_rc | 4.002 |")
    assert row.endswith("| 7.1 | 0.3 | 110.2 |")
    # without its own folder the stability row is looked for among the division runs
    result = subprocess.run([sys.executable, str(SCRIPT), "crossings", str(division)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "values.csv" in result.stderr


# model

MODEL_LOG = """gain_1g0 = 7.78
clock_limit_1g0_vppd = 0.829
least_clock_1g0_vppd = 0.164
gain_1g5 = 7.30
clock_limit_1g5_vppd = 0.828
least_clock_1g5_vppd = 0.019
gain_2g0 = 6.60
clock_limit_2g0_vppd = 0.824
least_clock_2g0_vppd = 0.196
gain_2g5 = 5.89
clock_limit_2g5_vppd = 0.815
free_ghz = 0.7465
wake_delay_ns = 6.6
sens_1g0_mv = 21.96
sens_1g5_mv = 2.693
sens_2g0_mv = 31.4
the model does not divide at 2.5 GHz up to 2000 mVppd
agree_pct = 13.55
"""


def write_model_run(base, corner, text):
    folder = base / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_model_record_lists_every_point(tmp_path):
    write_model_run(tmp_path, "tt", MODEL_LOG)
    lines = sweeps.model_csv(sweeps.read_model_runs(tmp_path), "runs").splitlines()
    assert lines[2] == "corner,fin_ghz,least_mvppd,gain,clock_limit_vppd,least_clock_vppd,free_ghz,wake_ns"
    assert lines[3] == "tt,1.0,21.96,7.78,0.829,0.164,0.7465,6.6"
    assert lines[6] == "tt,2.5,,5.89,0.815,,0.7465,6.6"


def test_model_record_fails_without_parameters(tmp_path):
    write_model_run(tmp_path, "tt", "the command of bench model exited with 1\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_model_runs(tmp_path)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_model_runs(tmp_path / "missing")


def test_fault_table_sets_the_runs_side_by_side(tmp_path):
    write_model_run(tmp_path / "clean", "tt", MODEL_LOG)
    write_model_run(tmp_path / "patched", "tt", MODEL_LOG.replace("gain_1g0 = 7.78", "gain_1g0 = 0.21")
                    .replace("agree_pct = 13.55\n", ""))
    table = sweeps.fault_table(sweeps.read_model_runs(tmp_path / "clean"),
                               sweeps.read_model_runs(tmp_path / "patched"), "runs")
    assert "| gain_1g0 | 7.78 | 0.21 |" in table
    assert "| agree_pct | 13.55 | none |" in table


WINDOW_RECORD = """# written by meas/sweeps.py window from the signoff sim runs in build/sensitivity
corner,fin_ghz,status,least_mvppd,highest_failing_mvppd,ratio_at_least,runs,core_free_ghz
tt,1,divides,18.4,17.6,4.00100,8,0.7456
tt,1.5,below_range,10,,4.00100,8,0.7456
tt,2,divides,40,38.5,4.00100,8,0.7456
tt,2.5,none,,400,5.10000,8,0.7456
"""


def test_agreement_is_a_percentage_of_the_transistor_figure():
    assert sweeps.agreement_pct(120.0, ("divides", 100.0)) == pytest.approx(20.0)
    assert sweeps.agreement_pct(50.0, ("divides", 100.0)) == pytest.approx(50.0)
    assert sweeps.agreement_pct(5.0, ("below_range", 10.0)) is None
    assert sweeps.agreement_pct(None, ("none", None)) is None


def test_model_record_against_the_window(tmp_path):
    write_model_run(tmp_path, "tt", MODEL_LOG)
    (tmp_path / "sensitivity.csv").write_text(WINDOW_RECORD)
    window = sweeps.read_window(tmp_path / "sensitivity.csv")
    lines = sweeps.model_csv(sweeps.read_model_runs(tmp_path), "runs", window, "sensitivity.csv").splitlines()
    header = [line for line in lines if line.startswith("corner,")][0]
    assert header.endswith("transistor_status,transistor_mvppd,agree_pct,free_ghz,wake_ns")
    rows = [line for line in lines if line.startswith("tt,")]
    assert rows[0] == "tt,1.0,21.96,7.78,0.829,0.164,divides,18.4,19.3,0.7465,6.6"
    assert rows[1].split(",")[6:9] == ["below_range", "10", ""]
    assert rows[3].split(",")[6:9] == ["none", "", ""]


def test_window_record_with_a_garbled_row_fails(tmp_path):
    (tmp_path / "sensitivity.csv").write_text(WINDOW_RECORD.replace("tt,2.5,none,,", "tt,2.5,none,12,"))
    with pytest.raises(sweeps.SweepError):
        sweeps.read_window(tmp_path / "sensitivity.csv")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_window(tmp_path / "missing.csv")


def judge_command(folder, environment=None):
    variables = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_FIN": "2e9", "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, str(SCRIPT), "judge"], env=variables | (environment or {}),
                          capture_output=True, text=True)


def test_judge_command_prints_the_figures_of_a_run(tmp_path):
    time, out = clock(FIN, 4.0)
    rows = "\n".join(f"{t:.6e} {v:.6f}" for t, v in zip(time, out))
    (tmp_path / "div.txt").write_text("time v(out)\n" + rows + "\n")
    done = judge_command(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "divides = 1\n" in done.stdout
    assert "out_ghz = 0.5" in done.stdout


@pytest.mark.parametrize("record", [None, "time v(out)\n0 zero\n1e-9 1.8\n", "time v(pd)\n0 0\n1e-9 1.8\n"])
def test_judge_command_fails_on_a_missing_or_garbled_record(tmp_path, record):
    if record is not None:
        (tmp_path / "div.txt").write_text(record)
    done = judge_command(tmp_path)
    assert done.returncode == 1
    assert "divides" not in done.stdout
