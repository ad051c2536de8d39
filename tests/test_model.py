import copy
import importlib.util
import json
import math
import stat
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "verilator.py"
specification = importlib.util.spec_from_file_location("prescaler_verilator", SCRIPT)
verilator = importlib.util.module_from_spec(specification)
specification.loader.exec_module(verilator)

PARAMETERS = json.loads((ROOT / "tests" / "cases" / "model_parameters.json").read_text())
FREQUENCY = np.array(PARAMETERS["frequency_hz"])
INPUT_GAIN = np.array(PARAMETERS["input_gain"])
CLOCK_LIMIT = np.array(PARAMETERS["clock_limit_vppd"])
LEAST_CLOCK = np.array(PARAMETERS["least_clock_vppd"])
FREE_FREQUENCY = np.array(PARAMETERS["free_frequency_hz"])
WAKE_DELAY = PARAMETERS["wake_delay_s"]
# the model's defaults, which the include file leaves alone
MINIMUM_SUPPLY = 1.5
MINIMUM_BIAS = 50e-6
STEP = 1e-12
TOLERANCE = 1e-3
# the first edges after wake may come while the input's amplitude is being measured
SETTLE_PERIODS = 3
# in the saturated set the core needs more clock than the buffer's limit gives at 1.0 and 2.5 GHz
SATURATED_LEAST_CLOCK = [1.1 * CLOCK_LIMIT[0], 0.03, 0.20, 1.1 * CLOCK_LIMIT[-1]]


def at(table, fin):
    return float(np.interp(fin, FREQUENCY, table))


def periods(rises):
    return np.diff(rises)[SETTLE_PERIODS:]


def all_within(values, expected, tolerance=TOLERANCE):
    return len(values) >= 5 and bool(np.all(np.abs(values / expected - 1) <= tolerance))


def divides(rises, fin):
    return all_within(periods(rises), 4 / fin)


@pytest.fixture(scope="module")
def binaries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    saturated = copy.deepcopy(PARAMETERS)
    saturated["least_clock_vppd"] = SATURATED_LEAST_CLOCK
    sets = {"fixed": PARAMETERS, "saturated": saturated}
    # the two builds run side by side, one compiler each
    with ThreadPoolExecutor(len(sets)) as pool:
        builds = {name: pool.submit(verilator.build, values, folder / name)
                  for name, values in sets.items()}
        return {name: build.result() for name, build in builds.items()}


@pytest.fixture(scope="module")
def binary(binaries):
    return binaries["fixed"]


@pytest.fixture(scope="module")
def saturated_binary(binaries):
    return binaries["saturated"]


# division and the free-running core

def test_parameter_set_tells_division_from_free_running():
    # a free core at half the input frequency would pass for a divider
    for fin in (*FREQUENCY, 1.25e9, 1.75e9, 2.25e9):
        assert abs(2 / at(FREE_FREQUENCY, fin) / (4 / fin) - 1) > 10 * TOLERANCE, fin


@pytest.mark.parametrize("fin", FREQUENCY)
def test_divides_by_four_above_threshold(binary, fin):
    rises = verilator.simulate(binary, fin, vid=0.2, stop=100e-9)
    assert divides(rises, fin)


def test_divides_by_four_at_1g5(binary):
    fin = 1.5e9
    vid = 10 * at(LEAST_CLOCK, fin) / at(INPUT_GAIN, fin)
    rises = verilator.simulate(binary, fin, vid, stop=100e-9)
    assert len(rises) >= 30
    assert np.allclose(periods(rises), 4 / fin, rtol=TOLERANCE, atol=0)


def test_runs_free_below_threshold_between_points(binary):
    fin = 1.75e9
    threshold = at(LEAST_CLOCK, fin) / at(INPUT_GAIN, fin)
    rises = verilator.simulate(binary, fin, vid=threshold / 3, stop=100e-9)
    free_period = 2 / at(FREE_FREQUENCY, fin)
    assert all_within(periods(rises), free_period)
    # the interpolated frequency, not the nearest point's
    assert not all_within(periods(rises), 2 / FREE_FREQUENCY[1])
    assert not all_within(periods(rises), 2 / FREE_FREQUENCY[2])
    assert not divides(rises, fin)


