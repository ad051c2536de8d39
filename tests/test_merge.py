import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"

sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402


def run(source, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_known_answer(tmp_path):
    out = tmp_path / "merged.spice"
    result = run(CASE.relative_to(ROOT), out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "tests" / "cases" / "merge_fingers.merged.spice").read_text()


def test_swapped_fingers_merge_with_their_areas():
    merged = devices(merge.merge(CASE.read_text())[0])
    # X1 is X0 with drain and source swapped, X3 is X2 with its areas swapped as well
    assert merged["X0"][-2:] == ["mult=2", "m=2"]
    assert merged["X2"][-2:] == ["mult=2", "m=2"]
    assert "X1" not in merged and "X3" not in merged


def test_unequal_devices_stay_apart():
    merged = devices(merge.merge(CASE.read_text())[0])
    # X6 is wider than X4, and the two resistors are not transistors
    assert "m=2" not in merged["X4"] and "m=2" not in merged["X6"]
    assert "X7" in merged and "X8" in merged


def test_shorted_devices_are_left_out_and_counted():
    text, total, dropped, kept = merge.merge(CASE.read_text())
    assert (total, dropped, kept) == (10, 2, 4)
    assert "X5" not in devices(text) and "X9" not in devices(text)


def test_width_is_unchanged_and_capacitors_pass():
    text = merge.merge(CASE.read_text())[0]
    assert all(word != "w=4" for word in devices(text)["X0"])
    assert "C0 outp vss 3.1f" in text and "C1 outn inp 0.4f" in text


def test_total_width_is_kept():
    def width(text):
        total = 0.0
        for words in devices(text).values():
            if "fet" not in words[5]:
                continue
            parameters = dict(word.split("=") for word in words[6:])
            total += float(parameters["w"]) * int(parameters.get("m", 1))
        return total
    original = "\n".join(line for line in merge.joined_lines(CASE.read_text()) if not line.startswith("X5"))
    assert width(merge.merge(CASE.read_text())[0]) == pytest.approx(width(original))


def test_a_multiplier_in_the_input_fails(tmp_path):
    source = tmp_path / "multiplied.spice"
    source.write_text(CASE.read_text().replace("w=4 l=0.15", "w=4 l=0.15 m=2"))
    result = run(source, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "multiplier" in result.stderr


def test_a_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a b\nR0 a b 1k\n.ends\n")
    result = run(source, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "no transistor" in result.stderr
