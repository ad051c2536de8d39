#!/usr/bin/env python3
# after W. D. Kasperkovitz, "Frequency-dividers for ultra-high frequencies", Philips Technical
# Review 38 (1978/79), section "Divider-by-two based on the travelling-wave principle"

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parents[1]

# present core sizes
TAIL_CURRENT = 1.0e-3
LOAD_RESISTANCE = 2.0e3
RING_RESISTANCE = 2.0e3
# The drawn r. With the measured clock swings the criterion below picks r = 0.30, because the
# model's sine clock never leaves the clocked pair's window at ff_hot and switches for the whole
# half period, while the buffer's limited clock does not. On the transistor chain r = 0.30 and
# r = 0.35 divided alike at ss_cold and ss_hot at 2.0 and 2.5 GHz, and r = 0.35 divides at ff_hot
# at 1.0 GHz from 100 mVppd, so the drawn core keeps 0.35 (Design failures, Travelling-wave core).
RATIO = 0.35
CORE_WIDTH, CORE_LENGTH = 32e-6, 0.15e-6
CLOCK_WIDTH, CLOCK_LENGTH = 12e-6, 0.15e-6

# drain load
# The core's own drain (capbd + cgdo) is about 14 fF and its wiring in the drawn core 20 fF
# (19.5 to 20.7 fF on i1 to i4 in the extracted netlist), and the top adds 2 fF of estimated
# wire to the divider's summing capacitors beside the core. The divider's share depends on the step: in steps 0 and 2 the two phases
# of each summed side move apart and each drain sees its whole summing capacitor, in steps 1 and
# 3 they move together and the summing node drags the drain that moves less. main() measures
# the divider's share of each drain in each step with presc_msdiv itself (divider_loads) and
# takes tsc with the light step and the step delay with the heavy one. The defaults below are
# that table's figures at ss_hot, the light one being its mean over a step.
OWN_CAPACITANCE = 14e-15
WIRING_CAPACITANCE = 20e-15
TOP_WIRING_CAPACITANCE = 2e-15
CORE_DRAIN_CAPACITANCE = OWN_CAPACITANCE + WIRING_CAPACITANCE + TOP_WIRING_CAPACITANCE
DIVIDER_LIGHT = 0.7e-15
DIVIDER_HEAVY = 14.4e-15
DIVIDER_LIMIT = 15e-15
LIGHT_CAPACITANCE = CORE_DRAIN_CAPACITANCE + DIVIDER_LIGHT
HEAVY_CAPACITANCE = CORE_DRAIN_CAPACITANCE + DIVIDER_HEAVY

# clock and timing targets
# Clock at T5 and T6 from 200 mVppd at 1.0 GHz (div bench on the extracted core, clock_swing_vppd).
# The model drives the clocked pair with a sine of this swing, which switches more slowly than
# the limited clock.
CLOCK_SWING = {"tt": 0.67, "ff_cold": 0.60, "ff_hot": 0.60, "ss_cold": 0.71, "ss_hot": 0.72}
CLOCK_LIMIT = 0.8
# 1.3 admits r = 0.40, which stalled the transistor core at ff_hot, 1.0 GHz and 100 mVppd
TSC_MARGIN = 2.0
DESIGN_FREQUENCY = 1.0e9
# 80 % of the half period at 2.5 GHz, the stretch row at the slow corners
STEP_FREQUENCY = 2.5e9
STEP_LIMIT = 160e-12
SLOW_CORNERS = ("ss_cold", "ss_hot")
# ff_hot has the shortest tsc in this model, ff_cold the shortest ts
FAST_CORNERS = ("ff_cold", "ff_hot")
RATIOS = (0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65)

