"""The code nearest 2.44 GHz at VTUNE 0.9 V, for the wake and push benches.

The small-signal resonance of the analog macro is found for every code from an
AC run at its operating point. A kicked transient of 60 ns at the best code
gives the ratio of the large-signal frequency to that resonance, and the code
is chosen again with the ratio applied until the choice stays. The bench's own
transient then runs once at that code. It is repeated only when its own ratio
moves the choice, which the kicked runs make rare.
"""

import numpy as np

from kinvo import measure
from kinvo import deck
from kinvo.deck import run, tank_noise

TARGET = 2.44e9
VTUNE = 0.9
STEP = 4e-12
NOISE_STEP = 40e-12
RP_BOUND = 500.0
CODES = range(8)

# large-signal frequency over the small-signal resonance, 1.011 at tt on the redrawn core
FIRST_RATIO = 1.011
# A kicked transient settles with a time constant of about 20 ns, so at KICKED_STOP its frequency
# still moves by a few hundredths of a percent over SETTLE
KICKED_STOP = 60e-9
SETTLE = 20e-9
AMP_WINDOW = 10e-9


def params(code=4, vtune=VTUNE, ton=1e-9, tpush=1.0, dpush=0.0):
    bits = " ".join(f"b{bit}={code >> bit & 1}" for bit in range(3))
    return (f".param vtune={vtune} ton={ton} tpush={tpush} dpush={dpush} {bits}\n"
            f".include {deck.DESIGN.bench('fixture')}")


def analog(corner):
    return f"{seed(corner)}\n.include {deck.DESIGN.bench('analog_on')}"


def seed(corner, stop=None):
    """Tank noise current of density 4kT/Rp in 40 ps samples. With stop, the samples are drawn
    from the run's own seed into a PWL source that ends there, once the start-up is over,
    because its breakpoints cost about 30% of the transient's time."""
    sigma = tank_noise(corner, RP_BOUND, NOISE_STEP)
    if stop is None:
        return f"inoise tankp tankn dc 0 trrandom(2 {NOISE_STEP} 0 {sigma:.4g} 0)"
    picoseconds = round(NOISE_STEP * 1e12)
    count = round(stop / NOISE_STEP)
    values = np.random.default_rng(corner.seed).normal(0.0, sigma, count)
    points = ["0p 0"] + [f"{index * picoseconds}p {value:.4g}" for index, value in enumerate(values, 1)]
    points.append(f"{(count + 1) * picoseconds}p 0")
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "inoise tankp tankn pwl(\n" + "\n".join(f"+ {row}" for row in rows) + ")"


def resonances(corner):
    """Small-signal differential resonance of the analog macro for every code."""
    body = "\n".join([
        params(),
        f".include {deck.DESIGN.bench('analog_on')}",
        "iac tankp tankn dc 0 ac 1",
    ])
    control = ["set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        control += [
            f"alterparam b0={code & 1}",
            f"alterparam b1={code >> 1 & 1}",
            f"alterparam b2={code >> 2 & 1}",
            "reset",
            "ac lin 1401 1.8g 3.2g",
            "let zdiff = mag(v(tankp) - v(tankn))",
            f"wrdata ac_code{code}.dat zdiff",
        ]
    folder = run(corner, "search", body, "\n".join(control))
    found = []
    for code in CODES:
        data = measure.load(folder / f"ac_code{code}.dat")
        found.append(peak(data["frequency"], data["zdiff"]))
    return np.array(found)


def peak(freq, mag):
    index = int(np.argmax(mag))
    if index in (0, len(mag) - 1):
        raise measure.MeasureError("no resonance inside the AC sweep")
    left, middle, right = mag[index - 1:index + 2]
    offset = 0.5 * (left - right) / (left - 2 * middle + right)
    return freq[index] + offset * (freq[index + 1] - freq[index])


def nearest(resonance, ratio):
    return int(np.argmin(np.abs(resonance * ratio - TARGET)))


def kicked(corner, name, code, vdda, vtune=VTUNE):
    """Differential frequency, swing and drift of the analog macro, kicked at its operating point."""
    body = "\n".join([params(code, vtune), f".include {deck.DESIGN.bench('kicked_on')}"])
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tankp) v(tankn)",
        f"alter vdda dc = {vdda}",
        f"tran 1p {KICKED_STOP} 0 {STEP}",
        "let vdiff = v(tankp) - v(tankn)",
        f"wrdata {name}.dat vdiff v(tankp)",
    ])
    folder = run(corner, name, body, control)
    data = measure.load(folder / f"{name}.dat")
    time, diff = data["time"], data["vdiff"]
    end = time[-1]
    freq, drift = measure.settled_frequency(time, diff, SETTLE)
    return {
        "freq": freq,
        "amp": measure.amplitude(time, data["v(tankp)"], end - AMP_WINDOW, end),
        "drift": drift,
        "drift_pct": abs(drift) / freq * 100,
    }


def calibrated(corner, resonance):
    """The code nearest the target with the large-signal ratio of kicked runs applied, and the
    kicked run of every code that was tried."""
    code = nearest(resonance, FIRST_RATIO)
    settled = {}
    while code not in settled:
        settled[code] = kicked(corner, f"kicked_code{code}", code, corner.vdd)
        code = nearest(resonance, settled[code]["freq"] / resonance[code])
    return code, settled


def searched(corner, transient):
    """Run transient(code, kicked) at the code nearest the target, with the search's kicked runs
    by code; it returns (figures, frequency in Hz). The figures also give the settled frequency
    of a kicked run at the same code."""
    resonance = resonances(corner)
    code, settled = calibrated(corner, resonance)
    tried = {}
    while code not in tried:
        tried[code] = transient(code, settled)
        ratio = tried[code][1] / resonance[code]
        code = nearest(resonance, ratio)
    if code not in settled:
        settled[code] = kicked(corner, f"kicked_code{code}", code, corner.vdd)
    figures = dict(tried[code][0])
    figures["code"] = code
    figures["f_ac_mhz"] = resonance[code] * 1e-6
    figures["f_ratio"] = tried[code][1] / resonance[code]
    figures["f_ratio_kicked"] = settled[code]["freq"] / resonance[code]
    figures["f_settled_mhz"] = settled[code]["freq"] * 1e-6
    figures["transients"] = len(tried)
    return figures
