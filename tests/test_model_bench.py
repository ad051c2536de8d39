import importlib.util
import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
SCRIPT = ROOT / "meas" / "model.py"
specification = importlib.util.spec_from_file_location("prescaler_model_bench", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

FIN = 1.5e9
VDD = 1.8


def square(time, period, offset=0.0):
    phase = ((time - offset) / period) % 1.0
    return np.where(phase < 0.5, VDD, 0.0)


# fundamental

def test_fundamental_reads_the_component_at_fin():
    time = np.linspace(0, 20e-9, 40001)
    values = 0.9 + 0.15 * np.sin(2 * np.pi * FIN * time + 0.4) + 0.05 * np.sin(2 * np.pi * 0.5 * FIN * time)
    values += 0.03 * np.sin(2 * np.pi * 2 * FIN * time)
    assert bench.fundamental_vppd(time, values, FIN, 5e-9) == pytest.approx(0.30, rel=2e-3)


def test_fundamental_needs_two_periods():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(bench.waveforms.MeasurementError):
        bench.fundamental_vppd(time, np.sin(2 * np.pi * FIN * time), FIN, 1e-9)


# buffer

def test_clock_limit_inverts_the_tanh():
    gain, limit, driven = 8.0, 0.7, 0.4
    clock = limit * math.tanh(gain * driven / limit)
    assert bench.clock_limit(gain, driven, clock) == pytest.approx(limit, rel=1e-6)


def test_clock_limit_rejects_a_clock_above_the_linear_one():
    with pytest.raises(bench.waveforms.MeasurementError):
        bench.clock_limit(8.0, 0.1, 0.9)


def test_clock_limit_of_a_linear_buffer_keeps_the_tanh_linear():
    limit = bench.clock_limit(0.2, 0.4, 0.08)
    assert limit == pytest.approx(8.0)
    assert limit * math.tanh(0.08 / limit) == pytest.approx(0.08, rel=1e-4)


def test_buffer_parameters():
    small = {"input_vppd": 0.0097, "clock_vppd": 0.0776, "vid": 0.01}
    limit = 0.68
    large = {"input_vppd": 0.39, "clock_vppd": limit * math.tanh(8.0 * 0.39 / limit), "vid": 0.4}
    parameters = bench.buffer_parameters(small, large)
    assert parameters["input_gain"] == pytest.approx(8.0)
    assert parameters["clock_limit_vppd"] == pytest.approx(limit, rel=1e-6)
    assert parameters["input_fraction"] == pytest.approx(0.97)


def test_buffer_parameters_of_an_expanding_buffer():
    # 0.0578 Vppd linear from 10 mVppd, 0.0717 Vppd from 400 mVppd: the large run's gain, kept linear
    small = {"input_vppd": 0.01, "clock_vppd": 0.001445, "vid": 0.01}
    large = {"input_vppd": 0.4, "clock_vppd": 0.0717, "vid": 0.4}
    parameters = bench.buffer_parameters(small, large)
    assert parameters["input_gain"] == pytest.approx(0.17925)
    limit = parameters["clock_limit_vppd"]
    assert limit * math.tanh(0.0717 / limit) == pytest.approx(0.0717, rel=1e-4)


def test_buffer_parameters_of_a_limiting_buffer_keep_the_small_gain():
    small = {"input_vppd": 0.01, "clock_vppd": 0.08, "vid": 0.01}
    large = {"input_vppd": 0.4, "clock_vppd": 0.6, "vid": 0.4}
    assert bench.buffer_parameters(small, large)["input_gain"] == pytest.approx(8.0)


# search

def run_search(search, threshold, broken=()):
    while not search.done():
        for amplitude in search.next_points():
            search.record(amplitude, amplitude >= threshold and amplitude not in broken)
    return search.least()


def test_search_finds_a_known_threshold_to_its_resolution():
    least, bottom = run_search(bench.Search(0.001, 0.25, 0.05, 2), 0.0123)
    assert not bottom
    assert 0.0123 <= least <= 0.0123 * 1.05


def test_search_rounds_and_points():
    search = bench.Search(0.001, 0.25, 0.05, 2)
    rounds = 0
    while not search.done():
        points = search.next_points()
        assert 1 <= len(points) <= 2
        for amplitude in points:
            search.record(amplitude, amplitude >= 0.05)
        rounds += 1
    assert rounds <= 6


def test_search_reports_inf_when_the_top_fails():
    assert run_search(bench.Search(0.001, 0.25, 0.05, 2), 0.3) == (math.inf, False)


def test_search_reports_a_bound_when_the_bottom_divides():
    assert run_search(bench.Search(0.001, 0.25, 0.05, 2), 0.0005) == (0.001, True)


def test_search_takes_the_lowest_unbroken_run():
    search = bench.Search(0.001, 0.25, 0.05, 2)
    search.record(0.01, True)
    search.record(0.02, False)
    search.record(0.05, True)
    assert search.bracket() == (0.02, 0.05)


def test_search_refuses_an_empty_range():
    with pytest.raises(ValueError):
        bench.Search(0.25, 0.001, 0.05, 2)


# judging

def test_divides_on_exact_periods():
    time = np.linspace(0, 60e-9, 120001)
    good, frequency = bench.divides(time, square(time, 4 / FIN, 0.3e-9), FIN, VDD, bench.SEARCH_SETTLE)
    assert good
    assert frequency == pytest.approx(FIN / 4, rel=1e-3)


def test_divides_fails_on_a_period_off_by_two_percent():
    time = np.linspace(0, 60e-9, 120001)
    good, frequency = bench.divides(time, square(time, 1.02 * 4 / FIN), FIN, VDD, bench.SEARCH_SETTLE)
    assert not good
    assert frequency == pytest.approx(FIN / 4 / 1.02, rel=1e-3)


def test_divides_fails_on_too_few_periods():
    # five output periods after settling, where eight are judged
    time = np.linspace(0, bench.SEARCH_SETTLE + 5 * 4 / FIN, 40001)
    assert not bench.divides(time, square(time, 4 / FIN), FIN, VDD, bench.SEARCH_SETTLE)[0]


def test_edges_divide():
    rises = 1e-9 + np.arange(30) * 4 / FIN
    assert bench.edges_divide(rises, FIN, 2e-9)
    slipped = rises.copy()
    slipped[bench.SEARCH_PERIODS // 2:] += 0.02 / FIN
    assert not bench.edges_divide(slipped, FIN, 2e-9)
    assert not bench.edges_divide(rises[:bench.SEARCH_PERIODS], FIN, 2e-9)


# agreement

def test_agreement_is_a_percentage_in_both_orders():
    assert bench.agreement(0.12, (0.10, False)) == pytest.approx(20.0)
    assert bench.agreement(0.08, (0.10, False)) == pytest.approx(20.0)
    assert bench.agreement(0.10, (0.12, False)) == pytest.approx(100 / 6)


def test_agreement_needs_a_transistor_figure():
    with pytest.raises(bench.RunError):
        bench.agreement(0.01, (math.inf, False))
    with pytest.raises(bench.RunError):
        bench.agreement(0.01, (0.001, True))
    with pytest.raises(bench.RunError):
        bench.agreement(math.inf, (0.01, False))


# decks and runs

def test_compose_sets_parameters_and_paths(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param fin=2e9 vid=0.2 settle=40n\n.include $ROOT/cells/top.spice\n.end\n")
    text = bench.compose(deck, {"fin": 1.5e9, "settle": 1e-8}, "header.spice", "cells.spice", "/root", "/kit")
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include header.spice", ".include cells.spice"]
    assert ".param fin=1500000000.0 vid=0.2 settle=1e-08" in lines
    assert ".include /root/cells/top.spice" in lines


def test_compose_refuses_an_unknown_parameter(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param fin=2e9\n.end\n")
    with pytest.raises(bench.RunError):
        bench.compose(deck, {"clock": 0.1}, "h", "n", "/root", "/kit")


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def run_with(tmp_path, monkeypatch, body):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    monkeypatch.setenv("PATH", f"{fake_ngspice(tools, body)}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param fin=2e9\n.end\n")
    environment = {"header": "h", "netlist": "n", "root": "/root", "kit": "/kit"}
    return bench.run_deck(deck, {"fin": 1.5e9}, tmp_path / "run", "out.txt", ["time", "v(out)"], environment)


def test_run_deck_reads_the_record(tmp_path, monkeypatch):
    record = run_with(tmp_path, monkeypatch, "printf 'time v(out)\\n0 0\\n1e-9 1.8\\n' > out.txt\n")
    assert list(record["v(out)"]) == [0.0, 1.8]


def test_run_deck_fails_on_a_garbled_record(tmp_path, monkeypatch):
    with pytest.raises(bench.RunError):
        run_with(tmp_path, monkeypatch, "printf 'time v(out)\\n0 zero\\n1e-9 1.8\\n' > out.txt\n")


def test_run_deck_fails_on_a_missing_record(tmp_path, monkeypatch):
    with pytest.raises(bench.RunError):
        run_with(tmp_path, monkeypatch, "true\n")


def test_run_deck_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    with pytest.raises(bench.RunError):
        run_with(tmp_path, monkeypatch, "echo 'Error: no such vector'\nprintf 'time v(out)\\n0 0\\n1 1\\n' > out.txt\n")


def test_run_deck_fails_when_ngspice_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.RunError):
        run_with(tmp_path, monkeypatch, "printf 'time v(out)\\n0 0\\n1 1\\n' > out.txt\nexit 3\n")


def test_environment_needs_the_signoff_variables():
    with pytest.raises(bench.RunError):
        bench.environment_from({"SIGNOFF_DIR": "/tmp"})


# report

def test_report_prints_every_point_and_says_where_nothing_divides():
    results = {
        "buffer": {fin: {"input_fraction": 0.97, "input_gain": 7.3, "clock_limit_vppd": 0.83}
                   for fin in bench.FREQUENCIES},
        "core": {fin: {"least_clock_vppd": 0.02} for fin in bench.FREQUENCIES},
        "free_frequency_hz": 0.7465e9,
        "wake_delay_s": 6.6e-9,
    }
    results["core"][2.5e9]["least_clock_vppd"] = math.inf
    model = {fin: (0.003, False) for fin in bench.FREQUENCIES}
    model[2.5e9] = (math.inf, False)
    lines = []

    class Out:
        def write(self, text):
            lines.append(text)

    bench.report(results, model, out=Out())
    text = "".join(lines)
    assert "gain_1g5 = 7.3000\n" in text
    assert "least_clock_2g5_vppd" not in text
    assert "the core does not divide at 2.5 GHz" in text
    assert "sens_1g0_mv = 3.000\n" in text
    assert "the model does not divide at 2.5 GHz" in text
    assert "wake_delay_ns = 6.600\n" in text


def test_a_point_that_never_divides_stands_above_the_limit():
    results = {
        "buffer": {fin: {"input_gain": 7.0, "clock_limit_vppd": 0.8} for fin in bench.FREQUENCIES},
        "core": {fin: {"least_clock_vppd": 0.2} for fin in bench.FREQUENCIES},
        "free_frequency_hz": 0.75e9,
        "wake_delay_s": 7e-9,
    }
    results["core"][2.5e9]["least_clock_vppd"] = math.inf
    parameters = bench.model_parameters(results)
    assert parameters["least_clock_vppd"][:3] == [0.2, 0.2, 0.2]
    assert parameters["least_clock_vppd"][3] == pytest.approx(0.8 * (1 + bench.CORE_RESOLUTION))
    assert parameters["free_frequency_hz"] == [0.75e9] * 4


# run lengths

def test_free_run_starts_at_once_at_the_highest_frequency(tmp_path, monkeypatch):
    calls = []

    def fake_run_deck(deck, parameters, folder, record, names, environment):
        calls.append(parameters)
        time = np.linspace(0, 60e-9, 120001)
        return {"time": time, "v(out)": square(time, 2 / 0.61e9)}
    monkeypatch.setattr(bench, "run_deck", fake_run_deck)
    results = {}
    free = bench.FreeRun({"dir": tmp_path, "vdd": VDD}, results)
    [(key, run)] = free.start()
    free.collect(key, run())
    assert calls[0]["fin"] == bench.FREQUENCIES[-1]
    assert calls[0]["clock"] == 0.0
    assert results["free_frequency_hz"] == pytest.approx(0.61e9, rel=1e-3)


def test_free_run_spans_ten_output_periods_of_the_slowest_core():
    length = bench.FREE_PERIODS * 4 / bench.FREQUENCIES[-1]
    assert length * 0.61e9 / 2 >= 10


def test_buffer_window_holds_six_periods_of_the_lowest_frequency():
    assert (bench.BUFFER_STOP - bench.BUFFER_SETTLE) * bench.FREQUENCIES[0] >= 6 - 1e-6
