import pytest

from kinvo import antenna

HEAD = """Reading extract file.
Building flattened netlist.
Running antenna checks.
"""
ONE = """Cell: sky130_fd_sc_hd__or2_1_0
Antenna violation detected at plane metal3
Effective antenna ratio 405 > limit 400
Gate rect (3244 34459) to (3274 34543)
Antenna rect (3232 32242) to (3332 32252)
"""
TAIL = "antennacheck finished.\nantenna check done\n"


def test_clean_log():
    assert antenna.violations(HEAD + TAIL) == []


def test_each_violation_with_its_ratio():
    found = antenna.violations(HEAD + ONE + ONE.replace("405", "812.5") + TAIL)
    assert found == [(405.0, 400.0), (812.5, 400.0)]


def test_unfinished_check_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.violations(HEAD + ONE)


def test_check_that_never_ran_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.violations(TAIL)


def test_violation_without_ratio_fails():
    garbled = ONE.replace("Effective antenna ratio 405 > limit 400", "Effective antenna ratio nan")
    with pytest.raises(antenna.AntennaError):
        antenna.violations(HEAD + garbled + TAIL)
