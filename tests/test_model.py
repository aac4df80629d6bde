import re
from pathlib import Path

import numpy as np
import pytest

from kinvo import measure, model

CASES = Path(__file__).parent / "cases"
VERILOG_A = Path(__file__).parent.parent / "model" / "kinvo_vco.va"
FREQ = np.linspace(1.8e9, 3.2e9, 29)


def varactor(vtune, base=3.4e-12, span=0.55e-12, centre=1.0, width=0.2):
    return base + 0.5 * span * (1 - np.tanh((np.asarray(vtune) - centre) / width))


def wrdata(z_total):
    """A run's columns as the deck writes them: v(tankp) - v(tankn) for 1 A from P to N."""
    return {"frequency": FREQ, "zr": -z_total.real, "zi": -z_total.imag}


# fits

def test_varactor_fit_recovers_a_known_curve():
    vtune = np.round(np.arange(0, 1.81, 0.2), 1)
    found = model.fit_varactor(vtune, varactor(vtune))
    assert found["base"] == pytest.approx(3.4e-12, rel=1e-3)
    assert found["span"] == pytest.approx(0.55e-12, rel=1e-2)
    assert found["centre"] == pytest.approx(1.0, abs=0.01)
    assert found["width"] == pytest.approx(0.2, rel=0.03)
    assert found["rms"] < 1e-15


def test_varactor_fit_rejects_a_rising_curve():
    vtune = np.round(np.arange(0, 1.81, 0.2), 1)
    with pytest.raises(measure.MeasureError):
        model.fit_varactor(vtune, varactor(vtune, span=-0.55e-12))


def test_tank_point_takes_the_coil_out():
    omega = 2 * np.pi * FREQ
    inductance, loss, c_side, conductance = 2e-9, 3.07, 4.3e-12, 1.1e-3
    admittance = 1 / (loss + 1j * omega * inductance) + conductance + 0.5j * omega * c_side
    found_c, found_g, found_f = model.tank_point(FREQ, model.impedance(wrdata(1 / admittance)), inductance, loss)
    assert found_c == pytest.approx(c_side, rel=1e-6)
    assert found_g == pytest.approx(conductance, rel=1e-6)
    assert found_f == pytest.approx(model.resonance(inductance, loss, c_side), rel=1e-6)


def test_coil_fit_reads_series_loss_and_inductance():
    z_coil = 3.07 + 2j * np.pi * FREQ * 2e-9
    assert model.coil_fit(FREQ, z_coil) == pytest.approx((2e-9, 3.07), rel=1e-9)
    with pytest.raises(measure.MeasureError):
        model.coil_fit(FREQ, -z_coil)


def test_quadratic_fit_about_its_anchor():
    offset = np.linspace(-0.9, 0.9, 10)
    slope, curvature = model.fit_quadratic(offset, 2e-4 + 3e-5 * offset - 5e-5 * offset ** 2, 2e-4)
    assert slope == pytest.approx(3e-5, rel=1e-6)
    assert curvature == pytest.approx(-5e-5, rel=1e-6)


# worst of the codes

def test_worst_error_in_both_orders():
    transistors = [2.30e9, 2.40e9, 2.50e9]
    assert model.worst_error([2.30e9, 2.424e9, 2.5025e9], transistors) == pytest.approx((1.0, 1))
    assert model.worst_error([2.323e9, 2.4024e9, 2.50e9], transistors) == pytest.approx((1.0, 0))


def test_worst_error_needs_pairs():
    with pytest.raises(measure.MeasureError):
        model.worst_error([2.4e9, 2.5e9], [2.4e9])
    with pytest.raises(measure.MeasureError):
        model.worst_error([2.4e9], [0.0])


# the model's equations

def test_lossless_tank_frequency():
    tank = model.Model(l_diff=2e-9, r_coil=0.0, c_fixed=4e-12, c_var_span=0.0, ratio=1.02)
    ideal = 1 / (2 * np.pi * np.sqrt(2e-9 * 2e-12))
    assert tank.frequency(0, 0.9, 1.8) == pytest.approx(1.02 * ideal, rel=1e-9)
    assert tank.frequency(0, 0.9, 1.9) == pytest.approx(1.02 * ideal, rel=1e-9)


def test_bank_and_varactor_lower_the_frequency():
    tank = model.Model(c_bank=[0.0, 0.2e-12, 0.4e-12, 0.6e-12, 0.8e-12, 1.0e-12, 1.2e-12, 1.4e-12],
                       c_var_span=0.5e-12, v_var=1.0, v_var_width=0.2)
    codes = [tank.frequency(code, 0.9, 1.8) for code in range(8)]
    assert all(np.diff(codes) < 0)
    assert tank.frequency(4, 1.6, 1.8) > tank.frequency(4, 0.2, 1.8)


def test_amplitude_is_class_c_share_of_tail_current_into_rp():
    tank = model.Model(r_coil=0.0, g_fixed=1 / 250, i_tail=7e-3, k_classc=0.6)
    assert tank.rp(0, 0.9, 1.8) == pytest.approx(250)
    assert tank.amplitude(0, 0.9, 1.8) == pytest.approx(0.5 * 0.6 * 7e-3 * 250)


def test_card_names_only_parameters_of_the_verilog_a():
    declared = set(re.findall(r"parameter real (\w+)", VERILOG_A.read_text()))
    card = model.Model().card()
    written = set(re.findall(r"^\+ (\w+)=", card, re.MULTILINE))
    assert written == declared


# deck output

def test_echoed_figures_and_a_garbled_log():
    assert model.echoed("x\nitail_on_c0 = 0.00687\n", ["itail_on_c0"]) == {"itail_on_c0": 0.00687}
    with pytest.raises(measure.MeasureError):
        model.echoed("itail_on_c0 = 0.00687\n", ["itail_on_c1"])
    with pytest.raises(measure.MeasureError):
        model.echoed("itail_on_c0 = nan(ind)\n", ["itail_on_c0"])


# a hand-written table in the layout of wrdata, cut off in its third row
def test_garbled_ac_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load(CASES / "model_ac_garbled.dat")
