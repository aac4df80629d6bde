"""Command bench model: the Verilog-A model of the VCO, fitted at one corner and held against
the transistors.

The tank is read from AC runs of the analog macro at its operating point. The coil is
measured alone and taken out of the differential admittance, which leaves the capacitance
and the conductance of everything else. Two transients at supplies 0.1 V off nominal give
the large-signal ratio, its supply dependence and the class-C factor, so no fitted figure
comes from the runs at nominal supply that judge the model.
"""

import csv
import re
import sys
from dataclasses import dataclass, field, fields

import numpy as np

from kinvo import measure
from kinvo.deck import ROOT, command_main, run
from kinvo.search import FIRST_RATIO, STEP, TARGET, VTUNE, params

CODES = range(8)
VTUNES = tuple(round(0.2 * step, 1) for step in range(10))
OSDI = ROOT / "build/model/kinvo_vco.osdi"
AC_SWEEP = "ac lin 29 1.8g 3.2g"
PUSH_STEP = 0.1
VDD_MAX = 1.98

# a transient starts from the operating point with its tank kicked (benches/kicked_on.sp). The
# frequency settles with a time constant of about 20 ns, so at STOP it still moves by a few
# hundredths of a percent over DRIFT_WINDOW (f_drift_pct), far below the model's 1% row
STOP = 60e-9
AMP_WINDOW = 10e-9
DRIFT_WINDOW = 20e-9


# tank from the AC runs

def impedance(data):
    """Differential impedance from a run driven by 1 A from the P side to the N side."""
    return -(data["zr"] + 1j * data["zi"])


def coil_fit(freq, z_coil):
    """Series inductance and loss of the coil from its own impedance."""
    omega = 2 * np.pi * np.asarray(freq)
    inductance = float(np.mean(z_coil.imag / omega))
    loss = float(np.mean(z_coil.real))
    if not inductance > 0 or not loss >= 0:
        raise measure.MeasureError(f"coil reads {inductance:g} H and {loss:g} ohm")
    return inductance, loss


def resonance(inductance, loss, c_side):
    """Frequency at which the coil's susceptance cancels a capacitance per side."""
    squared = 2 / (inductance * c_side) - (loss / inductance) ** 2
    if np.any(squared <= 0):
        raise measure.MeasureError("tank has no resonance")
    return np.sqrt(squared) / (2 * np.pi)


def coil_conductance(inductance, loss, freq):
    omega = 2 * np.pi * freq
    return loss / (loss ** 2 + (omega * inductance) ** 2)


