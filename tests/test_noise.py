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


def test_floating_source_matches_two_node_sources():
    # Two nodes of impedance z to ground carry independent noise currents of densities s1 and s2,
    # so their difference has density (s1 + s2) z^2. A floating source of density f across them
    # drives +i z and -i z, so 4 f z^2, and f must be (s1 + s2) / 4.
    s1, s2, z = 3e-22, 1e-22, 2000.0
    floating = noise.floating_density(s1 + s2)
    assert 4 * floating * z ** 2 == pytest.approx((s1 + s2) * z ** 2, rel=1e-12)
    assert floating == pytest.approx(1e-22, rel=1e-12)


def test_core_pair_matches_bench():
    # the benches put 0.79 uA across each core drain pair
    resistance, transconductance = noise.PAIRS["core drain pair"]
    density = noise.floating_density(noise.pair_density(resistance, transconductance))
    assert math.isclose(noise.trrandom_sigma(density, noise.STEP), 0.79e-6, rel_tol=0.01)


def test_latch_pair_matches_bench():
    # the benches put 0.52 uA across each latch output pair
    resistance, transconductance = noise.PAIRS["latch output pair"]
    density = noise.floating_density(noise.pair_density(resistance, transconductance))
    assert math.isclose(noise.trrandom_sigma(density, noise.STEP), 0.52e-6, rel_tol=0.01)


def test_amplifier_pair_counts_both_devices():
    thermal = 4 * 1.380649e-23 * 300.0
    density = noise.amplifier_density(1000.0, 8.5e-3)
    assert density == pytest.approx(2 * thermal * (1e-3 + 8.5e-3), rel=1e-6)
    # twice the latched pair's channel noise at the same transconductance
    assert density - noise.pair_density(1000.0, 8.5e-3) == pytest.approx(thermal * 8.5e-3, rel=1e-6)


def test_input_pair_matches_bench():
    # the benches put 0.99 uA across the outputs of the buffer's first stage
    resistance, transconductance = noise.AMPLIFIERS["input pair"]
    density = noise.floating_density(noise.amplifier_density(resistance, transconductance))
    assert math.isclose(noise.trrandom_sigma(density, noise.STEP), 0.99e-6, rel_tol=0.01)


def test_source_resistor_density():
    # 4kTR of 50 ohm at 300 K is 8.28e-19 V^2/Hz, 0.91 nV/sqrt(Hz)
    assert noise.resistor_voltage_density(50.0) == pytest.approx(8.2839e-19, rel=1e-4)
    assert math.sqrt(noise.resistor_voltage_density(50.0)) == pytest.approx(0.910e-9, rel=1e-3)


def test_source_matches_bench():
    # the benches put 2.04 uA across each 50 ohm source, the Norton form of 0.102 mV in series
    resistance = noise.SOURCES["50 ohm source"]
    current = noise.trrandom_sigma(noise.resistor_current_density(resistance), noise.STEP)
    voltage = noise.trrandom_sigma(noise.resistor_voltage_density(resistance), noise.STEP)
    assert math.isclose(current, 2.04e-6, rel_tol=0.01)
    assert math.isclose(voltage, 0.102e-3, rel_tol=0.01)
    assert current * resistance == pytest.approx(voltage, rel=1e-9)
