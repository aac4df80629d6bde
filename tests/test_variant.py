import numpy as np
import pytest

from kinvo import measure, variant

FREQ = np.geomspace(1.5e9, 15e9, 2001)
OMEGA = 2 * np.pi * FREQ
PAIR = 9e-3


def resonator(resistance, frequency, q):
    """Impedance of a parallel RLC with its peak at frequency."""
    capacitance = q / (2 * np.pi * frequency * resistance)
    inductance = 1 / ((2 * np.pi * frequency) ** 2 * capacitance)
    return 1 / (1 / resistance + 1j * OMEGA * capacitance + 1 / (1j * OMEGA * inductance))


def write(path, impedance):
    with open(path, "w") as handle:
        handle.write("frequency real(z) imag(z)\n")
        for row in zip(FREQ, impedance.real, impedance.imag):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def coupled(main=(320.0, 2.4e9), other=(40.0, 7.2e9)):
    """Two resonators in series: an intended mode and a weaker one above it."""
    return resonator(main[0], main[1], 12) + resonator(other[0], other[1], 6)


def peak(impedance, low, high):
    band = (FREQ >= low) & (FREQ <= high)
    return FREQ[band][np.argmax(np.abs(impedance[band]))]


def bench(folder, code, vtune, impedance):
    write(folder / f"{variant.ac_name(code, vtune, 1)}.dat", impedance)
    write(folder / f"{variant.ac_name(code, vtune, 0)}.dat", 1 / (1 / impedance - PAIR))


def test_modes_read_both_resonances_and_loop_gains(tmp_path):
    impedance = coupled()
    bench(tmp_path, 7, 0.2, impedance)
    found = variant.modes(tmp_path, 7, 0.2)
    # each peak sits a little off its own resonator's, pulled by the other one's reactance
    assert found["f_main_mhz"] * 1e6 == pytest.approx(peak(impedance, 1.5e9, 4e9), rel=2e-3)
    assert found["f_other_mhz"] * 1e6 == pytest.approx(peak(impedance, 4e9, 15e9), rel=2e-3)
    other = FREQ >= 4e9
    assert found["z_main_ohm"] == pytest.approx(320, rel=0.02)
    assert found["z_other_ohm"] == pytest.approx(np.max(np.abs(impedance[other])), rel=2e-3)
    # the pair's -G over the tank's G at the intended peak, and its largest loop gain above
    assert found["gain_main"] == pytest.approx(PAIR * 320, rel=0.02)
    assert found["gain_other"] == pytest.approx(PAIR * np.max(np.abs(impedance[other])), rel=1e-6)
    assert found["other_over_main"] == pytest.approx(found["f_other_mhz"] / found["f_main_mhz"])


def test_a_damped_other_mode_still_gets_a_loop_gain(tmp_path):
    bench(tmp_path, 7, 1.6, resonator(300.0, 2.45e9, 12))
    found = variant.modes(tmp_path, 7, 1.6)
    assert found["gain_other"] < 1
    assert found["gain_other"] == pytest.approx(np.max(PAIR * np.abs(resonator(300.0, 2.45e9, 12))[FREQ >= 4e9]), rel=1e-6)


def test_middle_case_is_nearest_three_times(tmp_path):
    expected = {}
    for code in variant.CODES:
        for index, vtune in enumerate(variant.MIDDLE_VTUNES):
            impedance = coupled(other=(40.0, 7.2e9 * (0.8 + 0.03 * code + 0.02 * index)))
            write(tmp_path / f"{variant.ac_name(code, vtune, 1)}.dat", impedance)
            expected[code, vtune] = peak(impedance, 4e9, 15e9) / peak(impedance, 1.5e9, 4e9)
    case, ratio = variant.middle_case(tmp_path)
    assert case == min(expected, key=lambda case: abs(expected[case] - 3))
    assert ratio == pytest.approx(expected[case], rel=2e-3)


def test_modes_refuse_unequal_sweeps(tmp_path):
    bench(tmp_path, 0, 1.6, coupled())
    (tmp_path / f"{variant.ac_name(0, 1.6, 0)}.dat").write_text("frequency real(z) imag(z)\n1e9 1 1\n2e9 1 1\n")
    with pytest.raises(measure.MeasureError):
        variant.modes(tmp_path, 0, 1.6)


def test_phase_noise_takes_the_tank_capacitance_from_its_susceptance(tmp_path, monkeypatch):
    from kinvo import benches
    inductance, capacitance, loss = 2e-9, 2.1e-12, 1 / 300.0
    freq = np.linspace(1.8e9, 3.2e9, 1401)
    omega = 2 * np.pi * freq
    impedance = 1 / (loss + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    with open(tmp_path / "pn_ac.dat", "w") as handle:
        handle.write("frequency zdiff real(z) imag(z)\n")
        for row in zip(freq, np.abs(impedance), impedance.real, impedance.imag):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    with open(tmp_path / "pn_noise.dat", "w") as handle:
        handle.write("frequency inoise_spectrum\n")
        for value in freq:
            handle.write(f"{value:.12e} 2e-11\n")
    resonance = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    time = np.arange(0, 60e-9, 2e-12)
    with open(tmp_path / "pn_tran.dat", "w") as handle:
        handle.write("time vdiff\n")
        for value in time:
            handle.write(f"{value:.12e} {1.5 * np.sin(2 * np.pi * resonance * value):.12e}\n")
    with_coil = benches.pn(tmp_path, coil=inductance)
    without = benches.pn(tmp_path, coil=None)
    assert without["pn_1mhz_dbc"] == pytest.approx(with_coil["pn_1mhz_dbc"], abs=0.05)