def tank_point(freq, z_total, inductance, loss):
    """Capacitance per side and differential conductance beside the coil, at the resonance.

    The capacitance varies a little with frequency, so the resonance and the
    capacitance are iterated together.
    """
    freq = np.asarray(freq)
    omega = 2 * np.pi * freq
    rest = 1 / z_total - 1 / (loss + 1j * omega * inductance)
    c_side = 2 * rest.imag / omega
    found = freq[len(freq) // 2]
    for _ in range(20):
        previous = found
        found = float(resonance(inductance, loss, np.interp(found, freq, c_side)))
        if not freq[0] < found < freq[-1]:
            raise measure.MeasureError(f"resonance {found * 1e-6:.0f} MHz outside the AC sweep")
        if abs(found - previous) < 1.0:
            break
    return float(np.interp(found, freq, c_side)), float(np.interp(found, freq, rest.real)), found


def fit_varactor(vtune, c_side):
    """Least-squares c = base + span/2 * (1 - tanh((v - centre) / width)).

    base and span are linear once centre and width are set, so those two are
    searched on a grid that is refined twice.
    """
    vtune = np.asarray(vtune, dtype=float)
    c_side = np.asarray(c_side, dtype=float)
    if vtune.size < 5 or vtune.size != c_side.size or not np.all(np.isfinite(c_side)):
        raise measure.MeasureError("the varactor fit needs five or more finite points")
    best = None
    centres = np.linspace(vtune.min(), vtune.max(), 61)
    widths = np.geomspace(0.03, 2.0, 61)
    for _ in range(3):
        for centre in centres:
            for width in widths:
                shape = 0.5 * (1 - np.tanh((vtune - centre) / width))
                basis = np.column_stack([np.ones_like(vtune), shape])
                solution, *_ = np.linalg.lstsq(basis, c_side, rcond=None)
                error = float(np.sum((basis @ solution - c_side) ** 2))
                if best is None or error < best[0]:
                    best = (error, solution[0], solution[1], centre, width)
        _, _, _, centre, width = best
        centres = np.linspace(centre - 2 * (centres[1] - centres[0]), centre + 2 * (centres[1] - centres[0]), 21)
        widths = np.geomspace(width / 1.3, width * 1.3, 21)
    error, base, span, centre, width = best
    if span <= 0:
        raise measure.MeasureError("the varactor capacitance does not fall with VTUNE")
    return {"base": base, "span": span, "centre": centre, "width": width,
            "rms": (error / vtune.size) ** 0.5}


def fit_quadratic(offset, value, anchor):
    """Slope and curvature of value about its anchored value at offset zero."""
    offset = np.asarray(offset, dtype=float)
    basis = np.column_stack([offset, offset ** 2])
    solution, *_ = np.linalg.lstsq(basis, np.asarray(value, dtype=float) - anchor, rcond=None)
    return float(solution[0]), float(solution[1])


def worst_error(model, transistors):
    """Worst relative error in percent and the index where it falls."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0 or np.any(transistors <= 0):
        raise measure.MeasureError("frequencies to compare do not pair up")
    errors = np.abs(model - transistors) / transistors * 100
    index = int(np.argmax(errors))
    return float(errors[index]), index


# the model, as in model/kinvo_vco.va

@dataclass
class Model:
    l_diff: float = 2e-9
    r_coil: float = 3.07
    c_fixed: float = 3e-12
    c_load: float = 0.0
    c_bank: list = field(default_factory=lambda: [0.0] * 8)
    c_var_span: float = 0.0
    v_var: float = 0.9
    v_var_width: float = 0.3
    vdda_nom: float = 1.8
    c_push: float = 0.0
    ratio: float = 1.0
    ratio_slope: float = 0.0
    g_fixed: float = 0.0
    g_bank: list = field(default_factory=lambda: [0.0] * 8)
    g_var1: float = 0.0
    g_var2: float = 0.0
    i_tail: float = 7e-3
    i_tail_slope: float = 0.0
    k_classc: float = 1.0

    def c_side(self, code, vtune, vdda):
        varactor = 0.5 * self.c_var_span * (1 - np.tanh((vtune - self.v_var) / self.v_var_width))
        return (self.c_fixed + self.c_load + self.c_bank[code] + varactor
                + self.c_push * (vdda - self.vdda_nom))

    def tank(self, code, vtune, vdda):
        return resonance(self.l_diff, self.r_coil, self.c_side(code, vtune, vdda))

    def frequency(self, code, vtune, vdda):
        return (self.ratio + self.ratio_slope * (vdda - self.vdda_nom)) * self.tank(code, vtune, vdda)

    def rp(self, code, vtune, vdda):
        offset = vtune - 0.9
        conductance = (coil_conductance(self.l_diff, self.r_coil, self.tank(code, vtune, vdda))
                       + self.g_fixed + self.g_bank[code] + self.g_var1 * offset + self.g_var2 * offset ** 2)
        return 1 / conductance

    def current(self, vdda):
        return max(self.i_tail + self.i_tail_slope * (vdda - self.vdda_nom), 0.0)

    def amplitude(self, code, vtune, vdda):
        """Single-ended peak, half the differential."""
        return 0.5 * self.k_classc * self.current(vdda) * self.rp(code, vtune, vdda)

    def card(self, name="kinvo_vco_fit"):
        values = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, list):
                values.update({f"{item.name}{code}": value[code] for code in range(1, 8)})
            else:
                values[item.name] = value
        lines = [f".model {name} kinvo_vco"]
        lines += [f"+ {key}={value:.10g}" for key, value in values.items()]
        return "\n".join(lines) + "\n"


# ngspice output

def echoed(log, names):
    """Figures that a deck echoed as 'name = number'."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)
        if not match:
            raise measure.MeasureError(f"{name} was not printed")
        try:
            found[name] = float(match.group(1))
        except ValueError as error:
            raise measure.MeasureError(f"{name} = {match.group(1)} is not a number") from error
    return found


def bits(code):
    return [f"alterparam b{bit}={code >> bit & 1}" for bit in range(3)]


# block runs

def ac_points(corner, push):
    points = [(f"on_c{code}", code, VTUNE, corner.vdd, True) for code in CODES]
    points += [(f"on_v{vtune}", 0, vtune, corner.vdd, True) for vtune in VTUNES if vtune != VTUNE]
    points += [(f"off_c{code}", code, VTUNE, corner.vdd, False) for code in CODES]
    points += [(f"off_v{vtune}", 0, vtune, corner.vdd, False) for vtune in VTUNES if vtune != VTUNE]
    points += [(f"push_c{code}", code, VTUNE, corner.vdd + push, True) for code in CODES]
    return points


def tank_runs(corner, push):
    """AC of the analog macro at each point, bias on or off, and of the coil alone."""
    body = "\n".join([
        params(),
        f".include {ROOT}/benches/analog_on.sp",
        "iac tankp tankn dc 0 ac 1",
        "xcoilref coilp coiln coilct coil",
        "vcoilct coilct 0 0",
        "iaccoil coilp coiln dc 0 ac 1",
    ])
    control = ["set wr_singlescale", "set wr_vecnames"]
    points = ac_points(corner, push)
    for label, code, vtune, vdda, biased in points:
        control += bits(code) + [
            f"alterparam vtune={vtune}",
            "reset",
            f"alter vdda dc = {vdda}",
            f"alter @i.xibias.iref[dc] = {100e-6 if biased else 0}",
            "op",
            "let itail = @r.xcoil.rn[i] - @r.xcoil.rp[i]",
            f'echo "itail_{label} = $&itail"',
            AC_SWEEP,
            "let zr = real(v(tankp) - v(tankn))",
            "let zi = imag(v(tankp) - v(tankn))",
            "let coilr = real(v(coilp) - v(coiln))",
            "let coili = imag(v(coilp) - v(coiln))",
            f"wrdata ac_{label}.dat zr zi coilr coili",
        ]
    folder = run(corner, "tank", body, "\n".join(control))
    log = (folder / "tank.log").read_text()
    currents = echoed(log, [f"itail_{point[0]}" for point in points])
    found = {}
    for label, *_ in points:
        data = measure.load(folder / f"ac_{label}.dat")
        found[label] = (data, currents[f"itail_{label}"])
    return found


def core_run(corner):
    """Capacitance of the core without the buffers and the detector, code 0 at VTUNE 0.9 V."""
    body = "\n".join([
        params(0),
        "ven en 0 {vdd}",
        "venb enb 0 0",
        "xcore tankp tankn vdda 0 ibias en enb vtune vvarb code0 code1 code2 vbn kinvo_core",
        "rckp ckp 0 1meg",
        "rckn ckn 0 1meg",
        "iac tankp tankn dc 0 ac 1",
    ])
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        AC_SWEEP,
        "let zr = real(v(tankp) - v(tankn))",
        "let zi = imag(v(tankp) - v(tankn))",
        "wrdata ac_core.dat zr zi",
    ])
    folder = run(corner, "core", body, control)
    return measure.load(folder / "ac_core.dat")


