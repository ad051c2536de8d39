import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "meas" / "prescaler.py"
specification = importlib.util.spec_from_file_location("prescaler_meas", SCRIPT)
meas = importlib.util.module_from_spec(specification)
specification.loader.exec_module(meas)

FIN = 2.0e9
VDD = 1.8
PERIOD = 4 / FIN
RAMP = 30e-12
STEP = 5e-12


# record builders

def square_wave(time, rises, falls, low=0.0, high=VDD):
    # linear ramps centred on each crossing, so vdd/2 is crossed exactly there
    edges = sorted([(t, low, high) for t in rises] + [(t, high, low) for t in falls])
    points = [time[0]]
    levels = [edges[0][1] if edges else low]
    for centre, start, stop in edges:
        points += [centre - RAMP / 2, centre + RAMP / 2]
        levels += [start, stop]
    points.append(time[-1])
    levels.append(levels[-1])
    return np.interp(time, points, levels)


def edges_from_periods(start, periods, duty=0.47):
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    falls = rises[:-1] + duty * np.asarray(periods)
    return rises, falls


def divider_record(periods, start=41e-9, tail=None, duty=0.47, supply_ma=5.0):
    rises, falls = edges_from_periods(start, periods, duty)
    end = rises[-1] + (PERIOD / 2 if tail is None else tail)
    time = np.arange(0, end + STEP / 2, STEP)
    out = square_wave(time, rises, falls[falls < end])
    # ripple of one output period averages out over whole periods
    supply = -1e-3 * (supply_ma + np.sin(2 * np.pi * (time - start) / PERIOD))
    return time, out, supply


def divider(periods, settle=40e-9, modulus=4, **options):
    time, out, supply = divider_record(periods, **options)
    return meas.divider_figures(time, out, supply, FIN, VDD, settle, modulus)


def input_pins(time, vppd=0.2, common=1.3, burst=None):
    # antiphase sines at the pins, and an optional larger swing before the settling time
    amplitude = np.full_like(time, vppd / 4)
    if burst is not None:
        amplitude[time < burst[0]] = burst[1] / 4
    wave = amplitude * np.sin(2 * np.pi * FIN * time)
    return common + wave, common - wave