# lvt square law from design/lvt_fit.sp at each corner (w = 2 um, l = 0.15 um, vsb = 0.7 V).
# kprime is fitted locally at the balance current density of the core pair (15 uA/um) and of
# the clocked pair (42 uA/um). gm, gds and the gate capacitance (cgg + cgso + cgdo) are the
# deck's op point of one core device (w = 32 um, nf = 16) at 0.5 mA.
LVT = {
    "tt": dict(kprime_core=229e-6, kprime_clock=221e-6, vth=0.63, gm=7.42e-3, gds=0.53e-3,
               c_gate=37.0e-15),
    "ff_cold": dict(kprime_core=297e-6, kprime_clock=287e-6, vth=0.60, gm=8.61e-3, gds=0.89e-3,
                    c_gate=37.7e-15),
    "ff_hot": dict(kprime_core=189e-6, kprime_clock=198e-6, vth=0.51, gm=6.64e-3, gds=0.70e-3,
                   c_gate=37.2e-15),
    "ss_cold": dict(kprime_core=263e-6, kprime_clock=232e-6, vth=0.73, gm=7.97e-3, gds=0.44e-3,
                    c_gate=36.9e-15),
    "ss_hot": dict(kprime_core=172e-6, kprime_clock=164e-6, vth=0.65, gm=6.31e-3, gds=0.35e-3,
                   c_gate=36.4e-15),
}

# res_high_po sheet resistance 325 ohm/sq, +45 at high (ss) and -48 at low (ff)
RESISTOR_FACTOR = {"tt": 1.0, "ff_cold": 0.85, "ff_hot": 0.85, "ss_cold": 1.14, "ss_hot": 1.14}

# local bias diodes at ss_cold from design/bias_node.sp (nfet_01v8 w = 4 um l = 0.5 um nf = 2
# at 100 uA). Node capacitance is diode + mirror (cgg, overlaps, diode capbd) plus 50 fF of
# estimated wiring.
BIAS_CURRENT = 100e-6
BIAS_VGS = 0.990
BIAS_GM = 0.614e-3
BIAS_WIRING = 50e-15
BIAS_NODES = {
    "nb_in": 13.9e-15 + 163.2e-15,
    "nb_tw": 13.9e-15 + 135.9e-15,
    "nb_ms": 13.9e-15 + 135.9e-15,
}

# Drain of the wave in each step. The paper's wave moves one position to the right per
# switching time (fig. 11a to 11e): T1, then T2, T3, T4. Pair (T1, T3) runs on I13 in steps
# 0 and 2, pair (T2, T4) on I24 in steps 1 and 3.
WAVE = (0, 1, 2, 3)

# ring order, gates are nodes 4 to 7 (B1 to B4)
C1, C2, C3, C4, B1, B2, B3, B4 = range(8)
RING = (C1, B4, C2, B1, C3, B2, C4, B3)


# dc ladder

def admittance(load, ring, ratio):
    rbl, ra = (1 - ratio) * ring, ratio * ring
    matrix = np.zeros((8, 8))
    for drain in (C1, C2, C3, C4):
        matrix[drain, drain] += 1 / load
    for position, node in enumerate(RING):
        other = RING[(position + 1) % 8]
        conductance = 1 / (rbl if position % 2 == 0 else ra)
        matrix[node, node] += conductance
        matrix[other, other] += conductance
        matrix[node, other] -= conductance
        matrix[other, node] -= conductance
    return matrix


def ladder(drain_currents, load, ring, ratio):
    """Node voltages C1..C4, B1..B4 relative to vdd for currents drawn from the drains."""
    injected = np.zeros(8)
    injected[:4] = drain_currents
    return -np.linalg.solve(admittance(load, ring, ratio), injected)


def wave_state(step, current=TAIL_CURRENT):
    currents = np.zeros(4)
    currents[WAVE[step % 4]] = current
    return currents


def pair_inputs(voltages):
    return voltages[B1] - voltages[B3], voltages[B2] - voltages[B4]


def summed_phase(voltages):
    return (voltages[C1] + voltages[C2]) - (voltages[C3] + voltages[C4])


# devices

def core_gain(corner):
    return LVT[corner]["kprime_core"] * CORE_WIDTH / CORE_LENGTH


def clock_gain(corner):
    return LVT[corner]["kprime_clock"] * CLOCK_WIDTH / CLOCK_LENGTH


def pair_split(tail, gain, difference):
    """Drain currents of a square-law pair (plus side, minus side)."""
    if tail <= 0:
        return 0.0, 0.0
    window = np.sqrt(2 * tail / gain)
    if abs(difference) >= window:
        unbalance = np.sign(difference) * tail
    else:
        unbalance = 0.5 * gain * difference * np.sqrt(4 * tail / gain - difference ** 2)
    return 0.5 * (tail + unbalance), 0.5 * (tail - unbalance)


