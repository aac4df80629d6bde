"""Post-processing of each bench's wrdata output, one function a bench."""

import os

from kinvo import measure


def _read(folder, name):
    return measure.load(os.path.join(folder, name))


POSTS = {}


def tune(folder):
    low, high = [], []
    for code in range(8):
        bits = f"{code:03b}"
        for vtune, found in (("0.2", low), ("1.6", high)):
            data = _read(folder, f"tune_v{vtune}_c{bits}.dat")
            time = data["time"]
            found.append(measure.frequency(time, data["vdiff"], time[-1] - 12e-9))
    figures = measure.tuning(low, high)
    for code in range(8):
        figures[f"f_code{code}_v02_mhz"] = low[code] * 1e-6
        figures[f"f_code{code}_v16_mhz"] = high[code] * 1e-6
    return figures


POSTS["tune"] = tune