def latch_clock_wave(time, peak=0.12, droop_ns=2.0, half=PERIOD / 4, common=1.2):
    # steps of +-peak at fin / 2 that droop exponentially within each half period
    since = np.mod(time, half)
    sign = np.where(np.mod(time // half, 2) == 0, 1.0, -1.0)
    wave = sign * peak * np.exp(-since / (droop_ns * 1e-9))
    return common + wave / 2, common - wave / 2


def div_columns(periods, vppd=0.2, **options):
    time, out, supply = divider_record(periods, **options)
    inp, inn = input_pins(time, vppd)
    sum12, sum34 = latch_clock_wave(time)
    return {"time": time, "v(out)": out, "i(vdd)": supply, "v(inp)": inp, "v(inn)": inn,
            "v(xdut.xmsdiv.sum12)": sum12, "v(xdut.xmsdiv.sum34)": sum34}


def wake_record(rises, enable=60e-9, end=None, runt=None):
    rises = np.asarray(rises, dtype=float)
    falls = list(rises + 0.47 * PERIOD)
    rises = list(rises)
    if runt is not None:
        rises.append(runt)
        falls.append(runt + 0.1e-9)
    end = (max(rises) + PERIOD / 2) if end is None else end
    time = np.arange(0, end + STEP / 2, STEP)
    out = square_wave(time, rises, [t for t in falls if t < end])
    pd = square_wave(time, [], [enable])
    supply = np.where(time < enable + 0.5e-9, -0.5e-6, -5e-3)
    return time, out, pd, supply


def wake(rises, **options):
    return meas.wake_figures(*wake_record(rises, **options), FIN, VDD)


def write_record(directory, bench, columns, mc=0):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    lines += [" " + "".join(f"{value: .7e}  " for value in row) for row in data]
    (directory / f"{bench}.txt").write_text("\n".join(lines) + "\n")
    if bench == "div":
        write_deck(directory, mc)


def write_deck(directory, mc, text=None):
    # as signoff writes it, with the row's parameters before and after the deck's own defaults
    if text is None:
        text = (f"* run at tt, 1.8 V, 27 C\n.param vdd=1.8\n.param fin=2e9\n.param mc={mc}\n.include cells.spice\n"
                f".param fin=2e9 vid=0.2 settle=40n periods=50 mc=0\nxdut vdd 0 inp inn ibias pd out prescaler\n"
                f".param vdd=1.8\n.param fin=2e9\n.param mc={mc}\n.end\n")
    (directory / "run.sp").write_text(text)


def run(bench, directory, *options, fin="2e9", vdd="1.8", mc=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    for name, value in (("SIGNOFF_FIN", fin), ("SIGNOFF_VDD", vdd), ("SIGNOFF_MC", mc)):
        environment.pop(name, None)
        if value is not None:
            environment[name] = value
    result = subprocess.run([sys.executable, str(SCRIPT), bench, *options], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    return result


def printed(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def assert_failed(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


# divider

def test_clean_division():
    figures = divider([PERIOD] * 60)
    assert figures["ratio"] == pytest.approx(4.0, abs=1e-6)
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(5.0, abs=1e-3)


def test_clean_division_command_line(tmp_path):
    write_record(tmp_path, "div", div_columns([PERIOD] * 60))
    result = run("div", tmp_path)
    figures = printed(result)
    assert list(figures) == ["ratio", "duty_pct", "idd_ma", "jitter_ps", "input_vppd", "latch_clock_end_vppd"]
    assert figures["ratio"] == pytest.approx(4.0, abs=1e-5)
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(5.0, abs=1e-3)
    assert figures["jitter_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["input_vppd"] == pytest.approx(0.2, rel=1e-3)


def test_columns_found_by_name(tmp_path):
    columns = div_columns([PERIOD] * 60)
    write_record(tmp_path, "div", {"v(inn)": columns["v(inn)"], "time": columns["time"],
                                   "i(vdd)": columns["i(vdd)"], "v(clk)": 0 * columns["time"],
                                   "v(out)": columns["v(out)"], "v(inp)": columns["v(inp)"],
                                   "v(xdut.xmsdiv.sum34)": columns["v(xdut.xmsdiv.sum34)"],
                                   "v(xdut.xmsdiv.sum12)": columns["v(xdut.xmsdiv.sum12)"]})
    figures = printed(run("div", tmp_path))
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(5.0, abs=1e-3)


def test_duty_follows_the_edges():
    figures = divider([PERIOD] * 60, duty=0.53)
    assert figures["duty_pct"] == pytest.approx(53.0, abs=0.01)


@pytest.mark.parametrize("first, second, worst", [
    (3.9, 4.2, 4.2), (4.2, 3.9, 4.2), (3.7, 4.2, 3.7), (4.2, 3.7, 3.7),
])
def test_worst_period_in_either_order(first, second, worst):
    periods = [PERIOD] * 60
    periods[10] = first / FIN
    periods[30] = second / FIN
    assert divider(periods)["ratio"] == pytest.approx(worst, abs=1e-6)


def test_alternating_periods():
    periods = [(3.5 if index % 2 else 4.5) / FIN for index in range(60)]
    assert abs(divider(periods)["ratio"] - 4) == pytest.approx(0.5, abs=1e-6)


def test_slip():
    periods = [PERIOD] * 60
    periods[20] = 8 / FIN
    assert divider(periods)["ratio"] == pytest.approx(8.0, abs=1e-6)


def test_offset():
    ratio = divider([1.003 * PERIOD] * 60)["ratio"]
    assert ratio == pytest.approx(4.012, abs=1e-5)
    assert not 3.99 <= ratio <= 4.01


def test_jitter_of_alternating_periods():
    periods = [PERIOD + (3e-12 if index % 2 else -3e-12) for index in range(60)]
    assert divider(periods)["jitter_ps"] == pytest.approx(3.0, abs=0.01)


def test_jitter_counts_the_offset_from_four_input_periods():
    # every period is long by 0.3 %, so the rms deviation is 6 ps although the periods are equal
    assert divider([1.003 * PERIOD] * 60)["jitter_ps"] == pytest.approx(6.0, abs=0.01)


def test_jitter_of_one_slip():
    periods = [PERIOD] * 60
    periods[20] = PERIOD + 48e-12
    assert divider(periods)["jitter_ps"] == pytest.approx(48 / np.sqrt(48), abs=0.01)


def test_input_swing_is_the_differential_peak_to_peak():
    time = np.arange(0, 60e-9, 1e-12)
    inp, inn = input_pins(time, vppd=0.2)
    assert meas.input_swing(time, inp, inn, 40e-9)["input_vppd"] == pytest.approx(0.2, rel=2e-3)
    # one pin alone carries half of it
    flat = np.full_like(time, 1.3)
    assert meas.input_swing(time, inp, flat, 40e-9)["input_vppd"] == pytest.approx(0.1, rel=2e-3)


def test_input_swing_after_settling_only():
    time = np.arange(0, 60e-9, 1e-12)
    inp, inn = input_pins(time, vppd=0.2, burst=(30e-9, 0.8))
    assert meas.input_swing(time, inp, inn, 40e-9)["input_vppd"] == pytest.approx(0.2, rel=2e-3)
    assert meas.input_swing(time, inp, inn, 20e-9)["input_vppd"] == pytest.approx(0.8, rel=2e-3)


def test_input_swing_needs_samples_after_settling():
    time = np.arange(0, 30e-9, 1e-12)
    inp, inn = input_pins(time)
    with pytest.raises(meas.MeasurementError):
        meas.input_swing(time, inp, inn, 40e-9)


def test_input_swing_command_line(tmp_path):
    write_record(tmp_path, "div", div_columns([PERIOD] * 60, vppd=0.1))
    assert printed(run("div", tmp_path))["input_vppd"] == pytest.approx(0.1, rel=2e-3)


def test_latch_clock_at_the_end_of_its_half_periods():
    time = np.arange(0, 60e-9, 1e-12)
    sum12, sum34 = latch_clock_wave(time, peak=0.12, droop_ns=2.0)
    half = PERIOD / 4
    expected = 2 * 0.12 * np.exp(-meas.LATCH_CLOCK_POINT * half / 2e-9)
    figure = meas.latch_clock(time, sum12 - sum34, 40e-9)["latch_clock_end_vppd"]
    assert figure == pytest.approx(expected, rel=0.01)
    # a faster droop leaves less clock
    sum12, sum34 = latch_clock_wave(time, peak=0.12, droop_ns=0.2)
    assert meas.latch_clock(time, sum12 - sum34, 40e-9)["latch_clock_end_vppd"] < expected / 2


def test_latch_clock_needs_crossings():
    time = np.arange(0, 60e-9, 1e-12)
    with pytest.raises(meas.MeasurementError):
        meas.latch_clock(time, np.full_like(time, 0.1), 40e-9)


def test_latch_clock_command_line(tmp_path):
    write_record(tmp_path, "div", div_columns([PERIOD] * 60))
    half = PERIOD / 4
    expected = 2 * 0.12 * np.exp(-meas.LATCH_CLOCK_POINT * half / 2e-9)
    assert printed(run("div", tmp_path))["latch_clock_end_vppd"] == pytest.approx(expected, rel=0.02)


def test_only_first_periods_after_settling_count():
    periods = [PERIOD] * 60
    periods[52] = 8 / FIN
    assert divider(periods)["ratio"] == pytest.approx(4.0, abs=1e-6)
    periods[46] = 8 / FIN
    assert divider(periods)["ratio"] == pytest.approx(8.0, abs=1e-6)


def test_stall_after_good_edges():
    figures = divider([PERIOD] * 20, tail=100e-9)
    assert figures["ratio"] == pytest.approx(100e-9 * FIN, rel=1e-6)
    # stuck high after the last rise, so 20 high phases plus the tail over 141 ns
    assert figures["duty_pct"] == pytest.approx(100 * (20 * 0.47 * PERIOD + 100e-9) / 141e-9, abs=1e-3)


def test_truncated_record():
    figures = divider([PERIOD] * 30, tail=PERIOD / 2)
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-6)


def test_no_edges():
    time = np.arange(0, 140e-9, STEP)
    supply = np.full_like(time, -2e-3)
    for level, duty in ((0.0, 0.0), (VDD, 100.0)):
        figures = meas.divider_figures(time, np.full_like(time, level), supply, FIN, VDD, 40e-9)
        assert figures["ratio"] == pytest.approx((time[-1] - 40e-9) * FIN)
        assert figures["duty_pct"] == duty
        assert figures["idd_ma"] == pytest.approx(2.0)


def test_runt_after_lock():
    rises, falls = edges_from_periods(41e-9, [PERIOD] * 60)
    runt = rises[20] + 0.75 * PERIOD
    rises = np.append(rises, runt)
    falls = np.append(falls, runt + 0.1e-9)
    time = np.arange(0, rises.max() + PERIOD, STEP)
    out = square_wave(time, rises, falls)
    figures = meas.divider_figures(time, out, -np.ones_like(time), FIN, VDD, 40e-9)
    assert figures["ratio"] == pytest.approx(1.0, abs=1e-6)


def test_power_up_settling(tmp_path):
    periods = [PERIOD] * 75
    periods[15] = 7 / FIN
    time, out, supply = divider_record(periods, start=41e-9)
    write_record(tmp_path, "power_up", {"time": time, "v(out)": out, "i(vdd)": supply})
    assert printed(run("power_up", tmp_path))["ratio"] == pytest.approx(4.0, abs=1e-5)
    assert printed(run("power_up", tmp_path, "--settle-ns", "40"))["ratio"] == pytest.approx(7.0, abs=1e-5)
    assert "input_vppd" not in printed(run("power_up", tmp_path))
    inp, inn = input_pins(time)
    sum12, sum34 = latch_clock_wave(time)
    write_record(tmp_path, "div", {"time": time, "v(out)": out, "i(vdd)": supply, "v(inp)": inp, "v(inn)": inn,
                                   "v(xdut.xmsdiv.sum12)": sum12, "v(xdut.xmsdiv.sum34)": sum34})
    assert printed(run("div", tmp_path))["ratio"] == pytest.approx(7.0, abs=1e-5)


# commanded modulus

def test_division_by_five_known_answer():
    figures = divider([5 / FIN] * 60, modulus=5)
    assert figures["ratio"] == pytest.approx(5.0, abs=1e-6)
    assert figures["jitter_ps"] == pytest.approx(0.0, abs=0.01)
    # a clean divide-by-four is 1 away from a commanded five
    assert divider([PERIOD] * 60, modulus=5)["ratio"] == pytest.approx(4.0, abs=1e-6)


def test_one_four_among_fives_fails():
    periods = [5 / FIN] * 60
    periods[17] = 4 / FIN
    ratio = divider(periods, modulus=5)["ratio"]
    assert ratio == pytest.approx(4.0, abs=1e-6)
    assert not 4.99 <= ratio <= 5.01


def test_one_five_among_fours_fails():
    periods = [PERIOD] * 60
    periods[17] = 5 / FIN
    ratio = divider(periods)["ratio"]
    assert ratio == pytest.approx(5.0, abs=1e-6)
    assert not 3.99 <= ratio <= 4.01


def test_jitter_about_the_commanded_modulus():
    periods = [5 / FIN + (3e-12 if index % 2 else -3e-12) for index in range(60)]
    assert divider(periods, modulus=5)["jitter_ps"] == pytest.approx(3.0, abs=0.01)


def div5_columns(periods, margins=None, **options):
    columns = div_columns(periods, **options)
    columns.update(selector_columns(columns["time"], margins or {}))
    return columns


@pytest.mark.parametrize("mc, periods, ratio", [
    ("0", [PERIOD] * 60, 4.0), ("1", [5 / FIN] * 60, 5.0), ("1", [PERIOD] * 60, 4.0), ("0", [5 / FIN] * 60, 5.0),
])
def test_modulus_from_the_run(tmp_path, mc, periods, ratio):
    write_record(tmp_path, "div", div5_columns(periods), mc=mc)
    figures = printed(run("div", tmp_path))
    assert figures["ratio"] == pytest.approx(ratio, abs=1e-5)
    assert ("request_margin_ps" in figures) == (mc == "1")
    # the environment, where signoff sets it, agrees with the deck
    assert printed(run("div", tmp_path, mc=mc))["ratio"] == pytest.approx(ratio, abs=1e-5)


def test_one_four_among_fives_fails_on_the_command_line(tmp_path):
    periods = [5 / FIN] * 60
    periods[30] = 4 / FIN
    write_record(tmp_path, "div", div5_columns(periods), mc=1)
    ratio = printed(run("div", tmp_path, mc="1"))["ratio"]
    assert not 4.99 <= ratio <= 5.01


def test_one_five_among_fours_fails_on_the_command_line(tmp_path):
    periods = [PERIOD] * 60
    periods[30] = 5 / FIN
    write_record(tmp_path, "div", div_columns(periods), mc=0)
    ratio = printed(run("div", tmp_path))["ratio"]
    assert not 3.99 <= ratio <= 4.01


def test_deck_takes_the_last_mc(tmp_path):
    write_deck(tmp_path, None, ".param mc=1\n.param fin=2e9 MC = 0 vid=0.2\n.param vid=0.2\n+ mc=1\nr1 a 0 1k\n")
    assert meas.read_modulus(tmp_path) == 5
    write_deck(tmp_path, None, ".param fin=2e9 mc=1 vid=0.2\n.param mc=0.0\n")
    assert meas.read_modulus(tmp_path) == 4


@pytest.mark.parametrize("deck, variable", [
    (None, None), ("", None), (".param fin=2e9 vid=0.2\n", None), (".param mc=one\n", None), (".param mc=0.5\n", None),
    (".param mc={level}\n", None), (".param mc=1\n", "0"), (".param mc=0\n", "high"), (".param mc=0\n", ""),
], ids=["no deck", "empty deck", "no mc", "word", "half", "expression", "disagrees", "garbled variable",
        "empty variable"])
def test_modulus_that_cannot_be_learned_fails(tmp_path, deck, variable):
    write_record(tmp_path, "div", div5_columns([PERIOD] * 60))
    path = tmp_path / "run.sp"
    if deck is None:
        path.unlink()
    else:
        path.write_text(deck)
    assert_failed(run("div", tmp_path, mc=variable))


# request margin

TIN = 1 / FIN
REQUEST_RAMP = 100e-12


def phase_edges(branch, start=0.3e-9, end=140e-9):
    # phi_j rises at j input periods after phi_0, and every phase repeats at four input periods
    return start + branch * TIN + 4 * TIN * np.arange(int((end - start) / (4 * TIN)) + 1)


def selector_columns(time, margins, reference=0.9, start=0.3e-9, clear=2 * TIN):
    """Phases from the divider and request lines that set the given margins (ps, a list a branch,
    one per set, used in turn) before every fourth phase edge after 40 ns, and clear a given time
    after the edge that took them."""
    columns = {}
    for name, sign, shift in (("op", 1, 0), ("on", -1, 0), ("mp", 1, 1), ("mn", -1, 1)):
        wave = 0.2 * np.sin(2 * np.pi * (time - start - shift * TIN) / (4 * TIN))
        columns[f"v(xdut.{name})"] = 1.2 + sign * wave / 2
    for branch in range(4):
        edges = phase_edges(branch, start)
        edges = edges[(edges > 41e-9) & (edges < time[-1] - 2e-9)][::4]
        chosen = margins.get(branch, [250.0])
        sets = [edge - 1e-12 * chosen[index % len(chosen)] for index, edge in enumerate(edges)]
        clears = [edge + clear for edge in edges]
        line = request_wave(time, sets, clears)
        columns[f"v(xdut.request{branch})"] = VDD - line if branch == 0 else line
    columns["v(xdut.xphsel.reference)"] = np.full_like(time, reference)
    return columns


def request_wave(time, sets, clears):
    # ramps that cross vdd/2 exactly at each set and clear
    points, levels = [time[0]], [0.0]
    for begin, end in zip(sets, clears):
        points += [begin - REQUEST_RAMP / 2, begin + REQUEST_RAMP / 2, end - REQUEST_RAMP / 2, end + REQUEST_RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    points.append(time[-1])
    levels.append(0.0)
    return np.interp(time, points, levels)


def margin_of(margins, reference=0.9, settle=40e-9, clear=2 * TIN):
    time = np.arange(0, 140e-9, 2e-12)
    columns = selector_columns(time, margins, reference, clear=clear)
    slave = columns["v(xdut.op)"] - columns["v(xdut.on)"]
    master = columns["v(xdut.mp)"] - columns["v(xdut.mn)"]
    requests = [columns[f"v(xdut.request{branch})"] for branch in range(4)]
    return meas.request_margin(time, requests, columns["v(xdut.xphsel.reference)"],
                               [slave, master, -slave, -master], FIN, settle)["request_margin_ps"]


def test_request_margin_known_answer():
    assert margin_of({0: [400.0], 1: [300.0], 2: [350.0], 3: [280.0]}) == pytest.approx(280.0, abs=1.0)


def test_request_margin_of_line_zero_is_active_low():
    # line 0 falls to set, so its rising clears, two input periods after the edge, are not judged
    assert margin_of({0: [120.0], 1: [300.0], 2: [300.0], 3: [300.0]}) == pytest.approx(120.0, abs=1.0)


@pytest.mark.parametrize("clear", [0.5 * TIN, 3.8 * TIN])
def test_clearing_a_line_is_not_judged(clear):
    # judged, these clears would read -250 ps and +100 ps
    assert margin_of({1: [300.0]}, clear=clear) == pytest.approx(250.0, abs=1.0)


def test_request_after_the_edge_is_negative():
    assert margin_of({2: [250.0, -40.0]}) == pytest.approx(-40.0, abs=1.0)


@pytest.mark.parametrize("margins, least", [
    ({1: [200.0], 3: [300.0]}, 200.0), ({1: [300.0], 3: [200.0]}, 200.0),
    ({2: [180.0, 260.0]}, 180.0), ({2: [260.0, 180.0]}, 180.0),
])
def test_request_margin_takes_the_least_in_either_order(margins, least):
    assert margin_of(margins) == pytest.approx(least, abs=1.0)


def test_request_margin_follows_the_reference():
    # a 100 ps ramp over vdd crosses a reference a quarter of vdd lower 25 ps earlier
    assert margin_of({1: [200.0]}, reference=0.45) == pytest.approx(225.0, abs=1.0)


def test_request_margin_errors():
    time = np.arange(0, 140e-9, 2e-12)
    columns = selector_columns(time, {})
    slave = columns["v(xdut.op)"] - columns["v(xdut.on)"]
    master = columns["v(xdut.mp)"] - columns["v(xdut.mn)"]
    requests = [columns[f"v(xdut.request{branch})"] for branch in range(4)]
    reference = columns["v(xdut.xphsel.reference)"]
    phases = [slave, master, -slave, -master]
    # a line that never sets
    stuck = list(requests)
    stuck[3] = np.zeros_like(time)
    with pytest.raises(meas.MeasurementError, match="line 3"):
        meas.request_margin(time, stuck, reference, phases, FIN, 40e-9)
    # a phase that stops before the last request
    stopped = list(phases)
    stopped[1] = np.where(time < 100e-9, master, -0.1)
    with pytest.raises(meas.MeasurementError, match="phase 1"):
        meas.request_margin(time, requests, reference, stopped, FIN, 40e-9)


@pytest.mark.parametrize("missing", ["v(xdut.request2)", "v(xdut.xphsel.reference)", "v(xdut.mn)"])
def test_request_margin_needs_every_column(tmp_path, missing):
    columns = div5_columns([5 / FIN] * 60)
    del columns[missing]
    write_record(tmp_path, "div", columns, mc=1)
    assert_failed(run("div", tmp_path))
    # with mc low the selector's nodes are not saved and not needed
    write_record(tmp_path, "div", columns, mc=0)
    assert "request_margin_ps" not in printed(run("div", tmp_path))


def test_request_margin_command_line(tmp_path):
    write_record(tmp_path, "div", div5_columns([5 / FIN] * 60, margins={3: [150.0]}), mc=1)
    figures = printed(run("div", tmp_path, mc="1"))
    assert figures["request_margin_ps"] == pytest.approx(150.0, abs=1.0)
    assert figures["ratio"] == pytest.approx(5.0, abs=1e-5)


# core

def core_phase(periods, start=40.3e-9, swing=1.2, tail=0.0):
    # a sine-like summed phase whose rising zero crossings follow the given periods
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    time = np.arange(0, rises[-1] + tail + 0.5 / FIN, 1e-12)
    index = np.clip(np.searchsorted(rises, time, side="right") - 1, 0, len(rises) - 2)
    fraction = (time - rises[index]) / np.diff(rises)[index]
    phase = 0.5 * swing * np.sin(2 * np.pi * fraction)
    phase[time < rises[0]] = -0.1
    phase[time > rises[-1]] = 0.5 * swing * np.sin(2 * np.pi * (time[time > rises[-1]] - rises[-1]) * FIN / 2)
    return time, phase


def test_core_divides_by_two():
    figures = meas.core_figures(*core_phase([2 / FIN] * 60), FIN, 40e-9)
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-4)
    assert figures["jitter_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["phase_vpp"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("first, second, worst", [(1.9, 2.3, 2.3), (2.3, 1.9, 2.3), (1.6, 2.3, 1.6), (2.3, 1.6, 1.6)])
def test_core_worst_period_in_either_order(first, second, worst):
    periods = [2 / FIN] * 60
    periods[5] = first / FIN
    periods[25] = second / FIN
    assert meas.core_figures(*core_phase(periods), FIN, 40e-9)["ratio"] == pytest.approx(worst, abs=1e-4)


def test_core_free_running():
    # a core that runs free at 3/4 of fin / 2 reads 2.67, not 2
    figures = meas.core_figures(*core_phase([8 / 3 / FIN] * 60), FIN, 40e-9)
    assert figures["ratio"] == pytest.approx(8 / 3, abs=1e-4)
    assert figures["jitter_ps"] == pytest.approx(1e12 * 2 / 3 / FIN, abs=0.05)


def test_core_stalled():
    time = np.arange(0, 140e-9, 1e-12)
    figures = meas.core_figures(time, np.full_like(time, 0.02), FIN, 40e-9)
    assert figures["ratio"] == pytest.approx((time[-1] - 40e-9) * FIN)
    assert figures["phase_vpp"] == 0.0


def test_core_command_line(tmp_path):
    time, phase = core_phase([2 / FIN] * 60)
    write_record(tmp_path, "core", {"time": time[::5], "phase": phase[::5]})
    figures = printed(run("core", tmp_path))
    assert list(figures) == ["ratio", "jitter_ps", "phase_vpp"]
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-3)
    write_record(tmp_path, "core", {"time": time[::5], "v(out)": phase[::5]})
    assert_failed(run("core", tmp_path))


# wake

def lock_edges(start, count):
    return start + PERIOD * np.arange(count + 1)


def test_wake_clean():
    rises = np.concatenate(([63e-9, 66.5e-9], lock_edges(72.3e-9, 40)))
    figures = wake(rises)
    assert figures["t_wake_ns"] == pytest.approx(12.3, abs=1e-4)
    assert figures["ipd_ua"] == pytest.approx(0.5, abs=1e-6)


def test_wake_command_line(tmp_path):
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    write_record(tmp_path, "wake", {"time": time, "v(out)": out, "i(vdd)": supply, "v(pd)": pd})
    figures = printed(run("wake", tmp_path))
    assert figures == pytest.approx({"t_wake_ns": 12.3, "ipd_ua": 0.5, "runts": 0, "first_pulse_pct": 100.0},
                                    abs=1e-4)


def test_ipd_window():
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    supply[time < 35e-9] = -100e-6
    assert meas.wake_figures(time, out, pd, supply, FIN, VDD)["ipd_ua"] == pytest.approx(0.5, abs=1e-6)
    supply[time < 45e-9] = -100e-6
    assert meas.wake_figures(time, out, pd, supply, FIN, VDD)["ipd_ua"] > 20


def test_ipd_ends_where_the_pd_edge_starts():
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    # a slow pd edge from 59.6 to 60.4 ns with the bias drawing 5 mA from its start
    pd = np.interp(time, [0, 59.6e-9, 60.4e-9, time[-1]], [VDD, VDD, 0, 0])
    supply = np.where(time < 59.7e-9, -0.5e-6, -5e-3)
    assert meas.wake_figures(time, out, pd, supply, FIN, VDD)["ipd_ua"] == pytest.approx(0.5, abs=1e-3)
    supply = np.where(time < 59.5e-9, -0.5e-6, -5e-3)
    assert meas.wake_figures(time, out, pd, supply, FIN, VDD)["ipd_ua"] > 20


def test_ipd_sign():
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    assert meas.wake_figures(time, out, pd, -supply, FIN, VDD)["ipd_ua"] == pytest.approx(-0.5, abs=1e-6)


@pytest.mark.parametrize("count, locked", [(31, False), (32, True)])
def test_wake_needs_32_good_periods(count, locked):
    rises = lock_edges(72.3e-9, count)
    figures = wake(rises)
    length = (rises[-1] + PERIOD / 2 - 60e-9) * 1e9
    assert figures["t_wake_ns"] == pytest.approx(12.3 if locked else length, abs=1e-4)


def test_wake_period_tolerance():
    rises = lock_edges(72.3e-9, 40)
    rises[:3] += np.array([0.0, 0.06, 0.0]) * PERIOD
    assert wake(rises)["t_wake_ns"] == pytest.approx(12.3 + 2 * PERIOD * 1e9, abs=1e-4)
    rises = lock_edges(72.3e-9, 40)
    rises[1] += 0.04 * PERIOD
    assert wake(rises)["t_wake_ns"] == pytest.approx(12.3, abs=1e-4)


def test_wake_record_ends_long_after_last_edge():
    rises = lock_edges(72.3e-9, 40)
    figures = wake(rises, end=rises[-1] + 1.1 * PERIOD)
    assert figures["t_wake_ns"] == pytest.approx((rises[-1] + 1.1 * PERIOD - 60e-9) * 1e9, abs=1e-4)
    figures = wake(rises, end=rises[-1] + PERIOD)
    assert figures["t_wake_ns"] == pytest.approx(12.3, abs=1e-4)


def test_wake_stall_after_good_edges():
    rises = lock_edges(72.3e-9, 40)
    figures = wake(rises, end=200e-9)
    assert figures["t_wake_ns"] == pytest.approx(140.0, abs=1e-4)


def test_wake_no_edges():
    assert wake([], end=200e-9)["t_wake_ns"] == pytest.approx(140.0, abs=1e-4)


def test_wake_runt_after_lock():
    rises = lock_edges(72.3e-9, 50)
    runt = rises[5] + 0.75 * PERIOD
    figures = wake(rises, runt=runt)
    assert figures["t_wake_ns"] == pytest.approx((rises[6] - 60e-9) * 1e9, abs=1e-4)
    runt = rises[30] + 0.75 * PERIOD
    figures = wake(rises, runt=runt)
    assert figures["t_wake_ns"] == pytest.approx((rises[-1] + PERIOD / 2 - 60e-9) * 1e9, abs=1e-4)


def test_wake_takes_last_pd_fall():
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    pd[(time > 20e-9) & (time < 30e-9)] = 0.0
    figures = meas.wake_figures(time, out, pd, supply, FIN, VDD)
    assert figures["t_wake_ns"] == pytest.approx(12.3, abs=1e-4)


def test_wake_errors():
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    with pytest.raises(meas.MeasurementError):
        meas.wake_figures(time, out, np.full_like(time, VDD), supply, FIN, VDD)
    late = time >= 45e-9
    with pytest.raises(meas.MeasurementError):
        meas.wake_figures(time[late], out[late], pd[late], supply[late], FIN, VDD)


# first pulse

def pulse_record(rises, falls, enable=60e-9, end=90e-9):
    time = np.arange(0, end, STEP)
    return time, square_wave(time, rises, falls), square_wave(time, [], [enable])


def test_short_first_pulse():
    time, out, pd = pulse_record([70e-9, 72e-9, 74e-9], [70.6e-9, 72.94e-9, 74.94e-9])
    assert meas.first_pulse(time, out, pd, VDD)["first_pulse_pct"] == pytest.approx(100 * 0.6 / 0.94, abs=0.05)


def test_equal_first_pulses():
    time, out, pd = pulse_record([70e-9, 72e-9], [70.94e-9, 72.94e-9])
    assert meas.first_pulse(time, out, pd, VDD)["first_pulse_pct"] == pytest.approx(100.0, abs=0.05)


def test_long_first_pulse():
    time, out, pd = pulse_record([70e-9, 72e-9], [71.2e-9, 72.8e-9])
    assert meas.first_pulse(time, out, pd, VDD)["first_pulse_pct"] == pytest.approx(150.0, abs=0.05)


def test_first_pulse_counts_from_pd_falling():
    # a pulse before pd falls is no part of the wake-up
    time, out, pd = pulse_record([50e-9, 70e-9, 72e-9], [50.3e-9, 70.94e-9, 72.94e-9])
    assert meas.first_pulse(time, out, pd, VDD)["first_pulse_pct"] == pytest.approx(100.0, abs=0.05)


@pytest.mark.parametrize("rises, falls", [([], []), ([70e-9], [70.94e-9]), ([70e-9, 72e-9], [70.94e-9])],
                         ids=["none", "one", "second unfinished"])
def test_first_pulse_needs_two_pulses(rises, falls):
    time, out, pd = pulse_record(rises, falls)
    with pytest.raises(meas.MeasurementError):
        meas.first_pulse(time, out, pd, VDD)


def test_first_pulse_command_line(tmp_path):
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    out = np.maximum(out, square_wave(time, [70e-9], [70.5e-9]))
    write_record(tmp_path, "wake", {"time": time, "v(out)": out, "i(vdd)": supply, "v(pd)": pd})
    assert printed(run("wake", tmp_path))["first_pulse_pct"] == pytest.approx(100 * 0.5 / (0.47 * 2), abs=0.05)
    # pd falls, but out never gives two pulses
    time, out, pd, supply = wake_record([], end=200e-9)
    write_record(tmp_path, "wake", {"time": time, "v(out)": out, "i(vdd)": supply, "v(pd)": pd})
    assert_failed(run("wake", tmp_path))


# park

def park_record(park=60.9e-9, stop=None, extra=(), end=None, start=41e-9):
    # out runs at four input periods from start, pd rises at park, and out stops at stop
    rises = list(start + PERIOD * np.arange(int((park - start) / PERIOD) + 2))
    stop = park if stop is None else stop
    rises = [rise for rise in rises if rise < stop] + list(extra)
    falls = [rise + 0.47 * PERIOD for rise in rises]
    falls = [min(fall, max(stop, rise + 0.05e-9)) for rise, fall in zip(rises, falls)]
    end = park + 10e-9 if end is None else end
    time = np.arange(0, end, STEP)
    pd = square_wave(time, [park], [3e-9], high=VDD)
    pd[time < 3e-9] = VDD
    return time, square_wave(time, rises, falls), pd


def test_park_while_out_is_low():
    # out rose at 59 ns and fell at 59.94 ns, pd rises at 60.9 ns, 0.95 of the way through the period
    time, out, pd = park_record(park=60.9e-9)
    figures = meas.park_figures(time, out, pd, FIN, VDD)
    assert figures["rises_after_pd"] == 0
    assert figures["out_high_after_ns"] == 0.0
    assert figures["pd_phase_pct"] == pytest.approx(95.0, abs=0.1)


def test_park_while_out_is_high():
    # pd rises 0.3 ns into a high pulse, and out falls 0.2 ns later
    time, out, pd = park_record(park=61.3e-9, stop=61.5e-9)
    figures = meas.park_figures(time, out, pd, FIN, VDD)
    assert figures["rises_after_pd"] == 0
    assert figures["out_high_after_ns"] == pytest.approx(0.2, abs=1e-3)
    assert figures["pd_phase_pct"] == pytest.approx(15.0, abs=0.1)


def test_last_pulse_after_pd_is_counted():
    time, out, pd = park_record(park=60.9e-9, extra=[61.5e-9])
    figures = meas.park_figures(time, out, pd, FIN, VDD)
    assert figures["rises_after_pd"] == 1
    time, out, pd = park_record(park=60.9e-9, extra=[61.5e-9, 63e-9])
    assert meas.park_figures(time, out, pd, FIN, VDD)["rises_after_pd"] == 2


def test_park_that_stays_high():
    time, out, pd = park_record(park=61.3e-9)
    out[time > 61.1e-9] = VDD
    figures = meas.park_figures(time, out, pd, FIN, VDD)
    assert figures["out_high_after_ns"] == pytest.approx((time[-1] - 61.3e-9) * 1e9, abs=1e-3)


def test_park_errors():
    # out dead before pd rises, a record that ends too soon, and pd that never rises
    time, out, pd = park_record()
    with pytest.raises(meas.MeasurementError, match="does not run"):
        meas.park_figures(time, np.zeros_like(out), pd, FIN, VDD)
    time, out, pd = park_record(end=64e-9)
    with pytest.raises(meas.MeasurementError, match="ends"):
        meas.park_figures(time, out, pd, FIN, VDD)
    with pytest.raises(meas.MeasurementError, match="never rises"):
        meas.park_figures(time, out, np.zeros_like(pd), FIN, VDD)


def test_park_command_line(tmp_path):
    time, out, pd = park_record(park=61.3e-9, stop=61.5e-9)
    write_record(tmp_path, "park", {"time": time, "v(out)": out, "v(pd)": pd})
    figures = printed(run("park", tmp_path))
    assert list(figures) == ["rises_after_pd", "out_high_after_ns", "pd_phase_pct"]
    assert figures["out_high_after_ns"] == pytest.approx(0.2, abs=1e-3)
    write_record(tmp_path, "park", {"time": time, "v(out)": out})
    assert_failed(run("park", tmp_path))


# runts

def bump(time, centre, height, width=0.4e-9, base=0.0):
    # a triangle of the given height above base, whose half-height width is width / 2
    return base + height * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)


def test_runts_of_a_known_record():
    # the wake record of the first chain: a bump to 1.24 V, a slow one to 1.35 V and one to 0.3 V
    # after pd falls, one before it, then a short full-swing pulse and clean edges
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    for centre, height, width in ((40e-9, 1.0, 0.4e-9), (60.23e-9, 1.24, 0.3e-9), (64.4e-9, 1.35, 1.2e-9),
                                  (65.2e-9, 0.3, 0.3e-9)):
        out = np.maximum(out, bump(time, centre, height, width))
    rises, falls = [68e-9], [68.3e-9]
    out = np.maximum(out, square_wave(time, rises, falls))
    assert meas.runt_count(time, out, FIN, VDD, 60e-9) == 4
    assert meas.wake_figures(time, out, pd, supply, FIN, VDD)["runts"] == 4


def test_runt_that_misses_the_high_level():
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    runt = np.maximum(out, bump(time, 66e-9, 0.88 * VDD, width=1.5e-9))
    assert meas.wake_figures(time, runt, pd, supply, FIN, VDD)["runts"] == 1
    whole = np.maximum(out, np.minimum(VDD, bump(time, 66e-9, 1.2 * VDD, width=1.5e-9)))
    assert meas.wake_figures(time, whole, pd, supply, FIN, VDD)["runts"] == 0


def test_dip_that_misses_the_low_level():
    rises = lock_edges(72.3e-9, 40)
    time, out, pd, supply = wake_record(rises)
    dip = rises[10] + 0.2 * PERIOD
    out = np.minimum(out, VDD - bump(time, dip, 0.85 * VDD, width=0.3e-9))
    assert meas.wake_figures(time, out, pd, supply, FIN, VDD)["runts"] == 1


@pytest.mark.parametrize("width, runts", [(0.2e-9, 1), (0.45e-9, 1), (0.55e-9, 0)])
def test_short_full_swing_pulse(width, runts):
    # a quarter of an output period at 2.0 GHz is 0.5 ns
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    out = np.maximum(out, square_wave(time, [66e-9], [66e-9 + width]))
    assert meas.wake_figures(time, out, pd, supply, FIN, VDD)["runts"] == runts


def test_clean_record_has_no_runts():
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    assert meas.wake_figures(time, out, pd, supply, FIN, VDD)["runts"] == 0
    # a pulse cut off by the end of the record is not judged
    assert meas.runt_count(time, out, FIN, VDD, 60e-9) == 0
    cut = time < 72.3e-9 + 40 * PERIOD + 0.1e-9
    assert meas.runt_count(time[cut], out[cut], FIN, VDD, 60e-9) == 0


def test_runts_before_pd_falls_are_not_counted():
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    out = np.maximum(out, bump(time, 30e-9, 0.5))
    assert meas.wake_figures(time, out, pd, supply, FIN, VDD)["runts"] == 0


def test_runts_command_line(tmp_path):
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    out = np.maximum(out, bump(time, 65.2e-9, 0.3))
    write_record(tmp_path, "wake", {"time": time, "v(out)": out, "i(vdd)": supply, "v(pd)": pd})
    assert printed(run("wake", tmp_path))["runts"] == 1


@pytest.mark.parametrize("damage", ["missing", "letters", "short", "nan", "header only", "no pd"])
def test_runts_need_a_whole_record(tmp_path, damage):
    time, out, pd, supply = wake_record(lock_edges(72.3e-9, 40))
    columns = {"time": time, "v(out)": out, "i(vdd)": supply, "v(pd)": pd}
    if damage == "no pd":
        del columns["v(pd)"]
    write_record(tmp_path, "wake", columns)
    path = tmp_path / "wake.txt"
    if damage == "missing":
        path.unlink()
    elif damage != "no pd":
        path.write_text("\n".join(garble(path.read_text().splitlines(), 700, damage)) + "\n")
    assert_failed(run("wake", tmp_path))


# bad input

def garble(lines, index, damage):
    lines = list(lines)
    if damage == "letters":
        lines[index] = lines[index].replace("e", "x", 1)
    elif damage == "short":
        lines[index] = lines[index].rsplit(maxsplit=1)[0]
    elif damage == "nan":
        fields = lines[index].split()
        fields[1] = "nan"
        lines[index] = " ".join(fields)
    elif damage == "empty":
        lines = []
    elif damage == "header only":
        lines = lines[:1]
    elif damage == "one row":
        lines = lines[:2]
    elif damage == "backwards":
        lines[index], lines[index + 1] = lines[index + 1], lines[index]
    return lines


@pytest.fixture
def good_div(tmp_path):
    write_record(tmp_path, "div", div_columns([PERIOD] * 60))
    return tmp_path


def test_missing_file(tmp_path):
    assert_failed(run("div", tmp_path))


def test_missing_directory(good_div):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(SIGNOFF_FIN="2e9", SIGNOFF_VDD="1.8")
    assert_failed(subprocess.run([sys.executable, str(SCRIPT), "div"], cwd=good_div,
                                 env=environment, capture_output=True, text=True))


def test_missing_column(tmp_path):
    time, out, supply = divider_record([PERIOD] * 60)
    write_record(tmp_path, "div", {"time": time, "v(out)": out})
    assert_failed(run("div", tmp_path))
    write_record(tmp_path, "div", {"time": time, "v(out)": out, "i(vdd)": supply, "v(inp)": out})
    assert_failed(run("div", tmp_path))
    write_record(tmp_path, "wake", {"time": time, "v(out)": out, "i(vdd)": supply})
    assert_failed(run("wake", tmp_path))


@pytest.mark.parametrize("damage", ["letters", "short", "nan", "empty", "header only", "one row", "backwards"])
def test_garbled_record(good_div, damage):
    path = good_div / "div.txt"
    path.write_text("\n".join(garble(path.read_text().splitlines(), 500, damage)) + "\n")
    assert_failed(run("div", good_div))


def test_unreadable_file(good_div):
    (good_div / "div.txt").write_bytes(b"\xff\xfe\x00garbage")
    assert_failed(run("div", good_div))


@pytest.mark.parametrize("fin, vdd", [(None, "1.8"), ("2 GHz", "1.8"), ("0", "1.8"), ("2e9", None), ("2e9", "inf")])
def test_bad_environment(good_div, fin, vdd):
    assert_failed(run("div", good_div, fin=fin, vdd=vdd))


def test_record_ends_before_settling(good_div):
    assert_failed(run("div", good_div, "--settle-ns", "1000"))


def test_request_in_the_last_phase_period_is_not_judged():
    # a set 1 ns before the record ends has its phase edge beyond it, and a late one there is ignored
    time = np.arange(0, 140e-9, 2e-12)
    columns = selector_columns(time, {})
    slave = columns["v(xdut.op)"] - columns["v(xdut.on)"]
    master = columns["v(xdut.mp)"] - columns["v(xdut.mn)"]
    requests = [columns[f"v(xdut.request{branch})"] for branch in range(4)]
    late = requests[1] + request_wave(time, [139e-9], [139.5e-9])
    requests[1] = np.minimum(late, VDD)
    margin = meas.request_margin(time, requests, columns["v(xdut.xphsel.reference)"],
                                 [slave, master, -slave, -master], FIN, 40e-9)["request_margin_ps"]
    assert margin == pytest.approx(250.0, abs=1.0)
