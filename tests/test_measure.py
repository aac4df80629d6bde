import numpy as np
import pytest

from kinvo import measure

F0 = 2.44e9
STEP = 1 / F0 / 100


def sine(freq=F0, amp=0.64, stop=40e-9, offset=0.0, phase=0.3):
    time = np.arange(0, stop, STEP)
    return time, offset + amp * np.sin(2 * np.pi * freq * time + phase)


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# frequency

def test_frequency_known_answer():
    time, value = sine()
    assert measure.frequency(time, value, 0) == pytest.approx(F0, rel=1e-5)


def test_frequency_is_not_doubled_by_counting_both_edges():
    time, value = sine(freq=1.2e9, stop=60e-9)
    assert measure.frequency(time, value, 0) == pytest.approx(1.2e9, rel=1e-5)


def test_frequency_needs_sixteen_cycles():
    time, value = sine(stop=15.5 / F0)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0)


def test_frequency_after_and_before_see_a_step():
    first_time, first = sine(freq=2.40e9, stop=20e-9, phase=0)
    second = np.sin(2 * np.pi * 2.50e9 * (first_time + 1e-15))
    time = np.concatenate([first_time, first_time[-1] + STEP + first_time])
    value = np.concatenate([first, second])
    assert measure.frequency_after(time, value, 0) == pytest.approx(2.40e9, rel=2e-3)
    assert measure.frequency_before(time, value, time[-1]) == pytest.approx(2.50e9, rel=2e-3)


def test_settled_frequency_sign_of_the_drift():
    first_time, first = sine(freq=2.40e9, stop=20e-9, phase=0)
    second = np.sin(2 * np.pi * 2.50e9 * (first_time + 1e-15))
    time = np.concatenate([first_time, first_time[-1] + STEP + first_time])
    rising = np.concatenate([first, second])
    final, drift = measure.settled_frequency(time, rising, 20e-9)
    assert final == pytest.approx(2.50e9, rel=2e-3)
    assert drift == pytest.approx(0.10e9, rel=5e-2)
    falling = np.concatenate([second[:len(first)], first])
    final, drift = measure.settled_frequency(time, falling, 20e-9)
    assert final == pytest.approx(2.40e9, rel=2e-3)
    assert drift == pytest.approx(-0.10e9, rel=5e-2)


def test_crossings_direction():
    time, value = sine(freq=1e9, stop=3e-9, phase=0)
    rising = measure.crossings(time, value, rising=True)
    falling = measure.crossings(time, value, rising=False)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert rising[0] == pytest.approx(1.0e-9, abs=1e-13)


# amplitude and start-up

def test_amplitude_is_peak_not_peak_to_peak():
    time, value = sine(amp=0.5, offset=1.8)
    assert measure.amplitude(time, value, 10e-9, 30e-9) == pytest.approx(0.5, rel=1e-3)


def test_start_time_of_a_growing_envelope():
    time = np.arange(0, 200e-9, STEP)
    growth = 1 - np.exp(-np.clip(time - 50e-9, 0, None) / 20e-9)
    value = 0.6 * growth * np.sin(2 * np.pi * F0 * time)
    started, final = measure.start_time(time, value, 50e-9, 1 / F0)
    assert final == pytest.approx(0.6, rel=1e-2)
    assert started == pytest.approx(20e-9 * np.log(10), rel=0.03)


# wake

def test_wake_known_answer_and_sign():
    time = np.arange(0, 600e-9, STEP)
    freq = 2.44e9 * (1 + 0.002 * np.exp(-time / 100e-9))
    phase = 2 * np.pi * np.cumsum(freq) * STEP
    diff = np.sin(phase)
    enable = np.where(time > 10e-9, 1.8, 0.0)
    ready = np.where(time > 310e-9, 1.8, 0.0)
    figures = measure.wake(time, diff, enable, ready, 1.8)
    assert figures["t_ready_ns"] == pytest.approx(300, abs=0.1)
    expected = 0.2 * (np.exp(-3.1) - np.exp(-6.0))
    assert figures["f_err_pct"] == pytest.approx(expected, rel=0.1)
    assert figures["f_err_pct"] > 0


