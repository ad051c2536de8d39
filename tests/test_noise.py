import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("noise", ROOT / "design" / "noise.py")
noise = importlib.util.module_from_spec(specification)
specification.loader.exec_module(noise)


def test_sigma_of_a_known_density():
    # 2e-22 A^2/Hz held for 5 ps steps is 2e-11 A^2, so 4.47 uA
    assert noise.trrandom_sigma(2e-22, 5e-12) == pytest.approx(4.4721e-6, rel=1e-4)


def test_sigma_scales_with_step():
    wide = noise.trrandom_sigma(1e-22, 10e-12)
    narrow = noise.trrandom_sigma(1e-22, 2.5e-12)
    assert narrow / wide == pytest.approx(2.0)


def test_resistor_density():
    # two 1 kohm loads at 300 K with no device: 2 x 4kT/R = 3.31e-23 A^2/Hz
    assert noise.pair_density(1000.0, 0.0) == pytest.approx(3.3137e-23, rel=1e-3)


def test_channel_density():
    thermal = 4 * 1.380649e-23 * 300.0
    with_device = noise.pair_density(1e12, 10e-3, gamma=1.5)
    assert with_device == pytest.approx(thermal * 1.5 * 10e-3, rel=1e-6)


def test_core_pair_matches_bench():
    # the benches put 4.5 uA across each core drain pair
    resistance, transconductance = noise.PAIRS["core drain pair"]
    sigma = noise.trrandom_sigma(noise.pair_density(resistance, transconductance), 5e-12)
    assert math.isclose(sigma, 4.5e-6, rel_tol=0.05)


def test_latch_pair_matches_bench():
    # the benches put 2.9 uA across each latch output pair
    resistance, transconductance = noise.PAIRS["latch output pair"]
    sigma = noise.trrandom_sigma(noise.pair_density(resistance, transconductance), 5e-12)
    assert math.isclose(sigma, 2.9e-6, rel_tol=0.05)
