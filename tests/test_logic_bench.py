import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rtl" / "logic_bench.py"
specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

VDD = 1.8
PERIOD = 2e-9
RAMP = 40e-12
STEP = 5e-12
EDGES = [3e-9 + k * PERIOD for k in range(8)]
MC = [0, 1, 1, 1, 0, 1, 0, 0]


# record builders

def ramp_wave(time, changes, start):
    # linear ramps of RAMP centred on each change time, so vdd/2 is crossed exactly there
    wave = np.full_like(time, VDD * start)
    level = start
    for moment, value in changes:
        if value == level:
            continue
        rise = np.clip((time - moment) / RAMP + 0.5, 0.0, 1.0)
        wave += VDD * (value - level) * rise
        level = value
    return wave


def record(delays=(0.3e-9,) * 4, slip=None):
    time = np.arange(0.0, EDGES[-1] + PERIOD, STEP)
    pins = bench.pins_of(0b0001)
    changes = {line: [] for line in range(4)}
    for index, (edge, mc) in enumerate(zip(EDGES, MC)):
        after = bench.pins_of(bench.next_selection(bench.selection_of(pins), mc))
        if index == slip:
            after ^= 0b0100
        for line in range(4):
            changes[line].append((edge + delays[line], after >> line & 1))
        pins = after
    clock = [(edge, 1) for edge in EDGES] + [(edge + PERIOD / 2, 0) for edge in EDGES]
    data = {
        "time": time,
        "clk": ramp_wave(time, sorted(clock), 0),
        "ready": ramp_wave(time, [(2e-9, 1)], 0),
        "mc": ramp_wave(time, [(edge - PERIOD / 2, mc) for edge, mc in zip(EDGES, MC)], 0),
    }
    for line in range(4):
        data[f"request{line}"] = ramp_wave(time, changes[line], bench.pins_of(0b0001) >> line & 1)
    return data


def write(path, data):
    names = ["clk", "mc", "ready"] + [f"request{line}" for line in range(4)]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(f"v({name})" for name in names) + "\n")
        for row in zip(data["time"], *(data[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


# known answers

def test_known_delay_and_moves():
    figures = bench.step_figures(record(), VDD)
    assert figures["errors"] == 0
    assert figures["reset_errors"] == 0
    assert figures["edges"] == len(EDGES)
    # 0001 rests, moves to 0011, 0110, 1100, then 1000, 1001, 0001 and rests
    assert figures["moves"] == 6
    assert figures["clk_to_request_ns"] == pytest.approx(0.300, abs=0.002)
    assert figures["clk_to_valid_ns"] == pytest.approx(0.300 + 0.4 * RAMP * 1e9, abs=0.002)
    assert figures["clk_rise_ns"] == pytest.approx(0.6 * RAMP * 1e9, abs=0.002)


@pytest.mark.parametrize("slow", [0, 3])
def test_worst_line_is_taken_in_either_order(slow):
    delays = [0.3e-9] * 4
    delays[slow] = 0.45e-9
    figures = bench.step_figures(record(tuple(delays)), VDD)
    assert figures["clk_to_request_ns"] == pytest.approx(0.450, abs=0.002)


def test_wrong_step_is_counted():
    figures = bench.step_figures(record(slip=2), VDD)
    assert figures["errors"] >= 1


def test_rule_in_the_bench_matches_the_plan():
    # two-hot during a move, and any pattern without one newest line restarts at phase 0
    assert bench.next_selection(0b0010, 1) == 0b0110
    assert bench.next_selection(0b0110, 0) == 0b0100
    assert bench.next_selection(0b1010, 0) == 0b0001
    assert bench.next_selection(0b1111, 1) == 0b0001


# command line

def run(tmp_path, record_path):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "step", "--record", str(record_path), "--vdd", str(VDD)],
        capture_output=True, text=True,
    )


def test_prints_figures(tmp_path):
    path = tmp_path / "logic_step.txt"
    write(path, record())
    result = run(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout
    assert "clk_to_request_ns = 0.300" in result.stdout


def test_wrong_step_fails(tmp_path):
    path = tmp_path / "logic_step.txt"
    write(path, record(slip=4))
    result = run(tmp_path, path)
    assert result.returncode != 0


def test_missing_record_fails(tmp_path):
    result = run(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "logic_bench:" in result.stderr


def test_missing_column_fails(tmp_path):
    path = tmp_path / "logic_step.txt"
    write(path, record())
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(request2)", "v(other)")
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path, path).returncode != 0


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "logic_step.txt"
    write(path, record())
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20]
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path, path).returncode != 0
