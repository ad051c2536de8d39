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
