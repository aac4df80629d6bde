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


def test_coupling_fit_reads_the_series_capacitor():
    ratio = np.linspace(0.5, 0.77, 10)
    c_couple, rms = model.coupling_fit(5.4e-12 - 1.86e-12 * ratio, ratio)
    assert c_couple == pytest.approx(1.86e-12, rel=1e-9)
    assert rms < 1e-18


def test_coupling_fit_rejects_a_flat_or_garbled_sweep():
    with pytest.raises(measure.MeasureError):
        model.coupling_fit([4.4e-12] * 5, [0.6] * 5)
    with pytest.raises(measure.MeasureError):
        model.coupling_fit([4.4e-12, 4.3e-12, 4.2e-12], [0.5, 0.6, 1.2])
    with pytest.raises(measure.MeasureError):
        model.coupling_fit([4.4e-12, 4.3e-12, float("nan")], [0.5, 0.6, 0.7])
    with pytest.raises(measure.MeasureError):
        model.coupling_fit([4.2e-12, 4.3e-12, 4.4e-12], [0.5, 0.6, 0.7])


GRID = np.round(np.arange(0, 1.81, 0.1), 1)


def gate(vtune, low=0.56e-12, span=1.3e-12, centre=0.95, width=0.2):
    return low + 0.5 * span * (1 - np.tanh((np.asarray(vtune) - centre) / width))


def test_large_signal_branch_of_a_linear_gate_is_the_series_value():
    flat = np.full(GRID.size, 0.9e-12)
    for amplitude in (0.01, 0.5, 1.0):
        assert model.large_signal_branch(0.9, amplitude, 1.8e-12, GRID, flat) == pytest.approx(0.6e-12, rel=1e-6)


def test_large_signal_branch_at_a_small_swing_is_the_small_signal_value():
    c_gate = gate(GRID)
    for vtune in (0.2, 0.9, 1.6):
        series = 1.8e-12 * gate(vtune) / (1.8e-12 + gate(vtune))
        assert model.large_signal_branch(vtune, 1e-3, 1.8e-12, GRID, c_gate) == pytest.approx(series, rel=2e-3)


def test_large_signal_swing_spreads_the_varactor():
    c_gate = gate(GRID)

    def slope(amplitude):
        return (model.large_signal_branch(1.0, amplitude, 1.8e-12, GRID, c_gate)
                - model.large_signal_branch(0.8, amplitude, 1.8e-12, GRID, c_gate)) / 0.2

    # about 0.59 of the small-signal slope at 0.8 V, 0.83 at 0.4 V and 0.32 at 1.6 V
    assert 0.45 < slope(0.8) / slope(1e-3) < 0.7
    low = model.large_signal_branch(0.0, 0.8, 1.8e-12, GRID, c_gate)
    high = model.large_signal_branch(1.8, 0.8, 1.8e-12, GRID, c_gate)
    assert low < model.large_signal_branch(0.0, 1e-3, 1.8e-12, GRID, c_gate)
    assert high > model.large_signal_branch(1.8, 1e-3, 1.8e-12, GRID, c_gate)


def test_large_signal_branch_needs_a_swing_and_a_grid():
    with pytest.raises(measure.MeasureError):
        model.large_signal_branch(0.9, 0.0, 1.8e-12, GRID, gate(GRID))
    with pytest.raises(measure.MeasureError):
        model.large_signal_branch(0.9, 0.8, 1.8e-12, GRID[::-1], gate(GRID))
    with pytest.raises(measure.MeasureError):
        model.large_signal_branch(0.9, 0.8, 1.8e-12, GRID, gate(GRID)[:-1])


def test_gate_nets_of_the_extraction_and_the_schematic():
    flat = "X19 xvar_gatep TANKP sky130_fd_pr__cap_mim_m3_1 l=30 w=30\nX614 xvar_gaten TANKN sky130_fd_pr__cap_mim_m3_1\n"
    assert model.gate_nets(flat) == ("xdut.xcore.xvar_gatep", "xdut.xcore.xvar_gaten")
    schematic = "xvar TANKP TANKN VTUNE VVARB VSSA kinvo_var\n"
    assert model.gate_nets(schematic) == ("xdut.xcore.xvar.gatep", "xdut.xcore.xvar.gaten")
    with pytest.raises(measure.MeasureError):
        model.gate_nets("X19 a_n10373_24444# TANKP sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n")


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


