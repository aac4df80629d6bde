"""Waveform measurements of the Kinvo benches.

Each function takes plain arrays (seconds and volts) and raises
MeasureError where the waveform does not hold what the figure needs, so a
bench never reports a number it could not measure.
"""

import math

import numpy as np

MIN_CYCLES = 16


class MeasureError(ValueError):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if len(header) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    if not rows:
        raise MeasureError(f"{path}: no data")

    width = len(header)
    try:
        data = np.array([[float(x) for x in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from error
    if len(data) != len(rows):
        raise MeasureError(f"{path}: {len(rows) - len(data)} rows with a wrong column count")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")

    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def crossings(time, value, level=0.0, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        index = np.nonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))[0]
    before, after = shifted[index], shifted[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def edge(time, value, level, after=0.0, rising=True):
    """First crossing of level after a given time."""
    found = crossings(time, value, level, rising)
    found = found[found >= after]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:g} V after {after * 1e9:.1f} ns")
    return found[0]


def frequency(time, value, start, stop=None, cycles=MIN_CYCLES):
    """Mean frequency over the whole rising-crossing periods between start and stop."""
    found = crossings(time, value)
    found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    if found.size < cycles + 1:
        raise MeasureError(f"{found.size - 1 if found.size else 0} cycles in the window, {cycles} needed")
    return (found.size - 1) / (found[-1] - found[0])


def frequency_after(time, value, start, cycles=MIN_CYCLES):
    """Frequency over exactly the given number of cycles after start."""
    found = crossings(time, value)
    found = found[found >= start]
    if found.size < cycles + 1:
        raise MeasureError(f"{max(found.size - 1, 0)} cycles after {start * 1e9:.1f} ns, {cycles} needed")
    return cycles / (found[cycles] - found[0])


def frequency_before(time, value, stop, cycles=MIN_CYCLES):
    """Frequency over exactly the given number of cycles ending before stop."""
    found = crossings(time, value)
    found = found[found <= stop]
    if found.size < cycles + 1:
        raise MeasureError(f"{max(found.size - 1, 0)} cycles before {stop * 1e9:.1f} ns, {cycles} needed")
    return cycles / (found[-1] - found[-1 - cycles])


def settled_frequency(time, value, window, cycles=MIN_CYCLES):
    """Frequency over the last cycles of the record, and its change from the same count of
    cycles ending window earlier (positive when the frequency still rises)."""
    final = frequency_before(time, value, time[-1], cycles)
    return final, final - frequency_before(time, value, time[-1] - window, cycles)


def amplitude(time, value, start, stop):
    """Peak amplitude, half the peak-to-peak swing within the window."""
    time = np.asarray(time)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples in the amplitude window")
    part = np.asarray(value)[window]
    return 0.5 * (part.max() - part.min())


def mean_over(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoidal rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"averaging window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the record")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    return np.trapezoid(v, t) / (stop - start)


def envelope(time, value, period):
    """Per-period peak amplitude, as (centre time, amplitude) arrays."""
    time = np.asarray(time)
    value = np.asarray(value)
    count = int((time[-1] - time[0]) // period)
    if count < 1:
        raise MeasureError("record shorter than one period")
    edges = time[0] + period * np.arange(count + 1)
    slot = np.searchsorted(edges, time, side="right") - 1
    keep = (slot >= 0) & (slot < count)
    high = np.full(count, -np.inf)
    low = np.full(count, np.inf)
    np.maximum.at(high, slot[keep], value[keep])
    np.minimum.at(low, slot[keep], value[keep])
    filled = np.isfinite(high) & np.isfinite(low)
    centres = 0.5 * (edges[:-1] + edges[1:])
    return centres[filled], 0.5 * (high[filled] - low[filled])


def start_time(time, value, seed, period, fraction=0.9, final_window=20e-9):
    """Time from the seed until the envelope first reaches a fraction of its final value."""
    centres, amp = envelope(time, value, period)
    final = amplitude(time, value, time[-1] - final_window, time[-1])
    if final <= 0:
        raise MeasureError("no final amplitude")
    reached = np.nonzero((centres >= seed) & (amp >= fraction * final))[0]
    if reached.size == 0:
        raise MeasureError(f"envelope never reached {fraction:.0%} of {final:.3f} V")
    return centres[reached[0]] - seed, final


def wake(time, diff, enable, ready, vdd, tail=150e-9):
    """Enable-to-ready time and the frequency error at ready against the end of the record.

    The frequency at ready is taken over the cycles that follow READY; the
    final frequency over the cycles that end the record.
    """
    t_enable = edge(time, enable, vdd / 2)
    t_ready = edge(time, ready, vdd / 2, after=t_enable)
    if time[-1] - t_ready < tail * 0.99:
        raise MeasureError(f"record ends {(time[-1] - t_ready) * 1e9:.1f} ns after ready, {tail * 1e9:.0f} ns needed")
    f_ready = frequency_after(time, diff, t_ready)
    f_final = frequency_before(time, diff, time[-1])
    return {
        "t_ready_ns": (t_ready - t_enable) * 1e9,
        "f_ready_mhz": f_ready * 1e-6,
        "fout_mhz": f_final * 1e-6,
        "f_err_pct": abs(f_ready - f_final) / f_final * 100,
    }


def clock_edge(first, period, start, time):
    """Number of the last clock rise at or before time, the first rise after start being 1."""
    if not period > 0 or time < start:
        raise MeasureError(f"no clock rises counted from {start * 1e9:.2f} to {time * 1e9:.2f} ns")
    first_after = math.floor((start - first) / period) + 1
    last = math.floor((time - first) / period)
    return last - first_after + 1


def excursion(time, value, start, final, cycles=MIN_CYCLES):
    """The cycle-by-cycle frequency after start that lies furthest from final, as a signed
    percentage of final (positive above it). Each cycle runs between two rising crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be two records of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if not math.isfinite(final) or final <= 0:
        raise MeasureError(f"final frequency {final!r} is not a frequency")

    found = crossings(time, value)
    found = found[found >= start]
    if found.size < cycles + 1:
        raise MeasureError(f"{max(found.size - 1, 0)} cycles after {start * 1e9:.1f} ns, {cycles} needed")
    deviation = (1 / np.diff(found) - final) / final * 100
    return deviation[np.argmax(np.abs(deviation))]


def pushing(f_low, f_high, v_low, v_high):
    """Magnitude of the supply pushing in MHz/V from two frequencies in Hz."""
    if v_high == v_low:
        raise MeasureError("pushing needs two different supplies")
    return abs(f_high - f_low) / abs(v_high - v_low) * 1e-6


def tuning(low, high):
    """Band edges and least overlap of adjacent codes.

    low[c] and high[c] are the frequencies of code c at the tuning extremes.
    A code's range is [min, max] of its two ends, whichever end is higher.
    Adjacent codes are neighbours in frequency, not in code number.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size < 2:
        raise MeasureError("tuning needs the two ends of at least two codes")
    bottom = np.minimum(low, high)
    top = np.maximum(low, high)
    order = np.argsort(bottom)
    overlaps = top[order][:-1] - bottom[order][1:]
    return {
        "f_low_mhz": bottom.min() * 1e-6,
        "f_high_mhz": top.max() * 1e-6,
        "overlap_mhz": overlaps.min() * 1e-6,
    }


def admittance(real, imag):
    """Admittance from the real and imaginary parts of an impedance."""
    impedance = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if np.any(np.abs(impedance) == 0):
        raise MeasureError("zero impedance")
    return 1 / impedance


def resonance(freq, susceptance):
    """Frequency at which a parallel tank's susceptance crosses zero going up."""
    found = crossings(freq, susceptance)
    if found.size != 1:
        raise MeasureError(f"{found.size} resonances in {freq[0] * 1e-9:.2f} to {freq[-1] * 1e-9:.2f} GHz, one needed")
    return found[0]


def at(freq, values, point):
    """A swept quantity at one frequency inside the sweep, linearly interpolated."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= point <= freq[-1]:
        raise MeasureError(f"{point * 1e-9:.3f} GHz is outside the sweep")
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return np.interp(point, freq, values.real) + 1j * np.interp(point, freq, values.imag)
    return np.interp(point, freq, values)


def startup_margin(biased, unbiased, coil):
    """Small-signal loop margin of a negative-resistance oscillator: the pair's -G, the
    biased core's conductance less the unbiased one's, over the coil's and the network's."""
    pair = unbiased - biased
    loss = coil + unbiased
    if loss <= 0:
        raise MeasureError(f"tank loss of {loss * 1e3:.3f} mS is not a loss")
    return pair / loss


def print_figures(figures):
    for name, number in figures.items():
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {number:.6g}")
