import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import records  # noqa: E402

COLUMNS = {"v(xdut.i1)": "i1_v", "v(out)": "out_v"}


def write_wrdata(path, time, columns):
    lines = [" time " + " ".join(columns)]
    for index, value in enumerate(time):
        lines.append(" " + " ".join(f"{number:.9e}" for number in [value] + [columns[name][index] for name in columns]))
    path.write_text("\n".join(lines) + "\n")


def read_csv(text):
    lines = text.splitlines()
    data = np.array([[float(field) for field in line.split(",")] for line in lines[2:]])
    return lines[0], lines[1].split(","), data


def test_known_waveform_is_resampled_onto_the_grid(tmp_path):
    # uneven solver steps of 1 to 5 ps under a 1 GHz sine and a slow ramp
    steps = np.resize([1e-12, 3e-12, 5e-12, 2e-12], 3000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    path = tmp_path / "phases.txt"
    write_wrdata(path, time, {"v(xdut.i1)": 1.2 + 0.3 * np.sin(2 * np.pi * 1e9 * time), "v(out)": 1e8 * time})

    text = records.record_csv(path, COLUMNS, 2e-9, 6e-9, 10e-12, "written by test")
    first, header, data = read_csv(text)
    assert first == "# written by test"
    assert header == ["time_ns", "i1_v", "out_v"]
    assert len(data) == 401
    assert data[0, 0] == pytest.approx(2.0) and data[-1, 0] == pytest.approx(6.0)
    assert np.allclose(np.diff(data[:, 0]), 0.01)
    expected = 1.2 + 0.3 * np.sin(2 * np.pi * data[:, 0])
    # a 5 ps chord of a 0.3 V sine at 1 GHz sags by about 0.15 mV
    assert np.max(np.abs(data[:, 1] - expected)) < 3e-4
    assert np.allclose(data[:, 2], 0.1 * data[:, 0], atol=1e-5)


def test_window_outside_the_record_fails(tmp_path):
    path = tmp_path / "phases.txt"
    time = np.linspace(0, 5e-9, 101)
    write_wrdata(path, time, {"v(xdut.i1)": time, "v(out)": time})
    with pytest.raises(records.RecordError, match="covers 0 to 5 ns"):
        records.record_csv(path, COLUMNS, 4e-9, 8e-9, 10e-12, "written by test")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "phases.txt"
    time = np.linspace(0, 5e-9, 101)
    write_wrdata(path, time, {"v(xdut.i1)": time})
    with pytest.raises(records.RecordError, match=r"no column v\(out\)"):
        records.record_csv(path, COLUMNS, 1e-9, 2e-9, 10e-12, "written by test")


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.replace("e-", "x-", 1), "line 41 is not numeric"),
    (lambda line: line[:20], "line 41 has 2 fields, not 3"),
], ids=["letter", "cut"])
def test_garbled_line_fails(tmp_path, garble, message):
    path = tmp_path / "phases.txt"
    time = np.linspace(0, 5e-9, 101)
    write_wrdata(path, time, {"v(xdut.i1)": time, "v(out)": time})
    lines = path.read_text().splitlines()
    lines[40] = garble(lines[40])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError, match=message):
        records.record_csv(path, COLUMNS, 1e-9, 2e-9, 10e-12, "written by test")


def test_netlist_from_the_cell_labels(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench phases\n* presc_twdiv, extracted by Magic\n.subckt presc_twdiv a b\n.ends\n"
        "* sky130_fd_sc_hd__inv_2\n* presc_bias\n* presc_msdiv\n")
    assert records.netlist_of(tmp_path) == "presc_twdiv extracted with presc_bias and presc_msdiv schematic"


# tables from the printed figures

def park_run(base, corner, phase, figures, log=None):
    folder = base / "spec" / "park" / f"{corner}_fin_2000000000.0_phase_{phase}_vid_0.2"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* presc_twdiv, extracted by Magic\n* presc_cml2cmos\n")
    text = "".join(f"{name} = {value}\n" for name, value in figures.items()) if log is None else log
    (folder / "post.log").write_text(text)
    return folder


