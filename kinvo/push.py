import sys

from kinvo import measure
from kinvo import deck
from kinvo.deck import command_main, on_variant, run
from kinvo.search import STEP, params, searched

def push(corner, stop=60e-9, settle=20e-9):
    """Pushing between two settled states, one run at each supply.

    Each run starts from the operating point at its supply, so the bias and
    the off-plate dividers start settled, and a kick starts the tank. The
    change of each run's frequency over its last settle seconds is printed.
    A third run at the stepped supply moves VVARB by the design's VVARB tracking of the step,
    as a bias source with finite supply rejection would, and shares the run
    at nominal supply with the first figure.
    """
    step = 0.1 if corner.vdd + 0.1 <= 1.98 + 1e-9 else -0.1
    after = corner.vdd + step
    track = deck.DESIGN.vvarb_track
    runs = (("before", corner.vdd, 0.0), ("after", after, 0.0), ("tracked", after, track * step))

    def transient(code, kicked):
        # the search's kicked run at this code is the run at nominal supply
        todo = [run for run in runs if run[0] != "before" or code not in kicked]
        body = "\n".join([params(code), f".include {deck.DESIGN.bench('kicked_on')}"])
        control = ["set wr_singlescale", "set wr_vecnames", "save v(tankp) v(tankn)"]
        for name, vdda, offset in todo:
            control += [
                f"alterparam dvarb = {offset}",
                "reset",
                f"alter vdda dc = {vdda}",
                f"tran 1p {stop} 0 {STEP}",
                "let vdiff = v(tankp) - v(tankn)",
                f"wrdata push_code{code}_{name}.dat vdiff",
            ]
        folder = run(corner, f"push_code{code}", body, "\n".join(control))
        found, drift = {}, {}
        if code in kicked:
            found["before"], drift["before"] = kicked[code]["freq"], kicked[code]["drift"]
        for name, *_ in todo:
            data = measure.load(folder / f"push_code{code}_{name}.dat")
            found[name], drift[name] = measure.settled_frequency(data["time"], data["vdiff"], settle)
        figures = {
            "push_mhz_v": measure.pushing(found["before"], found["after"], corner.vdd, after),
            "push_varb_mhz_v": measure.pushing(found["before"], found["tracked"], corner.vdd, after),
            "vdda_after_v": after,
            "vvarb_track": track,
        }
        for name, *_ in runs:
            figures[f"f_{name}_mhz"] = found[name] * 1e-6
            figures[f"drift_{name}_mhz"] = drift[name] * 1e-6
        return figures, found["before"]

    return searched(corner, transient)


BENCHES = {"push": push, "push_tx": on_variant(push)}

if __name__ == "__main__":
    sys.exit(command_main(BENCHES, sys.argv))
