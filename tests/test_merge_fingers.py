import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import merge, number  # noqa: E402


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def test_alternating_fingers_become_one_instance():
    merged = devices(merge((CASES / "fingers.sp").read_text().splitlines()))
    assert sorted(merged) == ["X0", "X3", "X4"]
    words = merged["X0"]
    values = dict(word.split("=") for word in words[6:])
    assert values["m"] == "3" and values["mult"] == "3" and values["w"] == "2"
    # net A collects X0's drain, X1's source and X2's drain; net B the rest
    assert number(values["ad"]) * 3 == pytest.approx(0.6 + 0.3 + 0.3)
    assert number(values["as"]) * 3 == pytest.approx(0.3 + 0.3 + 0.9)


def test_lone_finger_and_other_devices_pass_unchanged():
    text = (CASES / "fingers.sp").read_text().splitlines()
    merged = merge(text)
    assert text[5] in merged and text[6] in merged and text[7] in merged


def test_suffixes():
    assert number("1.84k") == pytest.approx(1840)
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("3meg") == pytest.approx(3e6)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(tmp_path / "none.sp"),
                             str(tmp_path / "out.sp")], capture_output=True)
    assert result.returncode != 0
