import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "design" / "twdiv_design.py"
specification = importlib.util.spec_from_file_location("twdiv_design", SCRIPT)
design = importlib.util.module_from_spec(specification)
specification.loader.exec_module(design)

# W. D. Kasperkovitz, "Frequency-dividers for ultra-high frequencies", Philips Technical
# Review 38 (1978/79), section "Divider-by-two based on the travelling-wave principle".
# Rc = 100 ohm, Rbl + Ra = 100 ohm, I = 10 mA through T1, volts relative to the supply.
PAPER_CURRENT = 10e-3
PAPER_LOAD = 100.0
PAPER_RING = 100.0
FIG_11A_DRAINS = (-0.450, -0.200, -0.150, -0.200)
FIG_12_INPUTS = {0.5: (0.150, 0.150), 0.75: (0.090, 0.260)}

TOLERANCE = 0.15


def paper_ladder(ratio):
    return design.ladder(design.wave_state(0, PAPER_CURRENT), PAPER_LOAD, PAPER_RING, ratio)


def rotate(voltages, steps):
    """Node voltages of the wave moved on by whole steps (cyclic symmetry of the ring)."""
    drains = np.roll(voltages[:4], steps, axis=0)
    gates = np.roll(voltages[4:], steps, axis=0)
    return np.concatenate((drains, gates))


# dc ladder

def test_drains_match_fig_11a():
    drains = paper_ladder(0.5)[:4]
    assert drains == pytest.approx(FIG_11A_DRAINS, rel=TOLERANCE)


@pytest.mark.parametrize("ratio", sorted(FIG_12_INPUTS))
def test_pair_inputs_match_fig_12(ratio):
    inputs = design.pair_inputs(paper_ladder(ratio))
    assert inputs == pytest.approx(FIG_12_INPUTS[ratio], rel=TOLERANCE)


def test_ladder_exact_values():
    assert paper_ladder(0.5)[:4] == pytest.approx([-7 / 15, -0.2, -2 / 15, -0.2], abs=1e-9)
    assert design.pair_inputs(paper_ladder(0.5)) == pytest.approx([1 / 6, 1 / 6], abs=1e-9)
    assert design.pair_inputs(paper_ladder(0.75)) == pytest.approx([1 / 12, 1 / 4], abs=1e-9)


def test_ring_identity():
    generator = np.random.default_rng(1)
    for _ in range(20):
        ratio = generator.uniform(0.05, 0.95)
        currents = generator.uniform(0, 2e-3, 4)
        v = design.ladder(currents, 1.5e3, 2.5e3, ratio)
        C1, C2, C3, C4, B1, B2, B3, B4 = v
        assert B1 - B3 == pytest.approx(ratio * (C2 - C4) + (1 - ratio) * (C3 - C1), abs=1e-12)
        assert B2 - B4 == pytest.approx(ratio * (C3 - C1) + (1 - ratio) * (C4 - C2), abs=1e-12)


def test_ring_taps():
    v = paper_ladder(0.75)
    C1, C2, C3, C4, B1, B2, B3, B4 = v
    assert B4 == pytest.approx(0.75 * C1 + 0.25 * C2)
    assert B1 == pytest.approx(0.75 * C2 + 0.25 * C3)
    assert B2 == pytest.approx(0.75 * C3 + 0.25 * C4)
    assert B3 == pytest.approx(0.75 * C4 + 0.25 * C1)


def test_equal_inputs_at_half():
    for load, ring in [(100, 100), (2e3, 2e3), (800, 3e3)]:
        v = design.ladder(design.wave_state(0), load, ring, 0.5)
        first, second = design.pair_inputs(v)
        assert first == pytest.approx(second, rel=1e-9)


def test_ladder_scales_with_current():
    single = paper_ladder(0.6)
    double = design.ladder(design.wave_state(0, 2 * PAPER_CURRENT), PAPER_LOAD, PAPER_RING, 0.6)
    assert double == pytest.approx(2 * single)
    assert np.all(single < 0)


def test_wave_travels_one_drain_per_step():
    # input of the pair holding the current, and of the pair taking it over next
    holding_signs = (1, 1, -1, -1)
    following_signs = (1, -1, -1, 1)
    start = design.ladder(design.wave_state(0), 2e3, 2e3, 0.5)
    for step in range(4):
        v = design.ladder(design.wave_state(step), 2e3, 2e3, 0.5)
        assert np.argmin(v[:4]) == step
        inputs = design.pair_inputs(v)
        assert np.sign(inputs[step % 2]) == holding_signs[step]
        assert np.sign(inputs[(step + 1) % 2]) == following_signs[step]
        assert v == pytest.approx(rotate(start, step))


