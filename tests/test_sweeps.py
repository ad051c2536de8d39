import importlib.util
import subprocess
import sys
from pathlib import Path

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


# sensitivity

def test_least_dividing_is_the_lowest_of_an_unbroken_run():
    points = [(0.025, False), (0.05, True), (0.075, False), (0.1, True), (0.2, True)]
    assert sweeps.least_dividing(points) == 0.1


def test_least_dividing_in_either_order():
    points = [(0.2, True), (0.05, False), (0.1, True)]
    assert sweeps.least_dividing(points) == 0.1
    assert sweeps.least_dividing(list(reversed(points))) == 0.1


def test_no_least_when_the_highest_fails():
    assert sweeps.least_dividing([(0.1, True), (0.2, False)]) is None


def test_divides_within_the_band_only():
    assert sweeps.divides({"ratio": 4.0099})
    assert not sweeps.divides({"ratio": 4.0101})
    assert not sweeps.divides({"ratio": 2.0})
    assert not sweeps.divides({})


def test_sensitivity_from_run_folders(tmp_path):
    for vid, ratio in ((0.025, 3.1), (0.05, 4.002), (0.1, 4.001), (0.2, 4.0)):
        write_run(tmp_path, "ss_hot", "1000000000.0", vid, figures(ratio))
    write_run(tmp_path, "tt", "1000000000.0", 0.025, "div: no rising edges of out after settling\n")
    for vid in (0.05, 0.1, 0.2):
        write_run(tmp_path, "tt", "1000000000.0", vid, figures(4.0))
    grid, rows = sweeps.sensitivity_rows(sweeps.read_runs(tmp_path, "div"))
    assert grid == [0.025, 0.05, 0.1, 0.2]
    least = {row["corner"]: row["least"] for row in rows}
    assert least == {"ss_hot": 0.05, "tt": 0.05}
    text = sweeps.sensitivity_csv(grid, rows, "build/sensitivity")
    assert text.startswith("# written by meas/sweeps.py")
    assert "ss_hot,1,50,3.10000,4.00200,4.00100,4.00000" in text


def test_sensitivity_needs_every_grid_point(tmp_path):
    write_run(tmp_path, "tt", "1000000000.0", 0.1, figures(4.0))
    write_run(tmp_path, "tt", "1000000000.0", 0.2, figures(4.0))
    write_run(tmp_path, "ff_hot", "1000000000.0", 0.2, figures(4.0))
    with pytest.raises(sweeps.SweepError, match="no run at vid"):
        sweeps.sensitivity_rows(sweeps.read_runs(tmp_path, "div"))


def test_run_without_post_log_does_not_divide(tmp_path):
    write_run(tmp_path, "tt", "2000000000.0", 0.1, None)
    write_run(tmp_path, "tt", "2000000000.0", 0.2, figures(4.0))
    runs = sweeps.read_runs(tmp_path, "div")
    assert runs[0]["reason"] == "no post.log"
    assert sweeps.sensitivity_rows(runs)[1][0]["least"] == 0.2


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
