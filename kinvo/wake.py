"""Command benches that need the code nearest 2.44 GHz at VTUNE 0.9 V: wake and push.

The code is searched in two steps. The small-signal resonance of the analog
macro is found for every code from an AC run at its operating point, and the
transient run at the best code gives the ratio of the large-signal frequency
to that resonance. The code is chosen again with the ratio applied, and the
transient is repeated only when the choice moves.
"""

import sys

import numpy as np

from kinvo import measure
from kinvo.deck import ROOT, Corner, run, tank_noise

TARGET = 2.44e9
VTUNE = 0.9
STEP = 4e-12
NOISE_STEP = 40e-12
RP_BOUND = 500.0
CODES = range(8)

# large-signal frequency over the small-signal resonance, 1.017 to 1.021 in the first runs at the
# four corners; a good first guess saves a second transient
FIRST_RATIO = 1.019


def params(code=4, vtune=VTUNE, ton=1e-9, tpush=1.0, dpush=0.0):
    bits = " ".join(f"b{bit}={code >> bit & 1}" for bit in range(3))
    return (f".param vtune={vtune} ton={ton} tpush={tpush} dpush={dpush} {bits}\n"
            f".include {ROOT}/benches/fixture.sp")


def analog(corner):
    return f"{seed(corner)}\n.include {ROOT}/benches/analog_on.sp"


def seed(corner):
    sigma = tank_noise(corner, RP_BOUND, NOISE_STEP)
    return f"inoise tankp tankn dc 0 trrandom(2 {NOISE_STEP} 0 {sigma:.4g} 0)"


def resonances(corner):
    """Small-signal differential resonance of the analog macro for every code."""
    body = "\n".join([
        params(),
        f".include {ROOT}/benches/analog_on.sp",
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


def searched(corner, transient):
    """Run transient(code) at the code nearest the target; it returns (figures, frequency in Hz)."""
    resonance = resonances(corner)
    code = nearest(resonance, FIRST_RATIO)
    tried = {}
    while code not in tried:
        tried[code] = transient(code)
        ratio = tried[code][1] / resonance[code]
        code = nearest(resonance, ratio)
    figures = dict(tried[code][0])
    figures["code"] = code
    figures["f_ac_mhz"] = resonance[code] * 1e-6
    figures["f_ratio"] = tried[code][1] / resonance[code]
    return figures


# wake

def wake(corner, short_tail=150e-9, long_tail=2e-6, limit=700e-9):
    """Enable to READY on the whole macro.

    The nominal run of each corner goes on 2 us past READY and takes its
    final frequency there, so that a slow settling of the frequency is seen.
    Mismatch samples stop 150 ns past READY.
    """
    half = corner.vdd / 2
    t_enable = 10e-9
    tail = short_tail if corner.mismatch else long_tail

    def transient(code):
        body = "\n".join([
            params(code),
            "vddd vddd 0 {vdd}",
            f"ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 100e-12} {{vdd}})",
            "ren en_src en 50",
            "vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)",
            "rclk clk_src clk_ref 50",
            "cready ready 0 10f",
            "ctimeout timeout 0 10f",
            seed(corner),
            "xdut vdda 0 vddd en clk_ref ibias vvarb vtune code0 code1 code2 tankp tankn ckp ckn ready timeout kinvo",
        ])
        control = f"""
set wr_singlescale
set wr_vecnames
save v(ckp) v(en) v(ready) v(timeout) i(vmeas_vdda) i(vmeas_ibias)
stop when v(ready) > {half}
stop when time > {limit}
tran 1p {limit + tail} 0 {STEP}
let tready = time[length(time) - 1]
if tready < {limit * 0.999}
  delete all
  let tend = tready + {tail}
  stop when time > $&tend
  resume
end
wrdata wake_code{code}.dat v(ckp) v(en) v(ready) v(timeout) i(vmeas_vdda) i(vmeas_ibias)
"""
        folder = run(corner, f"wake_code{code}", body, control)
        data = measure.load(folder / f"wake_code{code}.dat")
        time = data["time"]
        figures = measure.wake(time, data["v(ckp)"] - half, data["v(en)"], data["v(ready)"], corner.vdd, tail)
        t_ready = t_enable + figures["t_ready_ns"] * 1e-9
        window = time >= t_ready
        current = data["i(vmeas_vdda)"] + data["i(vmeas_ibias)"]
        figures["idd_ma"] = np.trapezoid(current[window], time[window]) / (time[-1] - t_ready) * 1e3
        figures["timeout"] = float(np.max(data["v(timeout)"]) > half)
        if not corner.mismatch:
            f_short = measure.frequency_before(time, data["v(ckp)"] - half, t_ready + short_tail)
            figures["f_err_short_pct"] = abs(figures["f_ready_mhz"] * 1e6 - f_short) / f_short * 100
        return figures, figures["fout_mhz"] * 1e6

    return searched(corner, transient)


# push

def push(corner, settle=300e-9, start=600e-9):
    """Pushing between two settled states of one run.

    The supply steps once the bias and the off-plate dividers have settled,
    and the second frequency is read well after the step. The drift over the
    same interval before the step is printed beside it.
    """
    step = 0.1 if corner.vdd + 0.1 <= 1.98 + 1e-9 else -0.1
    after = corner.vdd + step
    t_step = start

    def transient(code):
        stop = t_step + settle
        body = "\n".join([params(code, tpush=t_step, dpush=step), analog(corner)])
        control = f"""
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn)
tran 1p {stop} 0 {STEP}
let vdiff = v(tankp) - v(tankn)
wrdata push_code{code}.dat vdiff
"""
        folder = run(corner, f"push_code{code}", body, control)
        data = measure.load(folder / f"push_code{code}.dat")
        time, diff = data["time"], data["vdiff"]
        f_early = measure.frequency_before(time, diff, t_step - settle)
        f_before = measure.frequency_before(time, diff, t_step)
        f_after = measure.frequency_before(time, diff, stop)
        figures = {
            "push_mhz_v": measure.pushing(f_before, f_after, corner.vdd, after),
            "f_before_mhz": f_before * 1e-6,
            "f_after_mhz": f_after * 1e-6,
            "drift_before_step_mhz": (f_before - f_early) * 1e-6,
            "vdda_after_v": after,
        }
        return figures, f_before

    return searched(corner, transient)


BENCHES = {"wake": wake, "push": push}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m kinvo.wake {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        corner = Corner()
        measure.print_figures(BENCHES[argv[1]](corner))
    except measure.MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