PARKED = {"rises_after_pd": 0, "out_high_after_ns": 0, "pd_phase_pct": 88.75}


def test_park_table_from_the_post_logs(tmp_path):
    park_run(tmp_path, "ss_cold", "0.5", {"rises_after_pd": 0, "out_high_after_ns": 0.3125, "pd_phase_pct": 38.8})
    park_run(tmp_path, "tt", "0.25", {"rises_after_pd": 0, "out_high_after_ns": 0, "pd_phase_pct": 13.75})
    park_run(tmp_path, "tt", "0.0", PARKED)
    text = records.park_document(tmp_path, "design/park.toml")
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ss_cold")]
    # tt before ss_cold, and by phase within a corner
    assert rows == ["| tt | 2 | 0 | 88.8 | low | 0 | 0.000 |", "| tt | 2 | 0.25 | 13.8 | low | 0 | 0.000 |",
                    "| ss_cold | 2 | 0.5 | 38.8 | high | 0 | 0.312 |"]
    assert "None of the 3 runs gives a rising edge" in text
    assert "`make park`" in text and "presc_twdiv extracted with presc_cml2cmos schematic" in text


def test_park_table_names_a_late_pulse(tmp_path):
    park_run(tmp_path, "tt", "0.0", dict(PARKED, rises_after_pd=1))
    park_run(tmp_path, "tt", "0.5", PARKED)
    text = records.park_document(tmp_path, "design/park.toml")
    assert "| tt | 2 | 0 | 88.8 | low | 1 | 0.000 |" in text
    assert "1 of the 2 runs gives a rising edge" in text


@pytest.mark.parametrize("log, message", [
    ("rises_after_pd = 0\npd_phase_pct = 10\n", "no out_high_after_ns"),
    ("park: out does not run in the 5 output periods before pd rises\n", "does not run"),
    ("rises_after_pd = none\nout_high_after_ns = 0\npd_phase_pct = 10\n", "not a number"),
    ("", "empty post.log"),
], ids=["missing figure", "failed run", "garbled", "empty"])
def test_park_table_fails_on_a_bad_run(tmp_path, log, message):
    park_run(tmp_path, "tt", "0.0", PARKED)
    park_run(tmp_path, "tt", "0.5", {}, log=log)
    with pytest.raises(records.RecordError, match=message):
        records.park_document(tmp_path, "design/park.toml")


def test_park_table_fails_without_runs(tmp_path):
    with pytest.raises(records.RecordError, match="does not exist"):
        records.park_document(tmp_path, "design/park.toml")
    (tmp_path / "spec" / "park").mkdir(parents=True)
    with pytest.raises(records.RecordError, match="holds no runs"):
        records.park_document(tmp_path, "design/park.toml")
    (tmp_path / "spec" / "park" / "tt_fin_2e9_vid_0.2").mkdir()
    with pytest.raises(records.RecordError, match="not a run folder"):
        records.park_document(tmp_path, "design/park.toml")


def wake_run(base, corner, fin, figures):
    folder = base / "spec" / "wake" / f"{corner}_fin_{fin}_vid_0.2"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* presc_cml2cmos\n")
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


@pytest.mark.parametrize("shorter, verdict", [
    (101.48, "at least 90 % of the second in every run"), (89.9, "shorter than 90 % of the second in 1 of the 2"),
])
def test_first_pulse_table(tmp_path, shorter, verdict):
    wake_run(tmp_path, "ss_cold", "2500000000.0", {"t_wake_ns": 17.603, "ipd_ua": 0.15, "runts": 0,
                                                   "first_pulse_pct": shorter})
    wake_run(tmp_path, "ss_cold", "2000000000.0", {"t_wake_ns": 16.8, "runts": 0, "first_pulse_pct": 100.7})
    text = records.first_pulse_document(tmp_path, "signoff/prescaler.toml")
    rows = [line for line in text.splitlines() if line.startswith("| ss_cold")]
    assert rows == ["| ss_cold | 2 | 100.7 | 16.80 | 0 |", f"| ss_cold | 2.5 | {shorter:.1f} | 17.60 | 0 |"]
    assert verdict in text
    assert "`make first-pulse`" in text