def test_next_pair_prepared():
    # in step k the gate of T(k+1) must be above that of its partner
    for step in range(4):
        v = design.ladder(design.wave_state(step), 2e3, 2e3, 0.5)
        gates = v[4:]
        following = (step + 1) % 4
        partner = (following + 2) % 4
        assert gates[following] > gates[partner]


def test_summed_phase_is_square_wave_at_dc():
    phases = [design.summed_phase(design.ladder(design.wave_state(step), 2e3, 2e3, 0.5))
              for step in range(4)]
    assert np.sign(phases).tolist() == [-1, -1, 1, 1]
    assert np.abs(phases) == pytest.approx([abs(phases[0])] * 4)
    single = [v[0] - v[2] for v in
              (design.ladder(design.wave_state(step), 2e3, 2e3, 0.5) for step in range(4))]
    assert single[1] == pytest.approx(0, abs=1e-12)
    assert single[3] == pytest.approx(0, abs=1e-12)


# square-law pair

def test_pair_split_square_law():
    gain, tail = 20e-3, 1e-3
    window = np.sqrt(2 * tail / gain)
    assert design.pair_split(tail, gain, 0.0) == pytest.approx((tail / 2, tail / 2))
    assert design.pair_split(tail, gain, window) == pytest.approx((tail, 0.0))
    assert design.pair_split(tail, gain, -2 * window) == pytest.approx((0.0, tail))
    small = 1e-4
    plus, minus = design.pair_split(tail, gain, small)
    assert (plus - minus) / small == pytest.approx(np.sqrt(gain * tail), rel=1e-3)


# switching model

@pytest.fixture(scope="module")
def fast_step():
    core = design.Core("tt", 0.5)
    times, voltages, stepped = design.ramp_step(core, 50e-12)
    assert stepped
    return voltages


def test_summed_phase_clean_within_each_step(fast_step):
    for step in range(4):
        voltages = rotate(fast_step, step)
        phase = design.summed_phase(voltages)
        start = design.summed_phase(design.ladder(design.wave_state(step), 2e3, 2e3, 0.5))
        stop = design.summed_phase(design.ladder(design.wave_state(step + 1), 2e3, 2e3, 0.5))
        crossings = np.count_nonzero(np.diff(np.sign(phase)) != 0)
        if np.sign(start) == np.sign(stop):
            assert np.all(np.sign(phase) == np.sign(start))
        else:
            assert crossings == 1


def test_tsc_falls_as_r_rises():
    ratios = (0.45, 0.5, 0.55, 0.6)
    times = [design.critical_time(design.Core("ff_cold", ratio)) for ratio in ratios]
    assert all(time > 0 for time in times)
    assert all(later < earlier for earlier, later in zip(times, times[1:]))


def test_tsc_grows_with_tau():
    short = design.critical_time(design.Core("ff_cold", 0.5, 40e-15))
    long = design.critical_time(design.Core("ff_cold", 0.5, 80e-15))
    assert long > short


def test_holding_gain_limits_r():
    lowest, highest = design.ratio_range()
    assert 0 < lowest < 0.5 < highest < 0.75
    assert min(design.holding_gain(corner, 0.75) for corner in design.LVT) < 1
    assert all(design.holding_gain(corner, 0.5) > 1 for corner in design.LVT)


def test_no_step_without_holding_gain():
    corner = "ff_hot"
    assert design.holding_gain(corner, 0.75) < 1
    assert not design.ramp_step(design.Core(corner, 0.75), 20e-12)[2]


# clock

def test_switching_time():
    frequency = 1e9
    window = np.sqrt(2 * design.TAIL_CURRENT / design.clock_gain("ff_cold"))
    amplitude = design.clock_amplitude("ff_cold")
    expected = 2 * np.arcsin(window / amplitude) / (2 * np.pi * frequency)
    assert design.switching_time("ff_cold", frequency) == pytest.approx(expected)
    assert design.switching_time("ff_cold", frequency) < 0.5 / frequency
    larger = design.switching_time("ff_cold", frequency, 0.8)
    assert larger < design.switching_time("ff_cold", frequency, 0.6)
    assert design.switching_time("ff_cold", frequency, 0.1) == pytest.approx(0.5 / frequency)
    assert design.switching_time("ff_cold", 2 * frequency) == pytest.approx(expected / 2)


