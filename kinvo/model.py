"""Command bench model: the Verilog-A model of the VCO, fitted at one corner and held against
the transistors.

The tank is read from AC runs of the analog macro at its operating point. The coil is
measured alone and taken out of the differential admittance, which leaves the capacitance
and the conductance of everything else. Two transients at the fitting supplies give the
large-signal ratio, its supply dependence and the class-C factor. The transients that judge
the model (every code at nominal supply, the tuning ends, the gain about VTUNE 0.9 V and the
second supply of the pushing) are never fitted to.

The varactor's gate swings by about 0.5 V, more than twice the width of its small-signal
C(VTUNE), so the model's curve is the branch's capacitance at the fundamental for the swing
of the fitting transients. It is worked out from the coupling capacitor and the gate node's
capacitance, both read from the gate-to-tank voltage ratio in the AC runs.
"""

import csv
import re
import sys
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from kinvo import measure
from kinvo.deck import ROOT, command_main, run
from kinvo.search import FIRST_RATIO, STEP, TARGET, VTUNE, kicked, params

CODES = range(8)
VTUNES = tuple(round(0.2 * step, 1) for step in range(10))
FINE_VTUNES = tuple(round(0.1 * step, 1) for step in range(19))
LARGE_VTUNES = tuple(round(0.05 * step, 2) for step in range(37))
OSDI = ROOT / "build/model/kinvo_vco.osdi"
AC_SWEEP = "ac lin 29 1.8g 3.2g"
PUSH_STEP = 0.1
VDD_MIN = 1.62
VDD_MAX = 1.98
END_VTUNES = (0.2, 1.6)
END_CODES = (0, 4, 7)
KVCO_STEP = 0.1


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


def coupling_fit(c_side, ratio):
    """Coupling capacitance of the varactor branch from the tank capacitance against the
    gate-to-tank voltage ratio, c_side = rest - c_couple * ratio, over the VTUNE points."""
    c_side = np.asarray(c_side, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if (c_side.size < 3 or c_side.shape != ratio.shape or not np.all(np.isfinite(c_side))
            or not np.all(np.isfinite(ratio)) or np.ptp(ratio) <= 0):
        raise measure.MeasureError("the coupling fit needs three or more points of different ratio")
    if np.any(ratio <= 0) or np.any(ratio >= 1):
        raise measure.MeasureError("a gate-to-tank ratio lies outside 0 to 1")
    basis = np.column_stack([np.ones_like(ratio), ratio])
    (rest, slope), *_ = np.linalg.lstsq(basis, c_side, rcond=None)
    if not slope < 0:
        raise measure.MeasureError("the tank capacitance does not fall as the gate ratio rises")
    rms = float(np.sqrt(np.mean((basis @ [rest, slope] - c_side) ** 2)))
    return float(-slope), rms


def large_signal_branch(vtune, amplitude, c_couple, grid, c_gate, points=128):
    """Capacitance per side of the coupled varactor branch at the fundamental, for a tank
    swinging with a single-ended peak amplitude.

    The gate node (c_gate over the VTUNE grid, flat beyond it) is driven through c_couple and
    held at its bias on average by the gate resistor, so its charge follows
    c_couple * (v_tank - x) = q_gate(x) + q0, with q0 set for a zero mean of x. The branch
    current's first harmonic gives the capacitance. At a small amplitude this is the series
    value c_couple * c_gate / (c_couple + c_gate).
    """
    grid = np.asarray(grid, dtype=float)
    c_gate = np.asarray(c_gate, dtype=float)
    if (grid.size < 2 or grid.shape != c_gate.shape or np.any(np.diff(grid) <= 0)
            or not np.all(np.isfinite(c_gate)) or np.any(c_gate <= 0)):
        raise measure.MeasureError("the gate capacitance needs a rising VTUNE grid and positive values")
    if not amplitude > 0 or not c_couple > 0 or not np.isfinite(vtune):
        raise measure.MeasureError(f"no branch at {amplitude:g} V and {c_couple:g} F")

    # charge of the gate node against its swing x, x = 0 at the bias
    reach = 2.5 * amplitude + 0.1
    swing = np.linspace(-reach, reach, 2001)
    gate = np.interp(vtune - swing, grid, c_gate)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (gate[1:] + gate[:-1]) * np.diff(swing))])
    charge -= np.interp(0.0, swing, charge)
    total = c_couple * swing + charge

    phase = (np.arange(points) + 0.5) * 2 * np.pi / points
    drive = c_couple * amplitude * np.cos(phase)
    low, high = -c_couple * amplitude, c_couple * amplitude
    for _ in range(60):
        offset = 0.5 * (low + high)
        gate_swing = np.interp(drive - offset, total, swing)
        if gate_swing.mean() > 0:
            low = offset
        else:
            high = offset
    if abs(gate_swing.mean()) > 1e-4 * amplitude:
        raise measure.MeasureError("the gate bias did not settle")
    first = 2 * np.mean(gate_swing * np.cos(phase))
    return float(c_couple * (1 - first / amplitude))


