import re

import numpy as np
import pytest

from kinvo.deck import Corner, tank_noise
from kinvo.measure import MeasureError
from kinvo.search import NOISE_STEP, RP_BOUND, seed


def corner(seed_value, temp="27"):
    return Corner({
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": temp,
        "SIGNOFF_HEADER": "/dev/null", "SIGNOFF_NETLIST": "netlist.spice",
        "SIGNOFF_DIR": "/tmp", "SIGNOFF_SEED": str(seed_value),
    })


def samples(text):
    pairs = re.findall(r"(\d+)p ([-+.e0-9]+)", text)
    return np.array([int(time) for time, _ in pairs]), np.array([float(value) for _, value in pairs])


def test_windowed_seed_has_the_tank_noise_density_and_ends_at_zero():
    times, values = samples(seed(corner(3), stop=150e-9))
    assert times[0] == 0 and values[0] == 0
    assert np.all(np.diff(times) == 40)
    assert times[-1] == 150040 and values[-1] == 0
    sigma = tank_noise(corner(3), RP_BOUND, NOISE_STEP)
    assert np.std(values[1:-1]) == pytest.approx(sigma, rel=0.05)


def test_windowed_seed_follows_the_run_seed():
    assert seed(corner(1), stop=20e-9) == seed(corner(1), stop=20e-9)
    assert seed(corner(1), stop=20e-9) != seed(corner(2), stop=20e-9)


def test_seed_without_a_window_runs_throughout():
    assert "trrandom(2 4e-11 0" in seed(corner(1))


def test_corner_without_a_seed_fails():
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
               "SIGNOFF_HEADER": "/dev/null", "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_DIR": "/tmp"}
    with pytest.raises(MeasureError):
        Corner(environ)
