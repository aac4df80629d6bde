import sys

import numpy as np

from kinvo import measure
from kinvo import deck
from kinvo.deck import command_main, on_variant, run, tran_until
from kinvo.search import STEP, params, searched, seed

# CLK_REF's first rising edge against EN. EN just after an edge waits almost a
# whole reference period for the gated clock and the reset synchroniser, the
# phase that costs the most; the rows run it. EN just before an edge is the
# quickest phase.
CLOCK_LEAD = {"after": -0.2e-9, "before": 1e-9}
PERIOD = 31.25e-9

# the tank noise seed ends 150 ns after EN, more than twice the longest start-up to 90% of the
# swing at the sign-off corners (65 ns at ss_hot in the amp bench)
SEED_WINDOW = 150e-9


def wake(corner, phase="after", tail=150e-9, limit=700e-9):
    """Enable to READY on the whole macro.

    The frequency at READY is held against the end of the run, 150 ns past
    READY, and against the settled frequency of the search's kicked run at
    the same code, which starts with every bias at its operating point, so
    that a slow settling of the frequency is seen. The error is the larger of
    the two.
    """
    half = corner.vdd / 2
    t_enable = 10e-9

    def transient(code, kicked):
        body = "\n".join([
            params(code),
            "vddd vddd 0 {vdd}",
            f"ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 100e-12} {{vdd}})",
            "ren en_src en 50",
            f"vclk clk_src 0 pulse(0 {{vdd}} {t_enable + CLOCK_LEAD[phase]} 100p 100p 15.525n {PERIOD})",
            "rclk clk_src clk_ref 50",
            "cready ready 0 10f",
            "ctimeout timeout 0 10f",
            seed(corner, stop=t_enable + SEED_WINDOW),
            deck.DESIGN.top,
        ])
        control = f"""
set wr_singlescale
set wr_vecnames
save v(ckp) v(en) v(ready) v(timeout) v(tankp) v(tankn) v(xdut.det) i(vmeas_vdda) i(vmeas_ibias)
{tran_until(f"v(ready) > {half}", limit, tail, STEP, "tready")}
wrdata wake_code{code}.dat v(ckp) v(en) v(ready) v(timeout) v(tankp) v(tankn) v(xdut.det) i(vmeas_vdda) i(vmeas_ibias)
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

        # READY's edge of CLK_REF, and the tank's frequency cycle by cycle after it
        t_en = measure.edge(time, data["v(en)"], half)
        t_ready_edge = t_en + figures["t_ready_ns"] * 1e-9
        first_rise = t_enable + CLOCK_LEAD[phase] + 50e-12
        figures["ready_edge"] = measure.clock_edge(first_rise, PERIOD, t_en, t_ready_edge)
        tank = data["v(tankp)"] - data["v(tankn)"]
        f_tank = measure.frequency_before(time, tank, time[-1])
        figures["f_excursion_pct"] = measure.excursion(time, tank, t_ready_edge, f_tank)
        return figures, figures["fout_mhz"] * 1e6

    figures = searched(corner, transient)
    settled = figures["f_settled_mhz"]
    figures["f_err_final_pct"] = figures["f_err_pct"]
    figures["f_err_settled_pct"] = abs(figures["f_ready_mhz"] - settled) / settled * 100
    figures["f_err_pct"] = max(figures["f_err_final_pct"], figures["f_err_settled_pct"])
    return figures


BENCHES = {"wake": wake, "phase": lambda corner: wake(corner, phase="before"), "wake_tx": on_variant(wake)}

if __name__ == "__main__":
    sys.exit(command_main(BENCHES, sys.argv))