def gate_nets(netlist):
    """Names of the varactor gate nets, in the flat extraction or in the schematic."""
    if re.search(r"\bxvar_gatep\b", netlist) and re.search(r"\bxvar_gaten\b", netlist):
        return "xdut.xcore.xvar_gatep", "xdut.xcore.xvar_gaten"
    if re.search(r"^xvar\s", netlist, re.MULTILINE | re.IGNORECASE):
        return "xdut.xcore.xvar.gatep", "xdut.xcore.xvar.gaten"
    raise measure.MeasureError("the netlist names no varactor gate nets")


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
    if (model.shape != transistors.shape or model.size == 0 or not np.all(np.isfinite(model))
            or not np.all(np.isfinite(transistors)) or np.any(transistors <= 0)):
        raise measure.MeasureError("figures to compare do not pair up")
    errors = np.abs(model - transistors) / transistors * 100
    index = int(np.argmax(errors))
    return float(errors[index]), index


def worst_case(model, transistors):
    """Worst relative error in percent over the cases of two dicts, and its case."""
    if not model or sorted(model) != sorted(transistors):
        raise measure.MeasureError(f"cases {sorted(model)} and {sorted(transistors)} do not pair up")
    cases = sorted(model)
    error, index = worst_error([model[case] for case in cases], [transistors[case] for case in cases])
    return error, cases[index]


def supply_plan(vdd, low=VDD_MIN, high=VDD_MAX):
    """Supplies of the two fitting transients and of the two that judge the pushing.

    The pushing is judged from nominal to PUSH_STEP above it, or below it where that leaves
    the range. The fit takes half a step either side of nominal, moved a whole step inwards
    where one of them leaves the range, so it never shares a supply with the judging runs.
    """
    if not low <= vdd <= high or high - low < 2 * PUSH_STEP:
        raise measure.MeasureError(f"no supply plan for {vdd} V within {low} to {high} V")
    step = PUSH_STEP if vdd + PUSH_STEP <= high + 1e-9 else -PUSH_STEP
    judge = (vdd, round(vdd + step, 4))
    fitting = [vdd - PUSH_STEP / 2, vdd + PUSH_STEP / 2]
    if fitting[0] < low - 1e-9:
        fitting = [value + PUSH_STEP for value in fitting]
    elif fitting[1] > high + 1e-9:
        fitting = [value - PUSH_STEP for value in fitting]
    fitting = tuple(round(value, 4) for value in fitting)
    return fitting, judge


def gain(f_low, f_high, v_low, v_high):
    """Tuning gain in MHz/V between two VTUNE points, from frequencies in Hz."""
    values = np.array([f_low, f_high, v_low, v_high], dtype=float)
    if not np.all(np.isfinite(values)) or f_low <= 0 or f_high <= 0:
        raise measure.MeasureError(f"no gain from {f_low:g} and {f_high:g} Hz")
    if abs(v_high - v_low) < 1e-6:
        raise measure.MeasureError("the gain needs two different tuning voltages")
    return (f_high - f_low) / (v_high - v_low) * 1e-6


def relative_error(model, reference):
    """Magnitude of the model's error in percent of a reference figure."""
    if not np.isfinite(model) or not np.isfinite(reference) or reference == 0:
        raise measure.MeasureError(f"no error of {model:g} against {reference:g}")
    return abs(model - reference) / abs(reference) * 100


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

def ac_points(corner):
    points = [(f"on_c{code}", code, VTUNE, corner.vdd, True) for code in CODES]
    points += [(f"on_v{vtune}", 0, vtune, corner.vdd, True) for vtune in FINE_VTUNES if vtune != VTUNE]
    points += [(f"off_c{code}", code, VTUNE, corner.vdd, False) for code in CODES]
    points += [(f"off_v{vtune}", 0, vtune, corner.vdd, False) for vtune in VTUNES if vtune != VTUNE]
    return points


def supply_points(code, supplies):
    return [(f"fit{index}_c{code}", code, VTUNE, vdda, True) for index, vdda in enumerate(supplies)]


def tank_runs(corner, points, name="tank"):
    """AC of the analog macro at each point, bias on or off, and of the coil alone."""
    body = "\n".join([
        params(),
        f".include {ROOT}/benches/analog_on.sp",
        "iac tankp tankn dc 0 ac 1",
        "xcoilref coilp coiln coilct coil",
        "vcoilct coilct 0 0",
        "iaccoil coilp coiln dc 0 ac 1",
    ])
    gatep, gaten = gate_nets(Path(corner.netlist).read_text())
    control = ["set wr_singlescale", "set wr_vecnames"]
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
            f"let gater = real(v({gatep}) - v({gaten}))",
            f"let gatei = imag(v({gatep}) - v({gaten}))",
            f"wrdata ac_{label}.dat zr zi coilr coili gater gatei",
        ]
    folder = run(corner, name, body, "\n".join(control))
    log = (folder / f"{name}.log").read_text()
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