def node_resistance(corner, load=LOAD_RESISTANCE, ring=RING_RESISTANCE):
    # differential mode of one pair, the other pair's drains sit at the midpoint
    factor = RESISTOR_FACTOR[corner]
    return 1 / (1 / (factor * load) + 2 / (factor * ring) + LVT[corner]["gds"])


def holding_gain(corner, ratio, load=LOAD_RESISTANCE, ring=RING_RESISTANCE):
    return (1 - ratio) * LVT[corner]["gm"] * node_resistance(corner, load, ring)


def ratio_range(corners=tuple(LVT), load=LOAD_RESISTANCE, ring=RING_RESISTANCE):
    # Below the lower bound the next pair is not fully switched by the ladder at the start
    # of a step. Above the upper bound the holding pair cannot latch.
    lowest, highest = 0.0, 1.0
    for corner in corners:
        factor = RESISTOR_FACTOR[corner]
        start = ladder(wave_state(0), factor * load, factor * ring, 0.5)
        spread = start[C3] - start[C1]
        window = np.sqrt(2 * TAIL_CURRENT / core_gain(corner))
        lowest = max(lowest, window / spread)
        resistance = node_resistance(corner, load, ring)
        highest = min(highest, 1 - 1 / (LVT[corner]["gm"] * resistance))
    return lowest, highest


# clock

def clock_amplitude(corner, swing=None):
    """Differential peak at T5/T6."""
    return (CLOCK_SWING[corner] if swing is None else swing) / 2


# 20 to 80 % time of ckp - ckn at 1.0 GHz from 100 mVppd (div bench, extracted core, 0.52 and
# 0.45 Vppd of clock). The limited clock switches far faster than the sine of the same swing that
# switching_time() assumes, which at ff_hot never leaves the clocked pair's window.
MEASURED_EDGE = {"ff_cold": 160e-12, "ff_hot": 181e-12}


def measured_switching_time(corner):
    """Linear tail ramp with the measured clock edge's 20 to 80 % time."""
    return MEASURED_EDGE[corner] / 0.6


def switching_time(corner, frequency, swing=None):
    # The clocked pair steers all of I once |A sin(wt)| exceeds its window sqrt(2) Vov5, with
    # Vov5 = sqrt(I / k5) at balance. The tails therefore move only while
    # |wt| < asin(sqrt(2) Vov5 / A) around each zero crossing, so
    # ts = 2 asin(sqrt(2) Vov5 / A) / w. A clock that never leaves the window steers only
    # part of I and spends the whole half period switching.
    window = np.sqrt(2 * TAIL_CURRENT / clock_gain(corner))
    amplitude = clock_amplitude(corner, swing)
    if amplitude <= window:
        return 0.5 / frequency
    return 2 * np.arcsin(window / amplitude) / (2 * np.pi * frequency)


def clock_steering(corner, swing=None):
    """Fraction of I steered at the clock peak."""
    amplitude = clock_amplitude(corner, swing)
    plus, minus = pair_split(TAIL_CURRENT, clock_gain(corner), amplitude)
    return (plus - minus) / TAIL_CURRENT


# switching model