# transistor transients

def transient(corner, name, code, vdda):
    """Differential frequency, swing and drift of the analog macro, kicked at its operating point."""
    body = "\n".join([params(code), f".include {ROOT}/benches/kicked_on.sp"])
    control = f"""
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn)
alter vdda dc = {vdda}
tran 1p {STOP} 0 {STEP}
let vdiff = v(tankp) - v(tankn)
wrdata {name}.dat vdiff v(tankp)
"""
    folder = run(corner, name, body, control)
    data = measure.load(folder / f"{name}.dat")
    time, diff = data["time"], data["vdiff"]
    end = time[-1]
    freq, drift = measure.settled_frequency(time, diff, DRIFT_WINDOW)
    return {
        "freq": freq,
        "amp": measure.amplitude(time, data["v(tankp)"], end - AMP_WINDOW, end),
        "drift_pct": abs(drift) / freq * 100,
    }


# the compiled model

def model_runs(corner, model, push_code, push):
    """Tuning curves from DC sweeps, and each code's waveform at VTUNE 0.9 V."""
    if not OSDI.is_file():
        raise measure.MeasureError(f"{OSDI} is missing; run make osdi")
    card = corner.folder / "kinvo_vco.mod"
    card.write_text(model.card())
    body = "\n".join([
        f".include {card}",
        "vvdda vdda 0 {vdd}",
        f"vvtune vtune 0 {VTUNE}",
        "vcode0 code0 0 0",
        "vcode1 code1 0 0",
        "vcode2 code2 0 0",
        "nvco outp outn vdda 0 vtune code0 code1 code2 fghz amp kinvo_vco_fit",
    ])
    control = [f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        control += [f"alter vcode{bit} dc = {(code >> bit & 1) * corner.vdd}" for bit in range(3)]
        control += [
            f"alter vvtune dc = {VTUNE}",
            "dc vvtune 0 1.8 0.02",
            f"wrdata curve_code{code}.dat v(fghz) v(amp)",
            f"alter vvtune dc = {VTUNE}",
            f"tran 1p 12n 0 {STEP}",
            "let vdiff = v(outp) - v(outn)",
            f"wrdata wave_code{code}.dat vdiff v(outp)",
        ]
    control += [f"alter vcode{bit} dc = {(push_code >> bit & 1) * corner.vdd}" for bit in range(3)]
    control += [
        f"alter vvtune dc = {VTUNE}",
        f"dc vvdda {min(corner.vdd, corner.vdd + push)} {max(corner.vdd, corner.vdd + push)} {abs(push) * 0.999}",
        "wrdata push_model.dat v(fghz) v(amp)",
    ]
    folder = run(corner, "vco_model", body, "\n".join(control))
    curves, waves = {}, {}
    for code in CODES:
        curves[code] = measure.load(folder / f"curve_code{code}.dat")
        data = measure.load(folder / f"wave_code{code}.dat")
        waves[code] = measure.frequency_before(data["time"], data["vdiff"], data["time"][-1])
    pushed = measure.load(folder / "push_model.dat")
    if pushed["v(fghz)"].size != 2:
        raise measure.MeasureError("the model's supply sweep has no two points")
    return curves, waves, pushed


def write_curves(path, corner, curves):
    """Frequency and local gain of every code over VTUNE."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "vtune_v", "f_mhz", "kvco_mhz_v", "amp_v"])
        for code, data in curves.items():
            vtune = data["v-sweep"]
            freq = data["v(fghz)"] * 1e3
            gain = np.gradient(freq, vtune)
            for row in zip(vtune, freq, gain, data["v(amp)"]):
                writer.writerow([corner, code] + [f"{value:.6g}" for value in row])


def gain_at(data, vtune=VTUNE):
    sweep = data["v-sweep"]
    index = int(np.argmin(np.abs(sweep - vtune)))
    if abs(sweep[index] - vtune) > 1e-6 or index in (0, sweep.size - 1):
        raise measure.MeasureError(f"the sweep has no inner point at {vtune} V")
    freq = data["v(fghz)"] * 1e3
    return (freq[index + 1] - freq[index - 1]) / (sweep[index + 1] - sweep[index - 1])


# the bench

def fit(corner):
    push = PUSH_STEP if corner.vdd + PUSH_STEP <= VDD_MAX + 1e-9 else -PUSH_STEP
    found = tank_runs(corner, push)
    first = found["on_c0"][0]
    inductance, loss = coil_fit(first["frequency"], -(first["coilr"] + 1j * first["coili"]))

    def point(label, at=None):
        data = found[label][0]
        c_side, conductance, freq = tank_point(data["frequency"], impedance(data), inductance, loss)
        if at is not None:
            omega = 2 * np.pi * data["frequency"]
            rest = 1 / impedance(data) - 1 / (loss + 1j * omega * inductance)
            conductance = float(np.interp(at, data["frequency"], rest.real))
        return c_side, conductance, freq

    on = {code: point(f"on_c{code}") for code in CODES}
    swept = {VTUNE: on[0]}
    swept.update({vtune: point(f"on_v{vtune}") for vtune in VTUNES if vtune != VTUNE})
    off = {code: point(f"off_c{code}", on[code][2]) for code in CODES}
    off_swept = {VTUNE: off[0]}
    off_swept.update({vtune: point(f"off_v{vtune}", swept[vtune][2]) for vtune in VTUNES if vtune != VTUNE})
    pushed = {code: point(f"push_c{code}") for code in CODES}

    # capacitances
    vtunes = np.array(sorted(swept))
    varactor = fit_varactor(vtunes, [swept[vtune][0] for vtune in vtunes])
    at_centre = 0.5 * varactor["span"] * (1 - np.tanh((VTUNE - varactor["centre"]) / varactor["width"]))
    core_data = core_run(corner)
    c_core, _, _ = tank_point(core_data["frequency"], impedance(core_data), inductance, loss)
    c_load = on[0][0] - c_core
    code = int(np.argmin(np.abs(np.array([on[c][2] for c in CODES]) * FIRST_RATIO - TARGET)))

    model = Model(
        l_diff=inductance,
        r_coil=loss,
        c_fixed=on[0][0] - at_centre - c_load,
        c_load=c_load,
        c_bank=[on[c][0] - on[0][0] for c in CODES],
        c_var_span=varactor["span"],
        v_var=varactor["centre"],
        v_var_width=varactor["width"],
        vdda_nom=corner.vdd,
        c_push=(pushed[code][0] - on[code][0]) / push,
        g_fixed=off[0][1],
        g_bank=[off[c][1] - off[0][1] for c in CODES],
        i_tail=found[f"on_c{code}"][1],
        i_tail_slope=(found[f"push_c{code}"][1] - found[f"on_c{code}"][1]) / push,
    )
    model.g_var1, model.g_var2 = fit_quadratic(
        vtunes - VTUNE, [off_swept[vtune][1] for vtune in vtunes], off[0][1])

    # large signal, from two runs off the nominal supply
    supplies = [corner.vdd - PUSH_STEP, corner.vdd + push]
    if push < 0:
        supplies[0] -= PUSH_STEP
    fitting = [transient(corner, f"fit{index}", code, vdda) for index, vdda in enumerate(supplies)]
    ratios = [run["freq"] / model.tank(code, VTUNE, vdda) for run, vdda in zip(fitting, supplies)]
    model.ratio_slope = (ratios[1] - ratios[0]) / (supplies[1] - supplies[0])
    model.ratio = ratios[0] + model.ratio_slope * (corner.vdd - supplies[0])
    factors = [2 * run["amp"] / (model.current(vdda) * model.rp(code, VTUNE, vdda))
               for run, vdda in zip(fitting, supplies)]
    model.k_classc = float(np.mean(factors))

    figures = {
        "code": code,
        "l_coil_nh": inductance * 1e9,
        "r_coil_ohm": loss,
        "c_fixed_pf": model.c_fixed * 1e12,
        "c_load_pf": c_load * 1e12,
        "c_pair_bias_pf": (on[0][0] - off[0][0]) * 1e12,
        "c_var_span_pf": varactor["span"] * 1e12,
        "c_var_09_pf": at_centre * 1e12,
        "v_var_v": varactor["centre"],
        "v_var_width_v": varactor["width"],
        "c_var_fit_rms_ff": varactor["rms"] * 1e15,
        "c_push_ff_v": model.c_push * 1e15,
        "ratio": model.ratio,
        "ratio_slope_pct_v": model.ratio_slope * 100,
        "i_tail_ma": model.i_tail * 1e3,
        "rp_ohm": model.rp(code, VTUNE, corner.vdd),
        "k_classc": model.k_classc,
    }
    figures.update({f"c_bank_code{c}_pf": model.c_bank[c] * 1e12 for c in CODES if c})
    figures.update({f"c_tank_code{c}_pf": on[c][0] * 1e12 for c in CODES})
    return model, code, push, fitting[1], figures


def bench(corner):
    model, code, push, fitting, figures = fit(corner)
    curves, waves, pushed = model_runs(corner, model, code, push)
    write_curves(corner.folder / f"tuning_{corner.name}.csv", corner.name, curves)
    transistors = {c: transient(corner, f"tran_code{c}", c, corner.vdd) for c in CODES}

    # frequency at VTUNE 0.9 V
    f_model = [waves[c] for c in CODES]
    f_tran = [transistors[c]["freq"] for c in CODES]
    figures["f_err_pct"], figures["f_err_code"] = worst_error(f_model, f_tran)
    for c in CODES:
        figures[f"f_model_code{c}_mhz"] = f_model[c] * 1e-6
        figures[f"f_tran_code{c}_mhz"] = f_tran[c] * 1e-6
        figures[f"f_err_code{c}_pct"] = abs(f_model[c] - f_tran[c]) / f_tran[c] * 100
    for c in CODES:
        figures[f"kvco_code{c}_mhz_v"] = gain_at(curves[c])

    # the waveform against the model's own frequency output
    swept = [float(np.interp(VTUNE, curves[c]["v-sweep"], curves[c]["v(fghz)"])) * 1e9 for c in CODES]
    figures["wave_dev_pct"] = worst_error(f_model, swept)[0]
    figures["fit_dev_pct"] = worst_error([model.frequency(c, VTUNE, corner.vdd) for c in CODES], swept)[0]
    figures["f_drift_pct"] = max(transistors[c]["drift_pct"] for c in CODES)

    # amplitude and pushing at the code nearest 2.44 GHz
    figures["amp_model_v"] = float(np.interp(VTUNE, curves[code]["v-sweep"], curves[code]["v(amp)"]))
    figures["amp_tran_v"] = transistors[code]["amp"]
    after = corner.vdd + push
    figures["push_model_mhz_v"] = measure.pushing(*(pushed["v(fghz)"] * 1e9), *pushed["v-sweep"])
    figures["push_tran_mhz_v"] = measure.pushing(transistors[code]["freq"], fitting["freq"], corner.vdd, after)
    figures["vdda_push_v"] = after
    return figures


BENCHES = {"model": bench}

if __name__ == "__main__":
    sys.exit(command_main(BENCHES, sys.argv))