# the compiled model

def model_runs(corner, model, push_code, judge):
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
        f"dc vvdda {min(judge)} {max(judge)} {(max(judge) - min(judge)) * 0.999}",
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


def swept_at(data, vtune, name="v(fghz)"):
    """A swept output at a point of the sweep itself."""
    try:
        sweep, values = np.asarray(data["v-sweep"]), np.asarray(data[name])
    except KeyError as error:
        raise measure.MeasureError(f"the sweep has no vector {error}") from error
    index = int(np.argmin(np.abs(sweep - vtune)))
    if abs(sweep[index] - vtune) > 1e-6:
        raise measure.MeasureError(f"the sweep has no point at {vtune} V")
    return float(values[index])


# the bench

def millivolts(vtune):
    return f"{round(vtune * 1000)}mv"


def fit(corner):
    supplies, judge = supply_plan(corner.vdd)
    found = tank_runs(corner, ac_points(corner))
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

    def gate_ratio(label, freq):
        data = found[label][0]
        ratio = (data["gater"] + 1j * data["gatei"]) / (data["zr"] + 1j * data["zi"])
        return float(np.interp(freq, data["frequency"], ratio.real))

    on = {code: point(f"on_c{code}") for code in CODES}
    swept = {VTUNE: on[0]}
    swept.update({vtune: point(f"on_v{vtune}") for vtune in FINE_VTUNES if vtune != VTUNE})
    off = {code: point(f"off_c{code}", on[code][2]) for code in CODES}
    off_swept = {VTUNE: off[0]}
    off_swept.update({vtune: point(f"off_v{vtune}", swept[vtune][2]) for vtune in VTUNES if vtune != VTUNE})

    # small-signal varactor branch and its gate node
    fine = np.array(sorted(swept))
    c_swept = np.array([swept[vtune][0] for vtune in fine])
    small = fit_varactor(fine, c_swept)
    ratio_gate = np.array([gate_ratio(f"on_v{vtune}" if vtune != VTUNE else "on_c0", swept[vtune][2])
                           for vtune in fine])
    c_couple, coupling_rms = coupling_fit(c_swept, ratio_gate)
    c_gate = c_couple * (1 - ratio_gate) / ratio_gate
    ratio_centre = float(np.interp(VTUNE, fine, ratio_gate))
    c_rest = on[0][0] - c_couple * (1 - ratio_centre)

    # load and code
    core_data = core_run(corner)
    c_core, _, _ = tank_point(core_data["frequency"], impedance(core_data), inductance, loss)
    c_load = on[0][0] - c_core
    code = int(np.argmin(np.abs(np.array([on[c][2] for c in CODES]) * FIRST_RATIO - TARGET)))

    # supply dependence of the tank at the fitting supplies
    found.update(tank_runs(corner, supply_points(code, supplies), "supply"))
    span = supplies[1] - supplies[0]
    c_fitting = [point(f"fit{index}_c{code}")[0] for index in range(2)]
    i_fitting = [found[f"fit{index}_c{code}"][1] for index in range(2)]

    # the varactor at the swing of the fitting transients
    fitting = [kicked(corner, f"fit{index}", code, vdda) for index, vdda in enumerate(supplies)]
    amplitude = float(np.mean([run["amp"] for run in fitting]))
    branch = [large_signal_branch(vtune, amplitude, c_couple, fine, c_gate) for vtune in LARGE_VTUNES]
    varactor = fit_varactor(LARGE_VTUNES, branch)
    at_centre = 0.5 * varactor["span"] * (1 - np.tanh((VTUNE - varactor["centre"]) / varactor["width"]))

    model = Model(
        l_diff=inductance,
        r_coil=loss,
        c_fixed=c_rest + varactor["base"] - c_load,
        c_load=c_load,
        c_bank=[on[c][0] - on[0][0] for c in CODES],
        c_var_span=varactor["span"],
        v_var=varactor["centre"],
        v_var_width=varactor["width"],
        vdda_nom=corner.vdd,
        c_push=(c_fitting[1] - c_fitting[0]) / span,
        g_fixed=off[0][1],
        g_bank=[off[c][1] - off[0][1] for c in CODES],
        i_tail=found[f"on_c{code}"][1],
        i_tail_slope=(i_fitting[1] - i_fitting[0]) / span,
    )
    vtunes = np.array(sorted(off_swept))
    model.g_var1, model.g_var2 = fit_quadratic(
        vtunes - VTUNE, [off_swept[vtune][1] for vtune in vtunes], off[0][1])

    # large-signal ratio and class-C factor
    ratios = [run["freq"] / model.tank(code, VTUNE, vdda) for run, vdda in zip(fitting, supplies)]
    model.ratio_slope = (ratios[1] - ratios[0]) / span
    model.ratio = ratios[0] + model.ratio_slope * (corner.vdd - supplies[0])
    factors = [2 * run["amp"] / (model.current(vdda) * model.rp(code, VTUNE, vdda))
               for run, vdda in zip(fitting, supplies)]
    model.k_classc = float(np.mean(factors))

    figures = {
        "code": code,
        "vdda_fit0_v": supplies[0],
        "vdda_fit1_v": supplies[1],
        "vdda_push0_v": judge[0],
        "vdda_push1_v": judge[1],
        "l_coil_nh": inductance * 1e9,
        "r_coil_ohm": loss,
        "c_fixed_pf": model.c_fixed * 1e12,
        "c_load_pf": c_load * 1e12,
        "c_pair_bias_pf": (on[0][0] - off[0][0]) * 1e12,
        "c_var_ss_span_pf": small["span"] * 1e12,
        "v_var_ss_v": small["centre"],
        "v_var_ss_width_v": small["width"],
        "c_var_ss_fit_rms_ff": small["rms"] * 1e15,
        "c_couple_pf": c_couple * 1e12,
        "c_couple_fit_rms_ff": coupling_rms * 1e15,
        "gate_ratio_09": ratio_centre,
        "amp_fit_v": amplitude,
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
    return model, code, judge, figures


def bench(corner):
    model, code, judge, figures = fit(corner)
    curves, waves, pushed = model_runs(corner, model, code, judge)
    write_curves(corner.folder / f"tuning_{corner.name}.csv", corner.name, curves)

    # transistor runs, none of them fitted to
    transistors = {c: kicked(corner, f"tran_code{c}", c, corner.vdd) for c in CODES}
    pushing = kicked(corner, "push", code, judge[1])
    ends = {(c, vtune): kicked(corner, f"end_code{c}_{millivolts(vtune)}", c, corner.vdd, vtune)
            for c in END_CODES for vtune in END_VTUNES}
    sides = (round(VTUNE - KVCO_STEP, 3), round(VTUNE + KVCO_STEP, 3))
    gains = [kicked(corner, f"kvco_{millivolts(vtune)}", code, corner.vdd, vtune) for vtune in sides]
    runs = list(transistors.values()) + [pushing] + list(ends.values()) + gains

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
    figures["f_drift_pct"] = max(run["drift_pct"] for run in runs)

    # frequency at the tuning ends
    end_model = {case: swept_at(curves[case[0]], case[1]) * 1e9 for case in ends}
    end_tran = {case: run["freq"] for case, run in ends.items()}
    figures["f_end_err_pct"], (worst_code, worst_vtune) = worst_case(end_model, end_tran)
    figures["f_end_err_code"] = worst_code
    figures["f_end_err_vtune_v"] = worst_vtune
    for c, vtune in ends:
        label = f"code{c}_{millivolts(vtune)}"
        figures[f"f_end_model_{label}_mhz"] = end_model[c, vtune] * 1e-6
        figures[f"f_end_tran_{label}_mhz"] = end_tran[c, vtune] * 1e-6

    # gain about VTUNE 0.9 V at the code nearest 2.44 GHz
    figures["kvco_model_mhz_v"] = gain(*(swept_at(curves[code], vtune) * 1e9 for vtune in sides), *sides)
    figures["kvco_tran_mhz_v"] = gain(gains[0]["freq"], gains[1]["freq"], *sides)
    figures["kvco_err_pct"] = relative_error(figures["kvco_model_mhz_v"], figures["kvco_tran_mhz_v"])

    # amplitude at the codes the fit did not use
    amp_model = {c: swept_at(curves[c], VTUNE, "v(amp)") for c in CODES if c != code}
    amp_tran = {c: transistors[c]["amp"] for c in CODES if c != code}
    figures["amp_err_pct"], amp_code = worst_case(amp_model, amp_tran)
    figures["amp_code"] = amp_code
    figures["amp_model_v"] = amp_model[amp_code]
    figures["amp_tran_v"] = amp_tran[amp_code]

    # pushing between the judging supplies
    figures["push_model_mhz_v"] = measure.pushing(*(pushed["v(fghz)"] * 1e9), *pushed["v-sweep"])
    figures["push_tran_mhz_v"] = measure.pushing(transistors[code]["freq"], pushing["freq"], *judge)
    return figures


BENCHES = {"model": bench}

if __name__ == "__main__":
    sys.exit(command_main(BENCHES, sys.argv))