def test_first_pulse_table_needs_the_figure(tmp_path):
    wake_run(tmp_path, "ss_cold", "2000000000.0", {"t_wake_ns": 16.8, "runts": 0})
    with pytest.raises(records.RecordError, match="no first_pulse_pct"):
        records.first_pulse_document(tmp_path, "signoff/prescaler.toml")


def division_run(base, corner, fin, mc, figures):
    folder = base / "spec" / "div" / f"{corner}_fin_{fin}_mc_{mc}_vid_0.2"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* presc_phsel\n")
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


FIVE = {"ratio": 5.0021, "duty_pct": 59.8, "idd_ma": 6.31, "jitter_ps": 0.41, "request_margin_ps": 612}


@pytest.mark.parametrize("ratio, verdict", [
    (4.9951, "Every period of the 2 runs lies within 4.99 to 5.01"), (4.9812, "1 of the 2 runs has a period outside"),
    (5.0104, "1 of the 2 runs has a period outside"),
])
def test_division_by_five_table(tmp_path, ratio, verdict):
    division_run(tmp_path, "ss_cold", "2000000000.0", "1.0", dict(FIVE, ratio=ratio, request_margin_ps=433))
    division_run(tmp_path, "tt", "1000000000.0", "1.0", FIVE)
    text = records.div5_document(tmp_path, "signoff/prescaler.toml")
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ss_cold")]
    assert rows == ["| tt | 1 | 5.0021 | 0.41 | 59.80 | 6.310 | 612 |",
                    f"| ss_cold | 2 | {ratio:.4f} | 0.41 | 59.80 | 6.310 | 433 |"]
    assert verdict in text
    assert "request margin at ss_cold and 2.0 GHz is 433 ps" in text


def test_division_by_five_table_refuses_a_run_with_mc_low(tmp_path):
    division_run(tmp_path, "tt", "2000000000.0", "1.0", FIVE)
    division_run(tmp_path, "tt", "1000000000.0", "0.0", FIVE)
    with pytest.raises(records.RecordError, match="mc low"):
        records.div5_document(tmp_path, "signoff/prescaler.toml")


def test_division_by_five_table_needs_the_margin(tmp_path):
    figures = dict(FIVE)
    del figures["request_margin_ps"]
    division_run(tmp_path, "tt", "2000000000.0", "1.0", figures)
    with pytest.raises(records.RecordError, match="no request_margin_ps"):
        records.div5_document(tmp_path, "signoff/prescaler.toml")


def test_chain_table_with_mc_low_and_high(tmp_path):
    four = {"ratio": 3.9986, "duty_pct": 50.95, "idd_ma": 6.41, "jitter_ps": 0.45, "input_vppd": 0.1945}
    division_run(tmp_path, "tt", "2000000000.0", "1.0", dict(FIVE, input_vppd=0.1945))
    division_run(tmp_path, "tt", "1000000000.0", "0.0", four)
    text = records.chain_document(tmp_path, "signoff/prescaler.toml")
    rows = [line for line in text.splitlines() if line.startswith("| tt")]
    assert rows == ["| tt | 1 | low | 3.9986 | 50.95 | 6.410 | 0.45 | 194.5 |  |",
                    "| tt | 2 | high | 5.0021 | 59.80 | 6.310 | 0.41 | 194.5 | 612 |"]


def test_chain_table_fails_on_a_run_without_figures(tmp_path):
    division_run(tmp_path, "tt", "2000000000.0", "1.0", dict(FIVE, input_vppd=0.1945))
    folder = tmp_path / "spec" / "div" / "tt_fin_1000000000.0_mc_0.0_vid_0.2"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("div: only 3 whole periods after settling\n")
    with pytest.raises(records.RecordError, match="no ratio"):
        records.chain_document(tmp_path, "signoff/prescaler.toml")
