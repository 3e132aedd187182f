import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def params(line):
    return dict((key, float(value)) for key, value in
                (field.split("=") for field in line.split()[6:]))


def test_fingers_become_one_finger_counted_by_m_and_mult():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    assert set(merged) == {"X0", "X3", "X4", "X5"}
    first = params(merged["X0"])
    assert first["w"] == pytest.approx(0.84)
    assert first["l"] == pytest.approx(0.15)
    assert first["m"] == 3 and first["mult"] == 3
    assert "nf" not in first
    assert merged["X0"].split()[1:5] == ["d1", "g1", "s1", "vss"]


def test_junctions_are_the_fingers_mean_with_the_reversed_one_swapped():
    first = params(devices(merge_fingers.merge(CASE.read_text().splitlines()))["X0"])
    # drain strips of 0.1 each, the reversed finger's as well
    assert first["ad"] == pytest.approx(0.1)
    assert first["pd"] == pytest.approx(1.0)
    assert first["as"] == pytest.approx((0.3 + 0.3 + 0.6) / 3)
    assert first["ps"] == pytest.approx((2.0 + 2.0 + 3.5) / 3)


def test_other_nets_widths_and_lines_stay():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    assert params(devices(lines)["X3"])["m"] == 1
    assert params(devices(lines)["X5"])["w"] == pytest.approx(1.68)
    assert params(devices(lines)["X5"])["m"] == 1
    assert "Cw0 d1 vss 1.5e-15" in lines
    assert devices(lines)["X4"].endswith("l=9.22")


@pytest.mark.parametrize("extra", ["nf=2", "m=2", "mult=2"])
def test_a_device_already_counted_fails(extra):
    line = "X9 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.3 ps=2.0 w=0.84 l=0.15"
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([f"{line} {extra}"])


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                           str(source), str(tmp_path / "out.spice")], capture_output=True)


def test_garbled_parameter_fails(tmp_path):
    text = CASE.read_text().replace("w=0.84 l=0.15\nCw0", "w=0.8x4 l=0.15\nCw0")
    assert run(tmp_path, text).returncode != 0


def test_missing_width_fails(tmp_path):
    text = CASE.read_text().replace(" w=0.84 l=0.15\nCw0", " l=0.15\nCw0")
    assert run(tmp_path, text).returncode != 0


def test_missing_or_empty_input_fails(tmp_path):
    assert run(tmp_path, "").returncode != 0
    missing = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                              str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert missing.returncode != 0


@pytest.mark.parametrize("text, value", [("ps=3.74818k", 3748.18), ("w=0.84", 0.84),
                                         ("ad=2.5u", 2.5e-6), ("l=1meg", 1e6)])
def test_parameters_with_unit_suffixes(text, value):
    name = text.split("=")[0]
    assert merge_fingers.parse_params([text])[name] == pytest.approx(value)


@pytest.mark.parametrize("text", ["ps=3.7x", "ps=k", "ps=", "ps"])
def test_garbled_parameters_fail(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.parse_params([text])