def test_runs_free_at_the_lowest_point_without_input(binary):
    # with no crossing the input frequency is never measured
    rises = verilator.simulate(binary, 2.5e9, vid=0.0, stop=100e-9)
    assert all_within(periods(rises), 2 / FREE_FREQUENCY[0])


def test_input_counts_as_lost_after_two_periods_of_the_lowest_point(binary):
    # between the crossings of an input slower than half the lowest point the core runs free
    lowest = FREQUENCY[0]
    assert not divides(verilator.simulate(binary, 0.45 * lowest, 0.5, stop=100e-9), 0.45 * lowest)
    assert divides(verilator.simulate(binary, 0.55 * lowest, 0.5, stop=100e-9), 0.55 * lowest)


def test_clock_limit_stops_division(binary, saturated_binary):
    fin = FREQUENCY[-1]
    for vid in (0.5, 2.0, 20.0):
        rises = verilator.simulate(saturated_binary, fin, vid, stop=60e-9)
        assert all_within(periods(rises), 2 / FREE_FREQUENCY[-1]), vid
    # the same swing divides where the least clock lies below the limit
    assert divides(verilator.simulate(binary, fin, 2.0, stop=60e-9), fin)


def test_least_clock_above_the_limit_never_divides(binary, saturated_binary):
    for fin in (FREQUENCY[0], 1.01e9):
        rises = verilator.simulate(saturated_binary, fin, 20.0, stop=60e-9)
        assert not divides(rises, fin), fin
        assert divides(verilator.simulate(binary, fin, 0.5, stop=60e-9), fin), fin


# power

def test_out_low_while_pd_high(binary):
    rises = verilator.simulate(binary, 1.5e9, 0.2, stop=100e-9, pd_fall=1e-6)
    assert len(rises) == 0


@pytest.mark.parametrize("supply, bias, powered", [
    (0.97 * MINIMUM_SUPPLY, 100e-6, False),
    (1.8, 0.9 * MINIMUM_BIAS, False),
    (1.03 * MINIMUM_SUPPLY, 1.1 * MINIMUM_BIAS, True),
])
def test_out_low_when_unpowered(binary, supply, bias, powered):
    rises = verilator.simulate(binary, 1.5e9, 0.2, stop=60e-9, vdd=supply, ibias=bias)
    if powered:
        assert divides(rises, 1.5e9)
    else:
        assert len(rises) == 0


@pytest.mark.parametrize("fin, pd_fall", [(1.5e9, 20e-9), (1.5e9, 20.25e-9), (1.0e9, 20.1e-9),
                                          (2.5e9, 31.37e-9)])
def test_first_good_edge_at_wake_delay(binary, fin, pd_fall):
    rises = verilator.simulate(binary, fin, 0.2, stop=pd_fall + 60e-9, pd_fall=pd_fall)
    awake = pd_fall + WAKE_DELAY
    # an edge comes at the first sample after its crossing
    assert awake <= rises[0] <= awake + 1 / fin + STEP
    assert np.allclose(np.diff(rises), 4 / fin, rtol=TOLERANCE, atol=0)


# the least dividing swing

def least_dividing_vid(binary, fin, input_fraction, low=1e-3, high=1.0, ratio=1.001):
    assert not divides(verilator.simulate(binary, fin, low, 40e-9, input_fraction), fin)
    assert divides(verilator.simulate(binary, fin, high, 40e-9, input_fraction), fin)
    while high / low > ratio:
        middle = math.sqrt(low * high)
        if divides(verilator.simulate(binary, fin, middle, 40e-9, input_fraction), fin):
            high = middle
        else:
            low = middle
    return high