def test_measured_ramp_spans_the_whole_edge():
    # a linear ramp of 300 ps has a 20 to 80 % time of 180 ps
    design.MEASURED_EDGE["test"] = 180e-12
    try:
        assert design.measured_switching_time("test") == pytest.approx(300e-12)
    finally:
        del design.MEASURED_EDGE["test"]
    assert set(design.FAST_CORNERS) <= set(design.MEASURED_EDGE)


def test_clock_amplitude_is_half_the_swing():
    assert design.clock_amplitude("tt", 0.6) == pytest.approx(0.3)
    assert design.clock_amplitude("ss_cold", 0.45) == pytest.approx(0.225)
    for corner, swing in design.CLOCK_SWING.items():
        assert design.clock_amplitude(corner) == pytest.approx(swing / 2)
        assert swing <= design.CLOCK_LIMIT


def test_core_takes_a_load_for_each_drain():
    uniform = design.Core("tt", 0.35, 50e-15)
    separate = design.Core("tt", 0.35, [50e-15, 50e-15, 30e-15, 30e-15])
    assert uniform.capacitance[:4] == pytest.approx([50e-15] * 4)
    assert separate.capacitance[:4] == pytest.approx([50e-15, 50e-15, 30e-15, 30e-15])
    assert separate.tau == pytest.approx(uniform.tau)
    assert separate.capacitance[4:] == pytest.approx(uniform.capacitance[4:])


def test_heavy_load_slows_the_step():
    light = design.step_delay(design.Core("ss_cold", 0.35, design.LIGHT_CAPACITANCE))
    heavy = design.step_delay(design.Core("ss_cold", 0.35, design.HEAVY_CAPACITANCE))
    assert light < heavy < 2 * design.STEP_LIMIT


# bias and output

def test_bias_settles_within_budget():
    for node, (capacitance, charge, settle, total) in design.bias_settling().items():
        assert total == pytest.approx(capacitance * design.BIAS_VGS / design.BIAS_CURRENT
                                      + 4.6 * capacitance / design.BIAS_GM)
        assert total < 8e-9


def test_script_output():
    # the script runs four short ngspice decks
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            timeout=300, check=True)
    values = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
    for name in ("r", "rc", "rbl", "ra", "tail", "tsc_tt", "tsc_ff_cold", "ts_1g0_tt",
                 "ts_1g0_ff_cold", "holding_gain_tt", "r_range", "settle_nb_tw",
                 "drain_capacitance_light", "drain_capacitance_heavy", "step_delay_2g5_ss_hot",
                 "divider_load_largest", "stack_summing_tail_vds_ss_cold"):
        assert name in values
    for corner in design.LOAD_CORNERS:
        for step in range(4):
            assert f"drain_load_{corner}_step{step}" in values
    for corner in design.FAST_CORNERS:
        tsc = float(values[f"tsc_{corner}"].split()[0])
        switching = float(values[f"ts_1g0_{corner}"].split()[0])
        assert tsc >= design.TSC_MARGIN * switching
    for corner in design.FAST_CORNERS:
        # the drawn r keeps its margin against the measured clock's ramp
        measured = float(values[f"tsc_drawn_{corner}"].split("of the sine clock, ")[1].split(" x")[0])
        assert measured >= design.TSC_MARGIN
    assert float(values["divider_load_largest"].split()[0]) <= design.DIVIDER_LIMIT * 1e15
    assert float(values["step_delay_2g5_ss_hot"].split()[0]) <= design.STEP_LIMIT * 1e12


# stack at ss_cold

STACK_PRINTED = """Circuit: core stack at ss_cold
clock_cm = 1.100000e+00
t5_vgs = 8.700000e-01
tail_vds = 2.300000e-01
tail_vdsat = 1.500000e-01
tail_id = 1.000000e-03
t5_vds = 2.600000e-01
t5_vdsat = 1.400000e-01
t5_id = 5.000000e-04
latch_tail_vds = 2.400000e-01
latch_tail_vdsat = 2.100000e-01
latch_tail_id = 5.000000e-04
summing_tail_vds = 3.200000e-01
summing_tail_vdsat = 2.100000e-01
summing_tail_id = 3.000000e-04
"""


def test_stack_printed_values():
    values = design.parse_printed(STACK_PRINTED, design.stack_names())
    assert values["clock_cm"] == pytest.approx(1.1)
    assert values["tail_vdsat"] == pytest.approx(0.15)