def test_worst_case_in_both_orders():
    transistors = {(0, 0.2): 2.60e9, (7, 1.6): 2.20e9}
    error, case = model.worst_case({(0, 0.2): 2.626e9, (7, 1.6): 2.211e9}, transistors)
    assert (error, case) == (pytest.approx(1.0), (0, 0.2))
    error, case = model.worst_case({(0, 0.2): 2.613e9, (7, 1.6): 2.178e9}, transistors)
    assert (error, case) == (pytest.approx(1.0), (7, 1.6))


def test_worst_case_needs_the_same_cases():
    with pytest.raises(measure.MeasureError):
        model.worst_case({1: 0.80, 2: 0.81}, {1: 0.80, 3: 0.79})
    with pytest.raises(measure.MeasureError):
        model.worst_case({}, {})
    with pytest.raises(measure.MeasureError):
        model.worst_case({1: float("nan")}, {1: 0.80})


# supplies of the fitting and judging runs

@pytest.mark.parametrize("vdd, fitting, judge", [
    (1.80, (1.75, 1.85), (1.80, 1.90)),
    (1.62, (1.67, 1.77), (1.62, 1.72)),
    (1.98, (1.83, 1.93), (1.98, 1.88)),
])
def test_supply_plan_at_the_corner_supplies(vdd, fitting, judge):
    found = model.supply_plan(vdd)
    assert found[0] == pytest.approx(fitting, abs=1e-9)
    assert found[1] == pytest.approx(judge, abs=1e-9)
    supplies = found[0] + found[1]
    assert all(1.62 - 1e-9 <= vdda <= 1.98 + 1e-9 for vdda in supplies)
    assert len({round(vdda, 6) for vdda in supplies}) == 4


def test_supply_plan_outside_the_range_fails():
    with pytest.raises(measure.MeasureError):
        model.supply_plan(1.52)
    with pytest.raises(measure.MeasureError):
        model.supply_plan(2.08)


# gain and error

def test_gain_between_two_tuning_voltages():
    assert model.gain(2400e6, 2460e6, 0.8, 1.0) == pytest.approx(300.0)
    assert model.gain(2460e6, 2400e6, 1.0, 0.8) == pytest.approx(300.0)
    assert model.gain(2460e6, 2400e6, 0.8, 1.0) == pytest.approx(-300.0)


def test_gain_without_two_points_fails():
    with pytest.raises(measure.MeasureError):
        model.gain(2400e6, 2460e6, 0.9, 0.9)
    with pytest.raises(measure.MeasureError):
        model.gain(float("nan"), 2460e6, 0.8, 1.0)
    with pytest.raises(measure.MeasureError):
        model.gain(0.0, 2460e6, 0.8, 1.0)


def test_relative_error_either_side():
    assert model.relative_error(330.0, 300.0) == pytest.approx(10.0)
    assert model.relative_error(270.0, 300.0) == pytest.approx(10.0)
    assert model.relative_error(-270.0, -300.0) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        model.relative_error(300.0, 0.0)
    with pytest.raises(measure.MeasureError):
        model.relative_error(float("nan"), 300.0)


def test_swept_at_reads_a_point_of_the_sweep():
    sweep = np.round(np.arange(0, 1.81, 0.02), 2)
    data = {"v-sweep": sweep, "v(fghz)": 2.2 + 0.25 * sweep, "v(amp)": 0.8 - 0.01 * sweep}
    assert model.swept_at(data, 1.6) == pytest.approx(2.6)
    assert model.swept_at(data, 0.2, "v(amp)") == pytest.approx(0.798)
    with pytest.raises(measure.MeasureError):
        model.swept_at(data, 0.91)
    with pytest.raises(measure.MeasureError):
        model.swept_at({"v-sweep": sweep}, 0.2)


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