class Core:
    def __init__(self, corner, ratio, drain_capacitance=LIGHT_CAPACITANCE,
                 load=LOAD_RESISTANCE, ring=RING_RESISTANCE):
        factor = RESISTOR_FACTOR[corner]
        self.corner = corner
        self.ratio = ratio
        self.load = factor * load
        self.ring = factor * ring
        self.gain = core_gain(corner)
        self.matrix = admittance(self.load, self.ring, ratio)
        drains = np.broadcast_to(np.asarray(drain_capacitance, dtype=float), (4,))
        self.capacitance = np.concatenate((drains, [LVT[corner]["c_gate"]] * 4))
        self.tau = self.load * drains.max()
        # gds is taken to the mean drain level and scales with the device current
        self.gds_per_amp = LVT[corner]["gds"] / (TAIL_CURRENT / 2)
        self.mean_drain = -TAIL_CURRENT * self.load / 4

    def drain_currents(self, voltages, tail13, tail24):
        first, third = pair_split(tail13, self.gain, voltages[B1] - voltages[B3])
        second, fourth = pair_split(tail24, self.gain, voltages[B2] - voltages[B4])
        return np.array([first, second, third, fourth])

    def derivative(self, voltages, tail13, tail24):
        currents = self.drain_currents(voltages, tail13, tail24)
        flow = self.matrix @ voltages
        flow[:4] += currents + self.gds_per_amp * currents * (voltages[:4] - self.mean_drain)
        return -flow / self.capacitance

    def start(self, tail13=TAIL_CURRENT, tail24=0.0):
        voltages = ladder(wave_state(0), self.load, self.ring, self.ratio)
        settled = solve_ivp(lambda t, v: self.derivative(v, tail13, tail24),
                            (0, 20 * self.tau), voltages, method="LSODA", rtol=1e-6, atol=1e-7)
        return settled.y[:, -1]

    def run(self, tails, duration, points=400):
        """Integrate from the settled step 0 with tails(t) -> (I13, I24)."""
        times = np.linspace(0, duration, points)
        solution = solve_ivp(lambda t, v: self.derivative(v, *tails(t)), (0, duration),
                             self.start(*tails(0.0)), method="LSODA", t_eval=times, rtol=1e-6,
                             atol=1e-7, max_step=duration / 200)
        return solution.t, solution.y

    def stepped(self, voltages, tail24=TAIL_CURRENT):
        """True when T2 holds the tail and T3 is prepared, as in step 1."""
        target = ladder(wave_state(1), self.load, self.ring, self.ratio)
        currents = self.drain_currents(voltages, 0.0, tail24)
        holding = currents[WAVE[1]] > 0.9 * tail24
        prepared = np.sign(pair_inputs(voltages)[0]) == np.sign(pair_inputs(target)[0])
        return bool(holding and prepared)


def ramp_tails(switching):
    def tails(t):
        fraction = min(max(t / switching, 0.0), 1.0)
        return TAIL_CURRENT * (1 - fraction), TAIL_CURRENT * fraction
    return tails


def sine_tails(corner, frequency, swing=None):
    # clock difference A cos(wt), held at its opposite peak after half a period
    gain = clock_gain(corner)
    amplitude = clock_amplitude(corner, swing)

    def tails(t):
        phase = 2 * np.pi * frequency * min(t, 0.5 / frequency)
        return pair_split(TAIL_CURRENT, gain, amplitude * np.cos(phase))
    return tails


def ramp_step(core, switching):
    duration = switching + 20 * core.tau
    times, voltages = core.run(ramp_tails(switching), duration)
    return times, voltages, core.stepped(voltages[:, -1])


def critical_time(core, shortest=10e-12, longest=5e-9, points=25, iterations=8):
    """Longest linear ramp below which the wave always steps."""
    # Slow ramps leave both pairs conducting long enough for the ring to oscillate, and the
    # outcome then depends on the phase. Pass and fail alternate above tsc, so the first
    # failure on a coarse grid is bisected rather than the whole range.
    grid = np.geomspace(shortest, longest, points)
    low = 0.0
    for high in grid:
        if not ramp_step(core, high)[2]:
            break
        low = high
    else:
        return longest
    if low == 0.0:
        return 0.0
    for _ in range(iterations):
        middle = np.sqrt(low * high)
        if ramp_step(core, middle)[2]:
            low = middle
        else:
            high = middle
    return low


def step_delay(core, frequency=STEP_FREQUENCY, swing=None):
    """Clock zero crossing to 90 % of the swing of C2, sine clock through the clocked pair."""
    tails = sine_tails(core.corner, frequency, swing)
    times, voltages = core.run(tails, 0.5 / frequency + 20 * core.tau)
    if not core.stepped(voltages[:, -1], tails(times[-1])[1]):
        return np.inf
    drain = voltages[C2]
    level = drain[0] + 0.9 * (drain[-1] - drain[0])
    index = np.nonzero(drain <= level)[0][0]
    before, after = drain[index - 1], drain[index]
    fraction = (before - level) / (before - after)
    reached = times[index - 1] + fraction * (times[index] - times[index - 1])
    return reached - 0.25 / frequency


