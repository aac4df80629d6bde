"""Post-processing of each bench's wrdata output, one function a bench."""

import os
import sys

import numpy as np

from kinvo import measure


def _read(folder, name):
    return measure.load(os.path.join(folder, name))


POSTS = {}

# the decks' noise seed is 4kT/Rp at this temperature with Rp = 500 ohm, above any loaded tank
SEED_KELVIN = 233.15


def tune(folder, settle=20e-9):
    """Frequency of each code over the last 16 cycles of its kicked run, and the largest
    change from the 16 cycles that end settle earlier, which shows that the runs have settled."""
    low, high, drift = [], [], []
    for code in range(8):
        bits = f"{code:03b}"
        for vtune, found in (("0.2", low), ("1.6", high)):
            data = _read(folder, f"tune_v{vtune}_c{bits}.dat")
            final, change = measure.settled_frequency(data["time"], data["vdiff"], settle)
            found.append(final)
            drift.append(change)
    figures = measure.tuning(low, high)
    figures["settle_drift_mhz"] = max(drift, key=abs) * 1e-6
    for code in range(8):
        figures[f"f_code{code}_v02_mhz"] = low[code] * 1e-6
        figures[f"f_code{code}_v16_mhz"] = high[code] * 1e-6
    return figures


POSTS["tune"] = tune


AMP_FILES = tuple(f"amp_b{bit}_v{vtune}.dat" for bit in (0, 1) for vtune in ("0.2", "1.6"))
AMP_NETS = {"gate": "v(xdut.xcore.xpair_gatep)", "tail": "v(xdut.xcore.tail)", "vargate": "v(xdut.xcore.xvar_gatep)",
            "plate_p": "v(xdut.xcore.xbank_b0p)", "plate_n": "v(xdut.xcore.xbank_b0n)"}


def amp(folder, enable=1e-9, coil=2e-9, files=AMP_FILES, nets=AMP_NETS):
    """Amplitude, start-up and stress of codes 0 and 7 at both ends of the tuning range. Without
    a coil the tank's capacitance is not worked out."""
    cases = []
    for name in files:
        data = _read(folder, name)
        time = data["time"]
        tankp, tankn = data["v(tankp)"], data["v(tankn)"]
        diff = tankp - tankn
        end = time[-1]
        final = time >= end - 20e-9
        freq = measure.frequency(time, diff, end - 20e-9)
        started, _ = measure.start_time(time, diff, enable, 1 / freq)
        supply = data["isupply"]
        biased = measure.edge(time, supply, 0.9 * supply[final].mean(), enable)
        growing = measure.edge(time, np.abs(diff), 0.01, enable)
        before = (time >= growing - 1e-9) & (time < growing)
        gate, tail, vargate = (data[nets[net]] for net in ("gate", "tail", "vargate"))
        plate_p, plate_n = data[nets["plate_p"]], data[nets["plate_n"]]
        peak = np.argmax(np.where(final, gate, -np.inf))
        threshold = data["v(vth_probe)"][peak]
        woken = time >= enable
        cases.append({
            "amp_v": measure.amplitude(time, tankp, end - 20e-9, end),
            "t_start_ns": started * 1e9,
            "t_bias_ns": (biased - enable) * 1e9,
            "tail_start_v": tail[before].mean(),
            "pair_vds_at_gate_peak_v": tankp[peak] - tail[peak],
            "pair_vgs_at_gate_peak_v": gate[peak] - tail[peak],
            "pair_sat_margin_v": tankp[peak] - gate[peak] + threshold,
            "pair_vdg_max_v": np.max((tankp - gate)[woken]),
            "pair_vds_max_v": np.max((tankp - tail)[woken]),
            "tank_max_v": np.max(tankp[woken]),
            "var_vg_max_v": np.max(vargate[woken]),
            "var_vgs_max_v": np.max((vargate - data["v(vtune)"])[woken]),
            "switch_vd_max_v": np.max(np.maximum(plate_p, plate_n)[woken]),
            "switch_vds_max_v": np.max(np.abs(plate_p - plate_n)[woken]),
            "switch_plate_min_v": np.min(np.minimum(plate_p, plate_n)[woken]),
        })
        if coil:
            cases[-1]["tank_pf"] = 2 / ((2 * np.pi * freq) ** 2 * coil) * 1e12
    worst = {"amp_v": min, "tank_pf": min, "tail_start_v": min, "pair_vds_at_gate_peak_v": min,
             "pair_sat_margin_v": min, "switch_plate_min_v": min}
    figures = {name: worst.get(name, max)(case[name] for case in cases) for name in cases[0]}
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    figures["seed_thermal_ratio"] = SEED_KELVIN / kelvin
    return figures


POSTS["amp"] = amp


