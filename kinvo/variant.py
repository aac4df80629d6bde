"""Benches of the transformer variant: its tuning range beside the base design's, and the
modes of its coupled tanks.

The tune bench runs the tune deck's control section on the variant at every corner. Its range
form also runs it at tt on the base design, so both ranges come from the same kind of run.

AC runs at the operating point give each mode's impedance across the tank and its small-signal
loop gain, the pair's -G over the tank's G at the mode's resonance with the pair biased. Start-ups
from the tank's noise at the band ends and at the code and VTUNE whose second mode sits nearest
three times the tank frequency must land in the intended mode. The band-end start-ups are the amp bench's
four cases, so the same runs give the amplitude and start-up figures.
"""

import copy

import numpy as np

from kinvo import benches, measure, search
from kinvo.deck import BASE, ROOT, TX, command_main, run

MAIN_BAND = (1.5e9, 4e9)
OTHER_BAND = (4e9, 15e9)
SWEEP = "ac dec 250 1.5g 15g"
VTUNE_MID = 0.9
# where the second mode is searched for three times the first; it crosses between 0.6 and 0.9 V
MIDDLE_VTUNES = (0.2, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 1.2, 1.6)
STOP = 120e-9
# the middle case only shows its mode, which holds once the start-up is over (62 ns at ss_hot)
STOP_MIDDLE = 90e-9
# the amp bench's step: no frequency is judged to better than 10%
STEP = 9.7e-12
ENABLE = 1e-9
CODES = range(8)
# codes 0 and 7 at both ends of the tuning range, as in the amp bench
AMP_CASES = ((0, 0.2), (0, 1.6), (7, 0.2), (7, 1.6))


# The variant's tune runs, and the base design's beside them for the range ratio, take the amp
# bench's step instead of the tune deck's own: trapezoidal steps read every frequency about
# 0.19% low at 2.6 GHz, so the ratio holds and tune_high errs on its safe side (signoff sim at tt
# on the capacitance-only extraction, 2026-12-25: 2635.3 against 2640.3 MHz, ratio 1.3404 against
# 1.3396, in 202 against 331 CPU-s).
TUNE_DECK_STEP = "4p"


def tune_runs():
    """The tune deck's control section at the variant's step, without its own .control lines
    and thread setting."""
    text = (ROOT / "benches/tune_runs.sp").read_text()
    if text.count(f" {TUNE_DECK_STEP}\n") != 1:
        raise measure.MeasureError(f"benches/tune_runs.sp has no single transient of step {TUNE_DECK_STEP}")
    text = text.replace(f" {TUNE_DECK_STEP}\n", f" {STEP * 1e12:g}p\n")
    lines = [line for line in text.splitlines()
             if line.strip() not in (".control", ".endc", "set num_threads=1")]
    return "\n".join(lines)


def tuning(corner, variant):
    """The tune deck's figures for the variant or the base design, in a folder of their own."""
    corner = copy.copy(corner)
    corner.folder = corner.folder / ("variant" if variant else "base")
    corner.folder.mkdir(exist_ok=True)
    design = TX if variant else BASE
    body = "\n".join([
        ".param vtune=0.2 tpush=1 dpush=0 b0=0 b1=0 b2=0",
        f".include {design.bench('fixture')}",
        f".include {design.bench('kicked_on')}",
    ])
    folder = run(corner, "tune", body, tune_runs(), design.levels)
    return benches.tune(folder)


def tune(corner):
    figures = tuning(corner, True)
    figures["range_mhz"] = figures["f_high_mhz"] - figures["f_low_mhz"]
    return figures


def tune_range(corner):
    """The variant's tune figures, and at tt the base design's range beside its own."""
    figures = tune(corner)
    if corner.name == "tt":
        base = tuning(corner, False)
        figures["base_range_mhz"] = base["f_high_mhz"] - base["f_low_mhz"]
        figures["base_f_low_mhz"] = base["f_low_mhz"]
        figures["base_f_high_mhz"] = base["f_high_mhz"]
        figures["range_ratio"] = figures["range_mhz"] / figures["base_range_mhz"]
    return figures


def params(code, vtune):
    bits = " ".join(f"b{bit}={code >> bit & 1}" for bit in range(3))
    return (f".param vtune={vtune} ton={ENABLE} tpush=1 dpush=0 unbiased=0 {bits}\n"
            f".include {TX.bench('fixture')}\n"
            f".include {TX.bench('analog_on')}")


