import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "rtl" / "logic_bench.py"
specification = importlib.util.spec_from_file_location("logic_bench", BENCH)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

NETLIST = ROOT / "build" / "logic" / "presc_dmlogic.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
VDD = 1.8
CASES = [(state, mc) for mc in (0, 1) for state in range(16)]


@pytest.fixture(scope="module")
def netlist():
    result = subprocess.run(["make", "--no-print-directory", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return NETLIST.read_text()


def expected_pins(state, mc):
    return bench.pins_of(bench.next_selection(state, mc))


# pointer rule

@pytest.mark.parametrize(
    "selected, mc, following",
    [
        (0b0001, 0, 0b0001),
        (0b0001, 1, 0b0011),
        (0b0011, 0, 0b0010),
        (0b0011, 1, 0b0110),
        (0b1000, 1, 0b1001),
        (0b1001, 1, 0b0011),
        (0b0111, 1, 0b1100),
        (0b1101, 0, 0b0001),
        (0b0000, 1, 0b0001),
        (0b1111, 1, 0b0001),
        (0b0101, 0, 0b0001),
        (0b1010, 1, 0b0001),
    ],
)
def test_rule_known_answers(selected, mc, following):
    assert bench.next_selection(selected, mc) == following


def test_line_zero_is_inverted_on_the_pins():
    assert bench.pins_of(0b0001) == 0b0000
    assert bench.pins_of(0b0011) == 0b0010
    assert bench.selection_of(0b0000) == 0b0001


# RTL in Icarus

def test_rtl_every_state_and_reset(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    image = tmp_path / "step.vvp"
    models = KIT / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image),
         str(ROOT / "tests" / "dmlogic_step_tb.sv"), str(ROOT / "rtl" / "presc_dmlogic.sv"),
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        check=True,
    )
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout

    steps = re.findall(r"^step ([01]{4}) ([01]) ([01]{4})$", output, re.M)
    assert len(steps) == len(CASES)
    for state, mc, request in steps:
        assert int(request, 2) == expected_pins(int(state, 2), int(mc)), (state, mc, request)

    lines = dict(re.findall(r"^(reset\w*|released|before_reset) (\S+)$", output, re.M))
    assert lines["reset"] == "0000"
    assert lines["reset_clocked"] == "0000"
    assert lines["before_reset"] != "0000"
    assert lines["reset_async"] == "0000"
    released = re.findall(r"^after_release ([01]{4})$", output, re.M)
    assert [int(value, 2) for value in released] == [bench.pins_of(0b0011), bench.pins_of(0b0110)]


# typed-out netlist

def registers(text):
    """Q of every dfrbp_1 by instance, Q_N left out."""
    flops = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[-1] == "sky130_fd_sc_hd__dfrbp_1":
            flops[words[0]] = words[-3]
    return flops


def test_request_lines_come_straight_from_registers(netlist):
    flops = registers(netlist)
    assert sorted(flops.values()) == [f"request{bit}" for bit in range(4)]
    cells = [line.split() for line in netlist.splitlines() if line.startswith("x")]
    assert not [words[0] for words in cells if words[-1] == "sky130_fd_sc_hd__dfrtp_1"]
    for bit in range(4):
        users = [words[0] for words in cells if f"request{bit}" in words[1:-1]]
        assert users == [name for name, q in flops.items() if q == f"request{bit}"]


# moments of the states deck: before the edge at 1 ns, after it, in reset, and after the edge at 6 ns
POINTS = {"loaded": 0.9e-9, "next": 2.9e-9, "reset": 4.9e-9, "restart": 7.9e-9}


def states_deck(netlist_path, flops):
    lines = [
        "presc_dmlogic next state from every register pattern",
        f".lib {KIT}/libs.tech/combined/sky130.lib.spice tt",
        f".include {KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {netlist_path}",
        f".param vdd={VDD} mc=0",
        ".param " + " ".join(f"q_{name}=0" for name in flops),
        "vdd vdd 0 {vdd}",
        "* clk rises at 1 ns and 6 ns, ready is low from 3 to 5 ns",
        "vclockin clockin 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 1.95n 0 2.05n {vdd} 5.95n {vdd} 6.05n 0)",
        "xclock clockin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2",
        "vreadyin readyin 0 pwl(0 0 2.95n 0 3.05n {vdd} 4.95n {vdd} 5.05n 0)",
        "xready readyin 0 0 vdd vdd ready sky130_fd_sc_hd__inv_2",
        "vmcin mcin 0 {vdd - mc}",
        "xmc mcin 0 0 vdd vdd mc sky130_fd_sc_hd__inv_1",
        "xdut vdd 0 clk mc ready request0 request1 request2 request3 presc_dmlogic",
    ]
    # the slave latch of dfrbp_1 holds Q on a_1108_47# and its complement on a_1283_21#
    for name in flops:
        lines.append(f".ic v(xdut.{name}.a_1108_47#)={{q_{name}}} v(xdut.{name}.a_1283_21#)={{vdd - q_{name}}}")

    lines += [".control", "set num_threads=1", "save v(request0) v(request1) v(request2) v(request3)"]
    for state, mc in CASES:
        stored = bench.pins_of(state)
        lines.append(f"alterparam mc={VDD * mc}")
        for name, q in flops.items():
            lines.append(f"alterparam q_{name}={VDD * (stored >> int(q[-1]) & 1)}")
        lines += ["reset", "tran 20p 8n"]
        for point, moment in POINTS.items():
            for line in range(4):
                lines.append(f"meas tran case_{mc}_{state}_{point}_{line} find v(request{line}) at={moment}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_netlist_every_state_and_reset(netlist, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = tmp_path / "states.sp"
    deck.write_text(states_deck(NETLIST, registers(netlist)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    assert "No compatibility mode" not in output

    levels = {name: float(value) for name, value in re.findall(r"^(case_\w+)\s*=\s*(\S+)", output, re.M)}
    assert len(levels) == len(CASES) * len(POINTS) * 4

    def pins(state, mc, point):
        return sum(1 << line for line in range(4) if levels[f"case_{mc}_{state}_{point}_{line}"] > VDD / 2)

    for state, mc in CASES:
        assert pins(state, mc, "loaded") == bench.pins_of(state), (state, mc)
        assert pins(state, mc, "next") == expected_pins(state, mc), (state, mc)
        assert pins(state, mc, "reset") == 0, (state, mc)
        assert pins(state, mc, "restart") == expected_pins(0b0001, mc), (state, mc)