# design choice

def divides(ratio, light=LIGHT_CAPACITANCE, heavy=HEAVY_CAPACITANCE):
    """The sine-clocked step completes at every corner at both design frequencies, with either
    drain load."""
    for corner in LVT:
        for frequency in (DESIGN_FREQUENCY, STEP_FREQUENCY):
            for capacitance in (light, heavy):
                if not np.isfinite(step_delay(Core(corner, ratio, capacitance), frequency)):
                    return False
    return True


def choose(ratios=RATIOS, light=LIGHT_CAPACITANCE, heavy=HEAVY_CAPACITANCE):
    """Largest r that divides everywhere, has the tsc margin at the fast corners with the light
    drain load and steps in time at the slow ones with the heavy load."""
    # The static lower bound of ratio_range assumes that the ladder alone must switch the next
    # pair. The ring's own gain completes the switch, so that bound is printed and not applied.
    highest = ratio_range()[1]
    for ratio in sorted(ratios, reverse=True):
        if ratio >= highest:
            continue
        margin = min(critical_time(Core(corner, ratio, light))
                     / switching_time(corner, DESIGN_FREQUENCY) for corner in FAST_CORNERS)
        if margin < TSC_MARGIN:
            continue
        delay = max(step_delay(Core(corner, ratio, heavy)) for corner in SLOW_CORNERS)
        if delay < STEP_LIMIT and divides(ratio, light, heavy):
            return ratio
    return None


def triode_margin(corner, ratio, load=LOAD_RESISTANCE, ring=RING_RESISTANCE):
    """vth - vgd of the conducting device, negative when it is in triode."""
    factor = RESISTOR_FACTOR[corner]
    voltages = ladder(wave_state(0), factor * load, factor * ring, ratio)
    return LVT[corner]["vth"] - (voltages[B1] - voltages[C1])


# stack at the slow corner

# ss_cold of the sign-off corners, with the inputs at rest so the clock sits at its crossing
STACK_CORNER = dict(name="ss_cold", process="ss", vdd=1.62, temp=-20, rescap="high")
HEADROOM = 0.05
STACK_CELLS = ("presc_bias", "presc_inbuf", "presc_twdiv", "presc_msdiv")
# drain, source and model of each device in the clock's current path
STACK_DEVICES = {
    "tail": ("xtwdiv.xtail", "sky130_fd_pr__nfet_01v8", "xtwdiv.tail", "0"),
    "t5": ("xtwdiv.xt5", "sky130_fd_pr__nfet_01v8_lvt", "xtwdiv.source13", "xtwdiv.tail"),
    "latch_tail": ("xmsdiv.xtailm", "sky130_fd_pr__nfet_01v8", "xmsdiv.tailm", "0"),
    "summing_tail": ("xmsdiv.xsbtail", "sky130_fd_pr__nfet_01v8", "xmsdiv.sbtail", "0"),
}


def model_includes(corner, pdk_root=None):
    models = Path(pdk_root or os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    process, rescap = corner["process"], corner["rescap"]
    # the kit names its nominal resistor and capacitor corner "typical" in rescap/
    pair = "typical" if rescap == "nom" else rescap
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{rescap}.spice",
                 f"continuous/parameters_cap_{rescap}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", f"corners/{process}.spice",
                 f"rescap/res_{pair}__cap_{pair}.spice"):
        lines.append(f".include {models / name}")
    return lines


