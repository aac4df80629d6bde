import sys

from kinvo import measure
from kinvo.deck import command_main, run
from kinvo.search import STEP, analog, params, searched

# the rejection of VDDA that VVARB's source must reach
VVARB_TRACK = 0.2


def push(corner, track=0.0, settle=300e-9, start=600e-9):
    """Pushing between two settled states of one run.

    The supply steps once the bias and the off-plate dividers have settled,
    and the second frequency is read well after the step. The drift over the
    same interval before the step is printed beside it. With track, VVARB
    follows the supply step by that ratio, as a bias source with finite
    supply rejection would.
    """
    step = 0.1 if corner.vdd + 0.1 <= 1.98 + 1e-9 else -0.1
    after = corner.vdd + step
    t_step = start

    def transient(code):
        stop = t_step + settle
        body = "\n".join([params(code, tpush=t_step, dpush=step), analog(corner)])
        control = f"""
alterparam track={track}
reset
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
            "vvarb_track": track,
        }
        return figures, f_before

    return searched(corner, transient)


BENCHES = {"push": push, "varb": lambda corner: push(corner, track=VVARB_TRACK)}

if __name__ == "__main__":
    sys.exit(command_main(BENCHES, sys.argv))