def alter(code, vtune):
    return [f"alterparam vtune={vtune}"] + [f"alterparam b{bit}={code >> bit & 1}" for bit in range(3)]


def inner(corner, net):
    """A net inside the core: dotted on the schematic, flattened on an extraction."""
    hierarchical = ".subckt kinvo_pair" in open(corner.netlist).read().lower()
    block, name = net.split("/")
    return f"xdut.xcore.{block}.{name}" if hierarchical else f"xdut.xcore.{block}_{name}"


def ac_runs(corner, name, cases):
    """Tank impedance of each (code, VTUNE, unbiased) case."""
    body = "\n".join([
        params(0, VTUNE_MID),
        "* the pair is unbiased with its reference input shorted",
        "runbias ibias 0 {1 + (1 - unbiased) * 1e12}",
        "idrive tankn tankp dc 0 ac 1",
    ])
    control = ["set wr_singlescale", "set wr_vecnames", "save v(tankp) v(tankn)"]
    for code, vtune, unbiased in cases:
        control += alter(code, vtune) + [
            f"alterparam unbiased={unbiased}",
            "reset",
            SWEEP,
            "let z = v(tankp) - v(tankn)",
            f"wrdata {ac_name(code, vtune, unbiased)}.dat real(z) imag(z)",
        ]
    return run(corner, name, body, "\n".join(control), TX.levels)


def ac_name(code, vtune, unbiased):
    return f"mode_ac_c{code}_v{vtune}_{'off' if unbiased else 'on'}"


def admittance(folder, code, vtune, unbiased):
    data = measure.load(folder / f"{ac_name(code, vtune, unbiased)}.dat")
    return data["frequency"], measure.admittance(data["real(z)"], data["imag(z)"])


def other_mode(freq, unbiased, biased):
    """The other mode's frequency and the largest loop gain over its band. The loop gain is
    |1 - Yb/Yu|, the pair's admittance against the unbiased tank's, whose largest magnitude
    bounds the loop gain of any mode in the band. The mode sits at the band's largest local
    peak of impedance; one damped into no peak is placed where the loop gain is largest."""
    band = (freq >= OTHER_BAND[0]) & (freq <= OTHER_BAND[1])
    freq, unbiased = freq[band], unbiased[band]
    loop = np.abs(1 - biased[band] / unbiased) if biased is not None else None
    magnitude = np.abs(1 / unbiased)
    peaks = [index for index in range(1, len(freq) - 1)
             if magnitude[index - 1] < magnitude[index] > magnitude[index + 1]]
    if peaks:
        index = max(peaks, key=lambda index: magnitude[index])
        point = search.peak(freq[index - 1:index + 2], magnitude[index - 1:index + 2])
    elif loop is not None:
        point = freq[int(np.argmax(loop))]
    else:
        raise measure.MeasureError("the other mode shows no peak")
    return point, (loop.max() if loop is not None else None)


def modes(folder, code, vtune):
    """Frequency, impedance and loop gain of the intended mode and of the other one."""
    freq, unbiased = admittance(folder, code, vtune, 1)
    check, biased = admittance(folder, code, vtune, 0)
    if not np.array_equal(freq, check):
        raise measure.MeasureError("the sweeps differ")
    band = (freq >= MAIN_BAND[0]) & (freq <= MAIN_BAND[1])
    main = search.peak(freq[band], np.abs(1 / unbiased[band]))
    other, loop = other_mode(freq, unbiased, biased)
    found = {}
    for mode, point in (("main", main), ("other", other)):
        found[f"f_{mode}_mhz"] = point * 1e-6
        found[f"z_{mode}_ohm"] = abs(1 / measure.at(freq, unbiased, point))
    g_unbiased = measure.at(freq, unbiased, main).real
    g_biased = measure.at(freq, biased, main).real
    found["gain_main"] = measure.startup_margin(g_biased, g_unbiased, 0.0)
    found["gain_other"] = loop
    found["other_over_main"] = other / main
    return found