def bias_instance(suffix="", root=ROOT):
    """presc_bias instance whose nets are named after its ports, vss on ground, vdd and pd shared."""
    for line in (root / "cells" / "presc_bias.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "presc_bias"]:
            nets = ["0" if port == "vss" else port if port in ("vdd", "pd") else port + suffix
                    for port in words[2:]]
            return " ".join([f"xbias{suffix}"] + nets + ["presc_bias"])
    raise RuntimeError("cells/presc_bias.spice has no presc_bias subcircuit")


def stack_deck(corner=STACK_CORNER, pdk_root=None, root=ROOT):
    lines = [f"* core stack at {corner['name']}"] + model_includes(corner, pdk_root)
    for cell in STACK_CELLS:
        lines.append(f".include {root / 'cells' / (cell + '.spice')}")
    lines += [
        f".temp {corner['temp']}",
        f"vdd vdd 0 {corner['vdd']}",
        f"vbench bench 0 {corner['vdd']}",
        "ibias bench ibias 100u",
        "vpd pd 0 0",
        "rsourcep inp 0 50",
        "rsourcen inn 0 50",
        bias_instance(root=root),
        "xinbuf vdd 0 inp inn nb_in ckp ckn presc_inbuf",
        "xtwdiv vdd 0 ckp ckn nb_tw i1 i2 i3 i4 presc_twdiv",
        "xmsdiv vdd 0 i1 i2 i3 i4 nb_ms mp mn op on presc_msdiv",
        ".control",
        "set num_threads=1",
        "op",
        "let clock_cm = v(ckp)",
        'echo "clock_cm = $&clock_cm"',
    ]
    for name, (instance, model, drain, source) in STACK_DEVICES.items():
        device = f"@m.{instance}.m{model}"
        source_voltage = "0" if source == "0" else f"v({source})"
        lines += [f"let {name}_vds = v({drain}) - {source_voltage}",
                  f"let {name}_vdsat = {device}[vdsat]",
                  f"let {name}_id = {device}[id]",
                  f'echo "{name}_vds = $&{name}_vds"',
                  f'echo "{name}_vdsat = $&{name}_vdsat"',
                  f'echo "{name}_id = $&{name}_id"']
    lines += ["let t5_vgs = v(ckp) - v(xtwdiv.tail)", 'echo "t5_vgs = $&t5_vgs"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_printed(text, names):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                number = float(value)
            except ValueError:
                number = float("nan")
            if not np.isfinite(number):
                raise RuntimeError(f"ngspice printed a value that is not a number: {line.strip()}")
            values[name.strip()] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"ngspice did not print {', '.join(missing)}")
    return values


def stack_names():
    names = ["clock_cm", "t5_vgs"]
    for device in STACK_DEVICES:
        names += [f"{device}_vds", f"{device}_vdsat", f"{device}_id"]
    return names


def run_deck(text, name):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / name
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}: {result.stderr.strip()[-400:]}")
    return result.stdout


def stack_operating_point(corner=STACK_CORNER):
    return parse_printed(run_deck(stack_deck(corner), "stack.sp"), stack_names())


def stack_rows(values, headroom=HEADROOM):
    """(device, vds, vdsat + headroom, margin) for each device of the clock path."""
    rows = []
    for device in STACK_DEVICES:
        needed = values[f"{device}_vdsat"] + headroom
        rows.append((device, values[f"{device}_vds"], needed, values[f"{device}_vds"] - needed))
    return rows


# divider load on the drains

# the sign-off corners, resistors and capacitors as in the kit's corner pairs
CORNERS = {
    "tt": dict(name="tt", process="tt", vdd=1.8, temp=27, rescap="nom"),
    "ss_cold": STACK_CORNER,
    "ss_hot": dict(name="ss_hot", process="ss", vdd=1.62, temp=85, rescap="high"),
    "ff_cold": dict(name="ff_cold", process="ff", vdd=1.98, temp=-20, rescap="low"),
    "ff_hot": dict(name="ff_hot", process="ff", vdd=1.98, temp=85, rescap="low"),
}
LOAD_CORNERS = ("ss_hot", "ff_cold", "ff_hot")
LOAD_FREQUENCY = 2.0e9


def step_drains(corner, step, ratio=RATIO):
    """Drain voltages below vdd halfway through a step, and their change over the step."""
    factor = RESISTOR_FACTOR[corner]
    start = ladder(wave_state(step), factor * LOAD_RESISTANCE, factor * RING_RESISTANCE, ratio)[:4]
    stop = ladder(wave_state(step + 1), factor * LOAD_RESISTANCE, factor * RING_RESISTANCE, ratio)[:4]
    return (start + stop) / 2, stop - start