def test_stack_margin_against_vdsat_and_headroom():
    values = design.parse_printed(STACK_PRINTED, design.stack_names())
    rows = {device: (vds, needed, margin) for device, vds, needed, margin in design.stack_rows(values)}
    assert rows["tail"] == pytest.approx((0.23, 0.20, 0.03))
    assert rows["t5"] == pytest.approx((0.26, 0.19, 0.07))
    assert rows["latch_tail"] == pytest.approx((0.24, 0.26, -0.02))
    assert rows["summing_tail"] == pytest.approx((0.32, 0.26, 0.06))
    short = dict(values, tail_vds=0.15)
    tail = [row for row in design.stack_rows(short) if row[0] == "tail"][0]
    assert tail[3] == pytest.approx(-0.05)


def test_stack_value_missing_fails():
    text = STACK_PRINTED.replace("tail_vdsat", "tail_vdsat_other")
    with pytest.raises(RuntimeError, match="tail_vdsat"):
        design.parse_printed(text, design.stack_names())


def test_stack_value_garbled_fails():
    text = STACK_PRINTED.replace("8.700000e-01", "nan")
    with pytest.raises(RuntimeError, match="not a number"):
        design.parse_printed(text, design.stack_names())


def test_stack_deck_reads_the_slow_corner(tmp_path):
    deck = design.stack_deck(pdk_root=tmp_path)
    assert "parameters_fet_ss.spice" in deck
    assert "res_high__cap_high.spice" in deck
    assert ".temp -20" in deck
    assert "vdd vdd 0 1.62" in deck
    for cell in design.STACK_CELLS:
        assert f"cells/{cell}.spice" in deck


# divider load

def test_steps_move_summed_phases_apart_and_together():
    for step in range(4):
        levels, changes = design.step_drains("tt", step)
        start = design.ladder(design.wave_state(step), 2e3, 2e3, design.RATIO)[:4]
        assert levels - changes / 2 == pytest.approx(start)
        # in steps 0 and 2 the phases of each summed side move apart
        apart = changes[0] * changes[1] < 0
        assert apart == (step % 2 == 0)
        assert changes[2] * changes[3] < 0 if apart else changes[2] * changes[3] > 0


def test_model_drains_follow_the_wave():
    table = np.arange(16.0).reshape(4, 4)
    assert design.model_drains(table, 0) == pytest.approx([0, 1, 2, 3])
    assert design.model_drains(table, 1) == pytest.approx([5, 6, 7, 4])
    assert design.model_drains(table, 3) == pytest.approx([15, 12, 13, 14])


def test_load_cases():
    table = np.array([[14, 14, 14, 14], [-8, 9, 9, -8], [14, 14, 14, 14], [9, -8, -8, 9]]) * 1e-15
    assert design.load_cases(table) == (1, 0)


def test_load_table_reads_every_drain_and_step():
    values = {name: float(index) for index, name in enumerate(design.load_names())}
    table = design.load_table(values)
    assert table.shape == (4, 4)
    assert table[2, 3] == values["load4_2"]


def write_bias(root, ports):
    (root / "cells").mkdir()
    (root / "cells" / "presc_bias.spice").write_text(f".subckt presc_bias {ports}\n.ends presc_bias\n")


def test_bias_instance_follows_the_port_list(tmp_path):
    write_bias(tmp_path, "vdd vss ibias pd nb_in nb_tw nb_ms pdb")
    assert design.bias_instance(root=tmp_path) == "xbias vdd 0 ibias pd nb_in nb_tw nb_ms pdb presc_bias"
    ready = tmp_path / "ready"
    ready.mkdir()
    write_bias(ready, "vdd vss ibias pd nb_in nb_tw nb_ms pdb ready")
    assert design.bias_instance("_2", ready) == \
        "xbias_2 vdd 0 ibias_2 pd nb_in_2 nb_tw_2 nb_ms_2 pdb_2 ready_2 presc_bias"


def test_load_deck_drives_each_step(tmp_path):
    deck = design.load_deck(design.CORNERS["ss_hot"], pdk_root=tmp_path)
    assert "parameters_fet_ss.spice" in deck and ".temp 85" in deck
    for step in range(4):
        levels, changes = design.step_drains("ss_hot", step)
        assert f"xmsdiv_{step} vdd 0 i1_{step} i2_{step} i3_{step} i4_{step} nb_ms_{step}" in deck
        assert f"vi2_{step} i2_{step} 0 dc {1.62 + levels[1]:.4f} ac {changes[1]:.4f}" in deck
    for name in design.load_names():
        assert f'echo "{name} = ' in deck


def test_typical_corner_reads_the_nominal_files(tmp_path):
    deck = design.load_deck(design.CORNERS["tt"], pdk_root=tmp_path)
    assert "parameters_res_nom.spice" in deck
    assert "res_typical__cap_typical.spice" in deck