def middle_case(folder):
    """The code and VTUNE whose second mode sits nearest three times the first, and the ratio."""
    ratios = {}
    for code in CODES:
        for vtune in MIDDLE_VTUNES:
            freq, unbiased = admittance(folder, code, vtune, 1)
            band = (freq >= MAIN_BAND[0]) & (freq <= MAIN_BAND[1])
            main = search.peak(freq[band], np.abs(1 / unbiased[band]))
            try:
                ratios[code, vtune] = other_mode(freq, unbiased, None)[0] / main
            except measure.MeasureError:
                # damped into no peak, so the mode has no frequency to cross
                continue
    if not ratios:
        raise measure.MeasureError("no case shows a second mode")
    case = min(ratios, key=lambda case: abs(ratios[case] - 3))
    return case, ratios[case]


def tran_name(code, vtune):
    return f"mode_tran_c{code}_v{vtune}"


def startups(corner, cases):
    """Start-ups from the seed; the tank's noise runs throughout, as in the amp bench."""
    nets = {"gate": inner(corner, "xpair/gatep"), "tail": "xdut.xcore.tail", "vargate": "varp",
            "plate_p": inner(corner, "xbank/b0p"), "plate_n": inner(corner, "xbank/b0n")}
    nets = {key: f"v({net})" for key, net in nets.items()}
    body = "\n".join([
        params(0, 0.2),
        search.seed(corner),
        "* threshold probe of the amp bench",
        "xvth vth_probe vth_probe 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        "ivth 0 vth_probe dc 2u",
    ])
    vectors = " ".join(["v(tankp) v(tankn)"] + [nets[key] for key in ("gate", "tail", "vargate")]
                       + ["v(vtune)", nets["plate_p"], nets["plate_n"]])
    control = ["set wr_singlescale", "set wr_vecnames",
               f"save {vectors} i(vmeas_vdda) i(vmeas_ibias) v(vth_probe)"]
    for code, vtune in cases:
        stop = STOP if (code, vtune) in AMP_CASES else STOP_MIDDLE
        control += alter(code, vtune) + [
            "reset",
            f"tran 1p {stop} 0 {STEP}",
            "let isupply = i(vmeas_vdda) + i(vmeas_ibias)",
            f"wrdata {tran_name(code, vtune)}.dat {vectors} isupply v(vth_probe)",
        ]
    return run(corner, "mode_tran", body, "\n".join(control), TX.levels), nets


def mode(corner):
    grid = [(code, vtune, 1) for code in CODES for vtune in MIDDLE_VTUNES]
    ends = [(code, vtune, unbiased) for code, vtune in AMP_CASES for unbiased in (1, 0)]
    folder = ac_runs(corner, "mode_ac", grid + [case for case in ends if case not in grid])
    middle, ratio = middle_case(folder)
    ac_runs(corner, "mode_ac_middle", [(*middle, 0)] + ([] if (*middle, 1) in grid else [(*middle, 1)]))
    cases = list(AMP_CASES) + ([middle] if middle not in AMP_CASES else [])
    found = {case: modes(folder, *case) for case in cases}
    folder, nets = startups(corner, cases)

    files = [f"{tran_name(*case)}.dat" for case in AMP_CASES]
    figures = benches.amp(folder, ENABLE, coil=None, files=files, nets=nets)
    misses = 0
    for (code, vtune), case in found.items():
        data = measure.load(folder / f"{tran_name(code, vtune)}.dat")
        time = data["time"]
        diff = data["v(tankp)"] - data["v(tankn)"]
        started = measure.frequency(time, diff, time[-1] - 20e-9)
        tag = f"code{code}_v{str(vtune).replace('.', '')}"
        figures[f"f_start_{tag}_mhz"] = started * 1e-6
        for name, value in case.items():
            figures[f"{name}_{tag}"] = value
        # a start-up in the intended mode runs near that mode's small-signal resonance
        if abs(started * 1e-6 / case["f_main_mhz"] - 1) > 0.1:
            misses += 1

    figures["middle_code"], figures["middle_vtune_v"] = middle
    figures["middle_other_over_main"] = ratio
    figures["mode_misses"] = misses
    figures["z_main_min_ohm"] = min(case["z_main_ohm"] for case in found.values())
    figures["z_other_max_ohm"] = max(case["z_other_ohm"] for case in found.values())
    figures["gain_main_min"] = min(case["gain_main"] for case in found.values())
    figures["gain_other_max"] = max(case["gain_other"] for case in found.values())
    return figures


BENCHES = {"tune": tune, "tune_range": tune_range, "mode": mode}

if __name__ == "__main__":
    import sys
    sys.exit(command_main(BENCHES, sys.argv))
