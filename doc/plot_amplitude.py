"""This script generated doc/amplitude.png, the model's single-ended amplitude of every code over
VTUNE at one corner, from the model bench's CSV, with the transistors' amplitude from the amp
bench's run at the same corner (codes 0 and 7 at VTUNE 0.2 and 1.6 V).

usage: python3 doc/plot_amplitude.py OUTPUT CSV AMP_RUN_FOLDER
"""

import csv
import sys
from collections import defaultdict

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kinvo import measure  # noqa: E402

AMPLITUDE_ROW_V = 0.4


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    curves = defaultdict(lambda: ([], []))
    with open(argv[2], newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"{argv[2]}: no rows", file=sys.stderr)
        return 1
    corner = rows[0]["corner"]
    for row in rows:
        vtune, amp = curves[int(row["code"])]
        vtune.append(float(row["vtune_v"]))
        amp.append(float(row["amp_v"]))
    if sorted(curves) != list(range(8)):
        print(f"{argv[2]} does not hold the eight codes", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code, (vtune, amp) in sorted(curves.items()):
        axis.plot(vtune, amp, label=f"code {code}")

    # transistor cases of the amp bench, each its last 20 ns
    for bit, code in ((0, 0), (1, 7)):
        for vtune in (0.2, 1.6):
            data = measure.load(Path(argv[3]) / f"amp_b{bit}_v{vtune}.dat")
            time = data["time"]
            amp = measure.amplitude(time, data["v(tankp)"], time[-1] - 20e-9, time[-1])
            axis.plot([vtune], [amp], marker="o", color="black", markersize=4)
    axis.plot([], [], marker="o", color="black", linestyle="none", markersize=4, label="transistors")

    axis.axhline(AMPLITUDE_ROW_V, color="black", linewidth=0.8, linestyle="--")
    axis.axvspan(0.2, 1.6, color="0.93", zorder=0)
    axis.set_xlabel("VTUNE (V)")
    axis.set_ylabel("single-ended amplitude (V)")
    axis.set_ylim(bottom=0)
    axis.set_title(f"model and extracted core at {corner}, tuning range shaded, 0.4 V row dashed", fontsize=9)
    axis.legend(fontsize=7, ncol=4)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
