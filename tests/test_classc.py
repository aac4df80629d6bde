from pathlib import Path

import pytest

from kinvo import measure
from kinvo.classc import tail_capacitors

CASES = Path(__file__).parent / "cases"


def test_flat_core_both_orientations():
    assert tail_capacitors((CASES / "core_flat.sp").read_text()) == ["x0", "x2"]


def test_hierarchical_core_follows_the_ports():
    assert tail_capacitors((CASES / "core_hier.sp").read_text()) == ["xpair.xctail1"]


def test_missing_core_or_capacitor_fails():
    with pytest.raises(measure.MeasureError):
        tail_capacitors("* empty\n")
    with pytest.raises(measure.MeasureError):
        tail_capacitors((CASES / "core_flat.sp").read_text(), nets=("tail", "tankp"))