PD_PINS = ("vmeas_vdda", "vmeas_ibias", "vmeas_vvarb", "vmeas_vtune", "vcode0", "vcode1", "vcode2")


def pd(folder, period=31.25e-9, periods=4):
    """Idle current: each pin's signed mean over whole reference periods, magnitudes summed.

    Averaging abs() of the samples would count the integrator's ringing after
    every CLK_REF edge as current.
    """
    data = _read(folder, "pd.dat")
    time = data["time"]
    means = {pin: measure.mean_over(time, data[f"i({pin})"], time[-1] - periods * period, time[-1])
             for pin in PD_PINS}
    figures = {"ipd_ua": sum(abs(mean) for mean in means.values()) * 1e6}
    figures.update({f"ipd_{pin.removeprefix('vmeas_')}_na": mean * 1e9 for pin, mean in means.items()})

    # the sequencer and its buffers, outside the row
    sequencer = measure.mean_over(time, data["i(vddd)"], time[-1] - periods * period, time[-1])
    figures["ipd_vddd_ua"] = abs(sequencer) * 1e6
    return figures


def rewake(folder, cut=200e-9, again=260.1e-9, threshold=0.28):
    data = _read(folder, "rewake.dat")
    time, ready, det = data["time"], data["v(ready)"], data["v(xdut.det)"]
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    t_ready = measure.edge(time, ready, half, again)
    t_swing = measure.edge(time, np.abs(data["vdiff"]), 2 * threshold, again)
    early = time < cut
    return {
        "det_at_cut_v": det[early][-1],
        "ready_at_cut_v": ready[early][-1],
        "t_rewake_ns": (t_ready - again) * 1e9,
        "ready_after_swing_ns": (t_ready - t_swing) * 1e9,
    }


POSTS["pd"] = pd
POSTS["rewake"] = rewake


def classc(folder):
    found = {}
    for case in ("with", "without"):
        data = _read(folder, f"classc_{case}.dat")
        time = data["time"]
        end = time[-1]
        window = time >= end - 20e-9
        found[case] = (
            measure.amplitude(time, data["vdiff"], end - 20e-9, end),
            data["i(vmeas_vdda)"][window].mean(),
        )
    (with_amp, with_current), (without_amp, without_current) = found["with"], found["without"]
    return {
        "gain_db": 20 * np.log10(with_amp / without_amp),
        "amp_diff_with_v": with_amp,
        "amp_diff_without_v": without_amp,
        "current_ratio": with_current / without_current,
    }


def pn(folder, offset=1e6, coil=2e-9, isf_rms_squared=0.5):
    """Hajimiri-Lee estimate with the stationary noise of the operating point.

    The equivalent tank noise current comes from .noise at the small-signal
    resonance, the charge swing from the transient amplitude. Without a coil
    (the transformer variant) the tank's capacitance comes from the AC run.
    """
    impedance = _read(folder, "pn_ac.dat")
    noise = _read(folder, "pn_noise.dat")
    tran = _read(folder, "pn_tran.dat")
    time, diff = tran["time"], tran["vdiff"]
    end = time[-1]
    freq = measure.frequency(time, diff, end - 20e-9)
    amp = measure.amplitude(time, diff, end - 20e-9, end)
    resonance = impedance["frequency"][np.argmax(impedance["zdiff"])]
    density = np.interp(resonance, noise["frequency"], noise["inoise_spectrum"]) ** 2
    if coil:
        charge = amp / ((2 * np.pi * freq) ** 2 * coil)
    else:
        # the capacitance that stores the tank's energy, half the slope of its susceptance
        omega = 2 * np.pi * impedance["frequency"]
        susceptance = measure.admittance(impedance["real(z)"], impedance["imag(z)"]).imag
        charge = amp * 0.5 * np.interp(2 * np.pi * resonance, omega, np.gradient(susceptance, omega))
    phase = isf_rms_squared * density / (2 * charge ** 2 * (2 * np.pi * offset) ** 2)
    return {
        "pn_1mhz_dbc": 10 * np.log10(phase),
        "noise_pa_rthz": np.sqrt(density) * 1e12,
        "amp_diff_v": amp,
        "freq_mhz": freq * 1e-6,
    }


POSTS["pn"] = pn
POSTS["pn_tx"] = lambda folder: pn(folder, coil=None)


def swept(folder, name, vector="zcore", choke=None):
    """Frequency and admittance of one AC run; two chokes in series across the network, when
    given, are taken off exactly."""
    data = _read(folder, f"{name}.dat")
    freq = data["frequency"]
    found = measure.admittance(data[f"real({vector})"], data[f"imag({vector})"])
    if choke:
        found = found - 1 / (2j * np.pi * freq * 2 * choke)
    return freq, found