def load_deck(corner, pdk_root=None, root=ROOT, ratio=RATIO):
    """One presc_msdiv with its own bias for each step, its drains driven by the step's changes.
    The load of a drain is the charge it delivers per volt of its own change."""
    lines = [f"* divider load at {corner['name']}"] + model_includes(corner, pdk_root)
    for cell in ("presc_bias", "presc_msdiv"):
        lines.append(f".include {root / 'cells' / (cell + '.spice')}")
    vdd = corner["vdd"]
    lines += [f".temp {corner['temp']}", f"vdd vdd 0 {vdd}", f"vbench bench 0 {vdd}", "vpd pd 0 0"]
    measures = []
    for step in range(4):
        suffix = f"_{step}"
        levels, changes = step_drains(corner["name"], step, ratio)
        lines += [f"ibias{suffix} bench ibias{suffix} 100u", bias_instance(suffix, root)]
        for drain in range(4):
            lines.append(f"vi{drain + 1}{suffix} i{drain + 1}{suffix} 0 dc {vdd + levels[drain]:.4f} "
                         f"ac {changes[drain]:.4f}")
            measures.append((f"load{drain + 1}{suffix}", f"vi{drain + 1}{suffix}", changes[drain]))
        drains = " ".join(f"i{drain + 1}{suffix}" for drain in range(4))
        lines.append(f"xmsdiv{suffix} vdd 0 {drains} nb_ms{suffix} mp{suffix} mn{suffix} op{suffix} on{suffix} presc_msdiv")
    lines += [".control", "set num_threads=1", f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}"]
    for name, source, change in measures:
        lines += [f"let {name} = imag(-i({source}))/(2*pi*{LOAD_FREQUENCY:g}*{change:.4f})",
                  f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_names():
    return [f"load{drain}_{step}" for step in range(4) for drain in range(1, 5)]


def load_table(values):
    """Divider load of each drain (columns i1 to i4) in each step (rows)."""
    return np.array([[values[f"load{drain}_{step}"] for drain in range(1, 5)] for step in range(4)])


def model_drains(table, step):
    """A step's loads in the order of the model's drains, whose step 0 moves C1 and C2 as this
    step moves its own first two drains."""
    return np.array([table[step, (drain + step) % 4] for drain in range(4)])


def load_cases(table):
    """(light, heavy) step numbers: the step of least mean load and the step of largest load."""
    return int(np.argmin(table.mean(axis=1))), int(np.argmax(table.max(axis=1)))


def divider_loads(corners=LOAD_CORNERS):
    return {corner: load_table(parse_printed(run_deck(load_deck(CORNERS[corner]), "load.sp"),
                                             load_names()))
            for corner in corners}


# bias settling

def bias_settling():
    rows = {}
    for node, capacitance in BIAS_NODES.items():
        total = capacitance + BIAS_WIRING
        charge = total * BIAS_VGS / BIAS_CURRENT
        settle = 4.6 * total / BIAS_GM
        rows[node] = (total, charge, settle, charge + settle)
    return rows


def main():
    ps, ns, ff = 1e12, 1e9, 1e15

    tables = divider_loads()
    for corner, table in tables.items():
        for step in range(4):
            changes = step_drains(corner, step)[1]
            motion = "heavy, summed phases apart" if changes[0] * changes[1] < 0 \
                else "light, summed phases together"
            totals = ", ".join(f"{(CORE_DRAIN_CAPACITANCE + load) * ff:.1f}" for load in table[step])
            loads = ", ".join(f"{load * ff:.1f}" for load in table[step])
            print(f"drain_load_{corner}_step{step} = {totals} fF on i1 to i4 "
                  f"(divider {loads}; {motion})")
    light_step, heavy_step = load_cases(tables["ss_hot"])
    light = np.min([model_drains(table, light_step) for table in tables.values()], axis=0)
    heavy = np.max([model_drains(table, heavy_step) for table in tables.values()], axis=0)
    light, heavy = CORE_DRAIN_CAPACITANCE + light, CORE_DRAIN_CAPACITANCE + heavy
    largest = max(table.max() for table in tables.values())
    print(f"divider_load_largest = {largest * ff:.1f} fF (limit {DIVIDER_LIMIT * ff:.0f} fF)")
    print(f"drain_capacitance_light = {light.min() * ff:.1f} to {light.max() * ff:.1f} fF (step {light_step})")
    print(f"drain_capacitance_heavy = {heavy.min() * ff:.1f} to {heavy.max() * ff:.1f} fF (step {heavy_step})")
    print(f"tau_light = {LOAD_RESISTANCE * light.mean() * ps:.0f} ps")
    print(f"tau_heavy = {LOAD_RESISTANCE * heavy.max() * ps:.0f} ps")

    choice = choose(light=light, heavy=heavy)
    ratio = choice or RATIO
    lowest, highest = ratio_range()

    print(f"criteria_met = {'yes' if choice else 'no, present sizes shown'}")
    print(f"r = {ratio:.2f}")
    print(f"rc = {LOAD_RESISTANCE:.0f} ohm")
    print(f"rbl = {(1 - ratio) * RING_RESISTANCE:.0f} ohm")
    print(f"ra = {ratio * RING_RESISTANCE:.0f} ohm")
    print(f"tail = {TAIL_CURRENT * 1e3:.2f} mA")
    for corner in ("tt",) + FAST_CORNERS:
        core = Core(corner, ratio, light)
        print(f"clock_swing_{corner} = {CLOCK_SWING[corner]:.2f} V")
        print(f"tsc_{corner} = {critical_time(core) * ps:.0f} ps")
        print(f"ts_1g0_{corner} = {switching_time(corner, DESIGN_FREQUENCY) * ps:.0f} ps")
        print(f"clock_steering_{corner} = {clock_steering(corner):.2f}")
    for corner in SLOW_CORNERS:
        delay = step_delay(Core(corner, ratio, heavy))
        print(f"clock_swing_{corner} = {CLOCK_SWING[corner]:.2f} V")
        print(f"step_delay_2g5_{corner} = {delay * ps:.0f} ps (limit {STEP_LIMIT * ps:.0f} ps)")

    # the drawn core, whose r may differ from the criterion's
    print(f"r_drawn = {RATIO:.2f}")
    for corner in FAST_CORNERS:
        tsc = critical_time(Core(corner, RATIO, light))
        print(f"tsc_drawn_{corner} = {tsc * ps:.0f} ps "
              f"({tsc / switching_time(corner, DESIGN_FREQUENCY):.2f} x ts of the sine clock, "
              f"{tsc / measured_switching_time(corner):.2f} x ts of the measured clock, "
              f"margin {TSC_MARGIN:.1f})")
    for corner in SLOW_CORNERS:
        delay = step_delay(Core(corner, RATIO, heavy))
        print(f"step_delay_2g5_drawn_{corner} = {delay * ps:.0f} ps")

    gains = {corner: holding_gain(corner, ratio) for corner in LVT}
    worst = min(gains, key=gains.get)
    print(f"holding_gain_tt = {gains['tt']:.2f}")
    print(f"holding_gain_worst = {gains[worst]:.2f} ({worst})")
    print(f"holding_gain_r0.75_worst = {holding_gain(worst, 0.75):.2f} ({worst})")
    print(f"r_range = {lowest:.2f} to {highest:.2f}")
    margins = {corner: triode_margin(corner, ratio) for corner in LVT}
    worst = min(margins, key=margins.get)
    print(f"triode_margin_worst = {margins[worst]:.2f} V ({worst})")

    corner = STACK_CORNER["name"]
    values = stack_operating_point()
    print(f"stack_clock_cm_{corner} = {values['clock_cm']:.3f} V")
    print(f"stack_t5_vgs_{corner} = {values['t5_vgs']:.3f} V")
    for device, vds, needed, margin in stack_rows(values):
        print(f"stack_{device}_vds_{corner} = {vds:.3f} V (vdsat + 50 mV {needed:.3f} V, "
              f"margin {margin * 1e3:+.0f} mV, {values[device + '_id'] * 1e3:.3f} mA)")

    for node, (total, charge, settle, overall) in bias_settling().items():
        print(f"settle_{node} = {overall * ns:.2f} ns (c {total * ff:.0f} fF, "
              f"cv/i {charge * ns:.2f} ns, 4.6 c/gm {settle * ns:.2f} ns)")


if __name__ == "__main__":
    main()