def test_wake_needs_the_tail_after_ready():
    time = np.arange(0, 400e-9, STEP)
    diff = np.sin(2 * np.pi * F0 * time)
    enable = np.where(time > 10e-9, 1.8, 0.0)
    ready = np.where(time > 300e-9, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.wake(time, diff, enable, ready, 1.8)


def test_wake_without_ready_fails():
    time = np.arange(0, 400e-9, STEP)
    diff = np.sin(2 * np.pi * F0 * time)
    enable = np.where(time > 10e-9, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.wake(time, diff, enable, np.zeros_like(time), 1.8)


# clock edges

def test_clock_edge_counts_from_the_first_rise_after_start():
    assert measure.clock_edge(0, 10e-9, 3e-9, 25e-9) == 2
    assert measure.clock_edge(0, 10e-9, -1e-9, 25e-9) == 3
    assert measure.clock_edge(0, 10e-9, 3e-9, 9e-9) == 0
    assert measure.clock_edge(9.8e-9, 31.25e-9, 10.05e-9, 10.05e-9 + 251.1e-9) == 8


def test_clock_edge_needs_a_clock_and_an_order():
    with pytest.raises(measure.MeasureError):
        measure.clock_edge(0, 0, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.clock_edge(0, 10e-9, 5e-9, 1e-9)


# frequency excursion after ready

def kicked(steps, stop=100e-9, width=2e-9):
    """A tone at F0 whose frequency moves by each (time, relative step) for a short window."""
    time = np.arange(0, stop, STEP / 4)
    freq = np.full_like(time, F0)
    for at, size in steps:
        freq += F0 * size * ((time >= at) & (time < at + width))
    return time, np.sin(2 * np.pi * np.cumsum(freq) * STEP / 4)


def test_excursion_known_answer_and_sign():
    time, value = kicked([(50e-9, 0.004)])
    assert measure.excursion(time, value, 10e-9, F0) == pytest.approx(0.4, rel=0.05)
    time, value = kicked([(50e-9, -0.004)])
    assert measure.excursion(time, value, 10e-9, F0) == pytest.approx(-0.4, rel=0.05)


def test_excursion_of_a_steady_tone_is_nil():
    time, value = sine(stop=100e-9)
    assert abs(measure.excursion(time, value, 10e-9, F0)) < 1e-3


def test_excursion_picks_the_worst_in_both_orders():
    cases = [
        ([(30e-9, 0.002), (70e-9, -0.005)], -0.5),
        ([(30e-9, -0.005), (70e-9, 0.002)], -0.5),
        ([(30e-9, 0.005), (70e-9, -0.002)], 0.5),
        ([(30e-9, -0.002), (70e-9, 0.005)], 0.5),
    ]
    for steps, worst in cases:
        time, value = kicked(steps)
        assert measure.excursion(time, value, 10e-9, F0) == pytest.approx(worst, rel=0.05)


def test_excursion_ignores_what_comes_before_the_start():
    time, value = kicked([(20e-9, 0.01), (60e-9, 0.001)])
    assert measure.excursion(time, value, 40e-9, F0) == pytest.approx(0.1, rel=0.05)


def test_excursion_against_an_offset_final():
    time, value = sine(freq=F0 * 1.001, stop=100e-9)
    assert measure.excursion(time, value, 10e-9, F0) == pytest.approx(0.1, rel=1e-3)


def test_excursion_missing_or_garbled_input_fails():
    time, value = sine(stop=100e-9)
    cases = [
        (time, value[:-1], F0),
        (time[::-1], value, F0),
        (time, np.where(time > 50e-9, np.nan, value), F0),
        (time, value, 0.0),
        (time, value, -F0),
        (time, value, float("nan")),
        (time[:1], value[:1], F0),
        (np.array([]), np.array([]), F0),
        (time, np.zeros_like(time), F0),
    ]
    for times, values, final in cases:
        with pytest.raises(measure.MeasureError):
            measure.excursion(times, values, 10e-9, final)
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, value, 95e-9, F0)


# pushing and tuning

def test_pushing_both_orders():
    assert measure.pushing(2.440e9, 2.442e9, 1.8, 1.9) == pytest.approx(20.0)
    assert measure.pushing(2.442e9, 2.440e9, 1.8, 1.9) == pytest.approx(20.0)


def test_pushing_needs_two_supplies():
    with pytest.raises(measure.MeasureError):
        measure.pushing(2.44e9, 2.45e9, 1.8, 1.8)


def test_tuning_worst_overlap_in_both_orders():
    low = [2.60e9, 2.50e9, 2.40e9]
    high = [2.70e9, 2.61e9, 2.52e9]
    figures = measure.tuning(low, high)
    assert figures["f_low_mhz"] == pytest.approx(2400)
    assert figures["f_high_mhz"] == pytest.approx(2700)
    assert figures["overlap_mhz"] == pytest.approx(10)
    swapped = measure.tuning(high[::-1], low[::-1])
    assert swapped == pytest.approx(figures)


def test_tuning_gap_is_negative_overlap():
    figures = measure.tuning([2.40e9, 2.55e9], [2.50e9, 2.65e9])
    assert figures["overlap_mhz"] == pytest.approx(-50)


# files

def test_load_round_trip(tmp_path):
    time, value = sine(stop=5e-9)
    path = tmp_path / "run.dat"
    write(path, ["time", "v(tankp)"], [time, value])
    data = measure.load(path)
    assert np.allclose(data["v(tankp)"], value)


def test_load_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "none.dat")


def test_load_garbled_row(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_load_short_row(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_load_empty(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.load(path)


# idle current

def test_mean_over_ignores_symmetric_ringing():
    time = np.linspace(0, 125e-9, 125001)
    ringing = 20e-6 * np.exp(-(time % 31.25e-9) / 1e-9) * np.sin(2 * np.pi * 3e9 * time)
    value = -50e-9 + ringing
    mean = measure.mean_over(time, value, 0, 125e-9)
    assert mean == pytest.approx(-50e-9, abs=3e-9)
    assert np.mean(np.abs(value)) > 5 * abs(mean)


def test_mean_over_unequal_halves():
    time = np.linspace(0, 2, 2001)
    value = np.where(time < 1, 1.0, 3.0)
    assert measure.mean_over(time, value, 0, 1) == pytest.approx(1.0, abs=2e-3)
    assert measure.mean_over(time, value, 1, 2) == pytest.approx(3.0, abs=2e-3)
    assert measure.mean_over(time, value, 0.5, 1.5) == pytest.approx(2.0, abs=2e-3)


def test_mean_over_window_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, -0.5, 1)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 0.5, 0.5)
