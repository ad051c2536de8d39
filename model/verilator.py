import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
SOURCES = (MODEL / "prescaler.sv", MODEL / "bench.sv")
VERILATOR = os.environ.get("VERILATOR", "verilator")
BENCH = "prescaler_bench"
INCLUDE = "prescaler_parameters.svh"
TABLES = {
    "frequency_hz": "FREQUENCY",
    "input_gain": "INPUT_GAIN",
    "clock_limit_vppd": "CLOCK_LIMIT",
    "least_clock_vppd": "LEAST_CLOCK",
    "free_frequency_hz": "FREE_FREQUENCY",
}
WAKE_DELAY = "wake_delay_s"
LOG_LINES = 30
FINISH = re.compile(r"- .+:\d+: Verilog \$finish")


def positive(key, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{key} holds {value!r}, which is not a number")
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{key} holds {value!r}, which is not a positive finite number")
    return number


def declarations(parameters, digits=None):
    """The SystemVerilog values of a parameter set, by parameter name, POINTS first, each in full or
    to the significant digits given."""
    missing = [key for key in (*TABLES, WAKE_DELAY) if key not in parameters]
    if missing:
        raise ValueError(f"the model parameters lack {', '.join(missing)}")

    tables = {}
    for key in TABLES:
        values = parameters[key]
        if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
            raise ValueError(f"{key} is not a list of numbers")
        tables[key] = [positive(key, value) for value in values]
    lengths = {len(values) for values in tables.values()}
    if len(lengths) != 1:
        counts = ", ".join(f"{key} {len(values)}" for key, values in tables.items())
        raise ValueError(f"the model's tables differ in length: {counts}")
    points = lengths.pop()
    if points == 0:
        raise ValueError("the model's tables are empty")
    frequencies = tables["frequency_hz"]
    if any(upper <= lower for lower, upper in zip(frequencies, frequencies[1:])):
        raise ValueError(f"frequency_hz does not ascend: {frequencies}")
    wake_delay = positive(WAKE_DELAY, parameters[WAKE_DELAY])

    def number(value):
        return repr(value) if digits is None else f"{value:.{digits}g}"

    values = {"POINTS": str(points)}
    for key, name in TABLES.items():
        values[name] = "'{" + ", ".join(number(value) for value in tables[key]) + "}"
    values["WAKE_DELAY"] = number(wake_delay)
    return values


def write_parameters(parameters, path):
    lines = []
    for name, value in declarations(parameters).items():
        if name == "POINTS":
            lines.append(f"localparam int POINTS = {value};")
        elif name == "WAKE_DELAY":
            lines.append(f"localparam real WAKE_DELAY = {value};")
        else:
            lines.append(f"localparam real {name} [POINTS] = {value};")
    Path(path).write_text("\n".join(lines) + "\n")


def build(parameters, folder):
    """The model's testbench, with the parameter set given, or with None the module's own defaults."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if parameters is None:
        options = ["+define+MODEL_DEFAULTS"]
    else:
        write_parameters(parameters, folder / INCLUDE)
        options = [f"-I{folder}"]
    objects = folder / "obj"
    binary = objects / BENCH
    command = [VERILATOR, "--binary", "--timing", "-Wall", "-j", "1",
               "--top-module", BENCH, *options, "--Mdir", str(objects), "-o", BENCH,
               *(str(source) for source in SOURCES)]
    log = folder / "verilator.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
        except OSError as error:
            raise RuntimeError(f"cannot run Verilator as {VERILATOR}: {error}")
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-LOG_LINES:])
        raise RuntimeError(f"Verilator did not build the model (exit {result.returncode}), "
                           f"end of {log}:\n{tail}")
    return binary


def simulate(binary, fin, vid, stop, input_fraction=1.0, pd_fall=0.0, vdd=1.8, ibias=100e-6,
             step=1e-12):
    plusargs = {"fin": fin, "vid": vid, "stop": stop, "input_fraction": input_fraction,
                "pd_fall": pd_fall, "vdd": vdd, "ibias": ibias, "step": step}
    command = [str(binary), "+verilator+quiet",
               *(f"+{name}={float(value)!r}" for name, value in plusargs.items())]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"cannot run the model as {binary}: {error}")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-LOG_LINES:])
        raise RuntimeError(f"the model's run exited with {result.returncode}:\n{tail}")

    rises = []
    ends = []
    for line in result.stdout.splitlines():
        fields = line.split()
        try:
            if len(fields) == 2 and fields[0] == "rise":
                rises.append(float(fields[1]))
                continue
            if len(fields) == 2 and fields[0] == "end":
                ends.append(float(fields[1]))
                continue
        except ValueError:
            pass
        if FINISH.fullmatch(line):
            continue
        raise RuntimeError(f"the model's run printed a line that is neither a rise nor its end: "
                           f"{line!r}")
    if len(ends) != 1:
        raise RuntimeError(f"the model's run printed {len(ends)} end lines, not one")
    return np.array(rises)
