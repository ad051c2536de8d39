import copy
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
specification = importlib.util.spec_from_file_location("prescaler_defaults", ROOT / "model" / "defaults.py")
defaults = importlib.util.module_from_spec(specification)
specification.loader.exec_module(defaults)
verilator = defaults.verilator

PARAMETERS = json.loads((ROOT / "tests" / "cases" / "model_parameters.json").read_text())
SHIPPED = (ROOT / "model" / "prescaler.sv").read_text()
NAMES = ("POINTS", "FREQUENCY", "INPUT_GAIN", "CLOCK_LIMIT", "LEAST_CLOCK", "FREE_FREQUENCY", "WAKE_DELAY")


def declaration(text, name):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("parameter ")
             and line.split("=")[0].split()[2] == name]
    assert len(lines) == 1, name
    return lines[0]


def test_types_out_every_parameter_of_the_set():
    text = defaults.type_out(SHIPPED, PARAMETERS)
    assert declaration(text, "POINTS") == "parameter int POINTS = 4,"
    assert declaration(text, "FREQUENCY") == \
        "parameter real FREQUENCY [POINTS] = '{1e+09, 1.5e+09, 2e+09, 2.5e+09},"
    assert declaration(text, "LEAST_CLOCK") == "parameter real LEAST_CLOCK [POINTS] = '{0.15, 0.03, 0.2, 0.45},"
    assert declaration(text, "FREE_FREQUENCY") == \
        "parameter real FREE_FREQUENCY [POINTS] = '{7.6e+08, 7.4e+08, 7.2e+08, 7.1e+08},"
    assert declaration(text, "WAKE_DELAY") == "parameter real WAKE_DELAY = 7e-09,"
    # the power limits are not the bench's, and the rest of the module is left as it was
    for name in ("MINIMUM_SUPPLY", "MINIMUM_BIAS"):
        assert declaration(text, name) == declaration(SHIPPED, name)
    changed = [(old, new) for old, new in zip(SHIPPED.splitlines(), text.splitlines()) if old != new]
    assert len(text.splitlines()) == len(SHIPPED.splitlines())
    assert {new.split("=")[0].split()[2] for _, new in changed} <= set(NAMES)


def test_types_out_six_significant_digits():
    parameters = copy.deepcopy(PARAMETERS)
    parameters["input_gain"] = [7.797963251403176, 7.152080341021617, 6.7819630744759465,
                                5.892164123168777]
    parameters["wake_delay_s"] = 1.5269957047943408e-08
    text = defaults.type_out(SHIPPED, parameters)
    assert declaration(text, "INPUT_GAIN") == \
        "parameter real INPUT_GAIN [POINTS] = '{7.79796, 7.15208, 6.78196, 5.89216},"
    assert declaration(text, "WAKE_DELAY") == "parameter real WAKE_DELAY = 1.527e-08,"


def test_typing_out_again_changes_nothing():
    once = defaults.type_out(SHIPPED, PARAMETERS)
    assert defaults.type_out(once, PARAMETERS) == once


def test_refuses_a_model_that_lacks_a_parameter():
    text = "\n".join(line for line in SHIPPED.splitlines() if "WAKE_DELAY =" not in line)
    with pytest.raises(ValueError, match="WAKE_DELAY 0 times"):
        defaults.type_out(text, PARAMETERS)


def test_refuses_a_set_that_lacks_a_table():
    parameters = copy.deepcopy(PARAMETERS)
    parameters.pop("least_clock_vppd")
    with pytest.raises(ValueError, match="least_clock_vppd"):
        defaults.type_out(SHIPPED, parameters)


def test_reads_the_set_from_a_run_folder(tmp_path):
    nested = tmp_path / "model" / "tt"
    nested.mkdir(parents=True)
    with pytest.raises(ValueError, match="0 files"):
        defaults.parameter_set(tmp_path)
    (nested / defaults.SET).write_text(json.dumps(PARAMETERS))
    assert defaults.parameter_set(tmp_path)[0] == PARAMETERS
    (tmp_path / defaults.SET).write_text(json.dumps(PARAMETERS))
    with pytest.raises(ValueError, match="2 files"):
        defaults.parameter_set(tmp_path)


def test_typed_out_module_takes_the_set_with_no_parameter_given(tmp_path, monkeypatch):
    model = tmp_path / "prescaler.sv"
    model.write_text(defaults.type_out(SHIPPED, PARAMETERS))
    monkeypatch.setattr(verilator, "SOURCES", (model, ROOT / "model" / "bench.sv"))
    binary = verilator.build(None, tmp_path / "build")
    fin = 1.5e9
    threshold = np.interp(fin, PARAMETERS["frequency_hz"], PARAMETERS["least_clock_vppd"]) \
        / np.interp(fin, PARAMETERS["frequency_hz"], PARAMETERS["input_gain"])
    period = 4 / fin
    above = verilator.simulate(binary, fin, 2 * threshold, stop=60e-9, pd_fall=10e-9)
    below = verilator.simulate(binary, fin, threshold / 2, stop=60e-9, pd_fall=10e-9)
    assert len(above) >= 8 and np.allclose(np.diff(above)[2:], period, rtol=1e-3, atol=0)
    assert not np.allclose(np.diff(below)[2:], period, rtol=1e-2, atol=0)
    # the first edge comes at the first input crossing after the wake-up delay
    awake = 10e-9 + PARAMETERS["wake_delay_s"]
    assert awake <= above[0] <= awake + 1 / fin + 1e-12
