import numpy as np
import pytest

from kinvo import benches, measure

FREQ = np.linspace(1.8e9, 3.2e9, 141)
OMEGA = 2 * np.pi * FREQ
COIL_L, COIL_R = 2e-9, 3.07
CHOKE = 1e-6


def write(path, vector, impedance):
    with open(path, "w") as handle:
        handle.write(f"frequency real({vector}) imag({vector})\n")
        for row in zip(FREQ, impedance.real, impedance.imag):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def core(conductance, capacitance):
    """The core's impedance as the bench reads it, with the two chokes across it."""
    admittance = conductance + 1j * OMEGA * capacitance + 1 / (1j * OMEGA * 2 * CHOKE)
    return 1 / admittance


def bench(folder, cases):
    write(folder / "tankloss_coil.dat", "zcoil", COIL_R + 1j * OMEGA * COIL_L)
    for name, (conductance, capacitance) in cases.items():
        write(folder / f"tankloss_{name}.dat", "zcore", core(conductance, capacitance))


CASES = {
    "c0_v0.9_off": (0.4e-3, 1.6e-12),
    "c7_v0.9_off": (0.5e-3, 2.4e-12),
    "c7_v0.2_off": (0.45e-3, 2.5e-12),
    "c7_v0.2_on": (-10e-3, 2.6e-12),
    "c0_v1.6_off": (0.3e-3, 1.4e-12),
    "c0_v1.6_on": (-9e-3, 1.5e-12),
}


def test_resonance_of_an_ideal_tank():
    capacitance = 2.16e-12
    susceptance = OMEGA * capacitance - 1 / (OMEGA * COIL_L)
    expected = 1 / (2 * np.pi * np.sqrt(COIL_L * capacitance))
    assert measure.resonance(FREQ, susceptance) == pytest.approx(expected, rel=1e-3)


def test_resonance_needs_exactly_one():
    with pytest.raises(measure.MeasureError):
        measure.resonance(FREQ, OMEGA * 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.resonance(FREQ, np.sin(FREQ / 1e8))


def test_margin_is_pair_over_loss_in_both_orders():
    assert measure.startup_margin(-9e-3, 1e-3, 4e-3) == pytest.approx(2.0)
    assert measure.startup_margin(-4e-3, 4e-3, 1e-3) == pytest.approx(1.6)


def test_margin_of_a_lossless_tank_fails():
    with pytest.raises(measure.MeasureError):
        measure.startup_margin(-1e-3, 0.0, 0.0)


def test_at_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.at(FREQ, FREQ, 3.3e9)


def test_tankloss_known_answer(tmp_path):
    bench(tmp_path, CASES)
    figures = benches.tankloss(str(tmp_path))
    omega = 2 * np.pi * 2.44e9
    assert figures["g_code0_ms"] == pytest.approx(0.4, rel=1e-6)
    assert figures["q_code0"] == pytest.approx(omega * 1.6e-12 / 0.4e-3, rel=1e-3)
    assert figures["q_code7"] == pytest.approx(omega * 2.4e-12 / 0.5e-3, rel=1e-3)

    # code 7 at 0.2 V resonates the biased core's capacitance with the lossy coil
    resonance = figures["f_code7_v02_mhz"] * 1e6
    expected = np.sqrt(1 / (COIL_L * 2.6e-12) - (COIL_R / COIL_L) ** 2) / (2 * np.pi)
    assert resonance == pytest.approx(expected, rel=1e-4)
    w = 2 * np.pi * resonance
    coil = COIL_R / (COIL_R ** 2 + (w * COIL_L) ** 2)
    assert figures["g_coil_code7_v02_ms"] == pytest.approx(coil * 1e3, rel=2e-3)
    assert figures["g_pair_code7_v02_ms"] == pytest.approx(-10.45, rel=1e-6)
    assert figures["margin_code7_v02"] == pytest.approx(10.45e-3 / (coil + 0.45e-3), rel=2e-3)
    assert figures["margin_code0_v16"] > figures["margin_code7_v02"]


def test_tankloss_active_network_fails(tmp_path):
    cases = dict(CASES)
    cases["c0_v0.9_off"] = (-0.1e-3, 1.6e-12)
    bench(tmp_path, cases)
    with pytest.raises(measure.MeasureError):
        benches.tankloss(str(tmp_path))


def test_tankloss_missing_case_fails(tmp_path):
    cases = dict(CASES)
    del cases["c0_v1.6_on"]
    bench(tmp_path, cases)
    with pytest.raises(measure.MeasureError):
        benches.tankloss(str(tmp_path))


def test_tankloss_garbled_file_fails(tmp_path):
    bench(tmp_path, CASES)
    (tmp_path / "tankloss_coil.dat").write_text("frequency real(zcoil) imag(zcoil)\n1e9 3.07 x\n")
    with pytest.raises(measure.MeasureError):
        benches.tankloss(str(tmp_path))