def test_threshold_matches_least_clock(binary):
    # 30 mVppd of least clock is 4 % of the limit, where tanh is linear within 0.1 %
    fin, input_fraction = 1.5e9, 0.5
    expected = at(LEAST_CLOCK, fin) / at(INPUT_GAIN, fin) / input_fraction
    assert least_dividing_vid(binary, fin, input_fraction) == pytest.approx(expected, rel=0.02)


def test_threshold_follows_tanh_near_the_limit(binary):
    # 0.45 Vppd of least clock is 75 % of the limit, which needs 30 % more swing than without it
    fin = 2.5e9
    limit, gain, least = CLOCK_LIMIT[-1], INPUT_GAIN[-1], LEAST_CLOCK[-1]
    expected = limit * math.atanh(least / limit) / gain
    assert least_dividing_vid(binary, fin, 1.0) == pytest.approx(expected, rel=0.02)


# wrapper

def test_write_parameters(tmp_path):
    parameters = copy.deepcopy(PARAMETERS)
    path = tmp_path / "parameters.svh"
    verilator.write_parameters(parameters, path)
    text = path.read_text()
    assert "localparam int POINTS = 4;" in text
    assert "'{0.15, 0.03, 0.2, 0.45}" in text
    assert "localparam real WAKE_DELAY = 7e-09;" in text


@pytest.mark.parametrize("change, message", [
    (lambda parameters: parameters.pop("clock_limit_vppd"), "lack clock_limit_vppd"),
    (lambda parameters: parameters.pop("wake_delay_s"), "lack wake_delay_s"),
    (lambda parameters: parameters["input_gain"].pop(), "differ in length"),
    (lambda parameters: parameters["input_gain"].__setitem__(1, -8.0), "input_gain"),
    (lambda parameters: parameters["free_frequency_hz"].__setitem__(1, math.inf),
     "free_frequency_hz"),
    (lambda parameters: parameters["least_clock_vppd"].__setitem__(1, math.nan),
     "least_clock_vppd"),
    (lambda parameters: parameters["least_clock_vppd"].__setitem__(1, math.inf),
     "least_clock_vppd"),
    (lambda parameters: parameters["least_clock_vppd"].__setitem__(1, 0.0), "least_clock_vppd"),
    (lambda parameters: parameters.__setitem__("wake_delay_s", 0.0), "wake_delay_s"),
    (lambda parameters: parameters["frequency_hz"].reverse(), "ascend"),
])
def test_write_parameters_rejects(tmp_path, change, message):
    parameters = copy.deepcopy(PARAMETERS)
    change(parameters)
    with pytest.raises(ValueError, match=message):
        verilator.write_parameters(parameters, tmp_path / "parameters.svh")


def fake_binary(folder, body):
    path = folder / "fake"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


@pytest.mark.parametrize("body, message", [
    ("echo 'rise 1e-9'; echo 'end 1e-8'; exit 3", "exited with 3"),
    ("echo 'rise 1e-9'", "0 end lines"),
    ("echo 'rise 1e-9'; echo 'fall 2e-9'; echo 'end 1e-8'", "fall 2e-9"),
    ("echo 'rise soon'; echo 'end 1e-8'", "rise soon"),
])
def test_simulate_rejects_a_bad_run(tmp_path, body, message):
    with pytest.raises(RuntimeError, match=message):
        verilator.simulate(fake_binary(tmp_path, body), 1.5e9, 0.2, 1e-8)


def test_simulate_reads_rises(tmp_path):
    body = ("echo 'rise 1e-9'; echo 'rise 3.5e-9'; echo 'end 1e-8'; "
            "echo '- bench.sv:80: Verilog $finish'")
    rises = verilator.simulate(fake_binary(tmp_path, body), 1.5e9, 0.2, 1e-8)
    assert rises.tolist() == [1e-9, 3.5e-9]


def test_build_reports_a_failed_compile(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module prescaler_bench;\n    real x = ;\nendmodule\n")
    monkeypatch.setattr(verilator, "SOURCES", (broken,))
    with pytest.raises(RuntimeError, match="broken.sv"):
        verilator.build(PARAMETERS, tmp_path / "build")