def tank_q(freq, network, code, point):
    value = measure.at(freq, network, point)
    if value.real <= 0:
        raise measure.MeasureError(f"code {code} without bias has a conductance of {value.real * 1e3:.3f} mS")
    return {f"g_code{code}_ms": value.real * 1e3, f"q_code{code}": value.imag / value.real}


def startup(freq, unbiased, biased, coil, tag):
    """Start-up margin at the small-signal resonance of the biased network with the coil."""
    resonance = measure.resonance(freq, (biased + coil).imag)
    g_coil = measure.at(freq, coil, resonance).real
    g_network = measure.at(freq, unbiased, resonance).real
    g_biased = measure.at(freq, biased, resonance).real
    return {
        f"f_{tag}_mhz": resonance * 1e-6,
        f"g_coil_{tag}_ms": g_coil * 1e3,
        f"g_network_{tag}_ms": g_network * 1e3,
        f"g_pair_{tag}_ms": (g_biased - g_network) * 1e3,
        f"margin_{tag}": measure.startup_margin(g_biased, g_network, g_coil),
    }


def tankloss(folder, point=2.44e9, choke=1e-6):
    """Q of the core across the tank at one frequency, and the start-up margin of two cases,
    each at its own small-signal resonance with the coil.

    The bench's two chokes to VDDA sit in series across the tank and are taken off exactly.
    """
    freq, coil = swept(folder, "tankloss_coil", "zcoil")
    figures = {}
    for code in (0, 7):
        check, network = swept(folder, f"tankloss_c{code}_v0.9_off", choke=choke)
        if not np.array_equal(check, freq):
            raise measure.MeasureError("the sweeps differ")
        figures.update(tank_q(freq, network, code, point))
    for code, vtune in ((7, "0.2"), (0, "1.6")):
        _, unbiased = swept(folder, f"tankloss_c{code}_v{vtune}_off", choke=choke)
        _, biased = swept(folder, f"tankloss_c{code}_v{vtune}_on", choke=choke)
        figures.update(startup(freq, unbiased, biased, coil, f"code{code}_v{vtune.replace('.', '')}"))
    return figures


def tankloss_tx(folder, point=2.44e9, choke=1e-6):
    """Q of the transformer core alone across the tank, its chokes taken off, the start-up margin
    of two cases with the transformer in place of the chokes, so the tank's conductance holds the
    transformer's and the varactor's loss, and the varactor path's series resistance."""
    figures = {}
    sweeps = []
    for code in (0, 7):
        freq, network = swept(folder, f"tanklosstx_c{code}_v0.9_off", choke=choke)
        sweeps.append(freq)
        figures.update(tank_q(freq, network, code, point))
    for code, vtune in ((7, "0.2"), (0, "1.6")):
        freq, unbiased = swept(folder, f"tanklosstx_c{code}_v{vtune}_off_xfmr")
        check, biased = swept(folder, f"tanklosstx_c{code}_v{vtune}_on_xfmr")
        sweeps.append(freq)
        if not np.array_equal(check, freq):
            raise measure.MeasureError("the sweeps differ")
        figures.update(startup(freq, unbiased, biased, np.zeros_like(unbiased), f"code{code}_v{vtune.replace('.', '')}"))
    if not (np.array_equal(sweeps[0], sweeps[1]) and np.array_equal(sweeps[2], sweeps[3])):
        raise measure.MeasureError("the sweeps differ")
    figures.update(varpath(folder, point, choke))
    return figures


def varpath(folder, point=2.44e9, choke=1e-6):
    """Series resistance of the varactor path between VARP and VARN, from the core's and from the
    same devices alone. The devices' own loss is taken off as the core's extra capacitance
    dilutes it: a series r across c, shunted to a total C at the port, reads r (c / C)^2 there."""
    found = {}
    for name in ("core", "devices"):
        freq, admittance = swept(folder, "varpath", f"z{name}", choke)
        value = measure.at(freq, admittance, point)
        capacitance = value.imag / (2 * np.pi * point)
        if capacitance <= 0:
            raise measure.MeasureError(f"the {name} read {capacitance * 1e12:.3f} pF")
        found[name] = ((1 / value).real, capacitance)
    (r_core, c_core), (r_devices, c_devices) = found["core"], found["devices"]
    return {
        "r_core_ohm": r_core,
        "r_devices_ohm": r_devices,
        "c_core_pf": c_core * 1e12,
        "c_devices_pf": c_devices * 1e12,
        "path_ohm": r_core - r_devices * (c_devices / c_core) ** 2,
    }


POSTS["tankloss"] = tankloss
POSTS["tankloss_tx"] = tankloss_tx


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: python3 -m kinvo.benches {{{'|'.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        measure.print_figures(POSTS[argv[1]](folder))
    except measure.MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"measure error: {error} is not set; the posts run under signoff", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
