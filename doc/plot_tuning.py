"""This script generated doc/tuning.png, the model's tuning curves, from the CSVs of the model
bench (make curves).

usage: python3 doc/plot_tuning.py OUTPUT FOLDER...
The folders hold the signoff runs of the model bench at tt, ss_cold, ss_hot and ff_hot.
"""

import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BAND_MHZ = (2380, 2500)


def read(folders):
    curves = {}
    for corner in CORNERS:
        found = sorted(path for folder in folders for path in Path(folder).glob(f"**/tuning_{corner}.csv"))
        if len(found) != 1:
            raise SystemExit(f"{len(found)} files tuning_{corner}.csv under {' '.join(folders)}, one needed")
        by_code = defaultdict(lambda: ([], []))
        with open(found[0], newline="") as handle:
            for row in csv.DictReader(handle):
                vtune, freq = by_code[int(row["code"])]
                vtune.append(float(row["vtune_v"]))
                freq.append(float(row["f_mhz"]))
        if sorted(by_code) != list(range(8)):
            raise SystemExit(f"{found[0]} does not hold the eight codes")
        curves[corner] = by_code
    return curves


def at(curve, vtune):
    points, freqs = curve
    index = min(range(len(points)), key=lambda i: abs(points[i] - vtune))
    if abs(points[index] - vtune) > 1e-6:
        raise SystemExit(f"no point at {vtune} V")
    return freqs[index]


def plot(curves, output):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.axhspan(*BAND_MHZ, color="tab:orange", alpha=0.2, lw=0, zorder=0, label="2.38 to 2.50 GHz")
    for edge in (0.2, 1.6):
        axes.axvline(edge, color="0.5", lw=0.6, ls="--")
    for code, (vtune, freq) in sorted(curves["tt"].items()):
        axes.plot(vtune, freq, lw=1.2, label=f"code {code}" if code in (0, 7) else None,
                  color=plt.cm.viridis(code / 7))

    # band edges, lowest code 7 at 0.2 V and highest code 0 at 1.6 V
    markers = {"tt": "o", "ss_cold": "v", "ss_hot": "s", "ff_hot": "^"}
    for corner, by_code in curves.items():
        axes.plot([0.2, 1.6], [at(by_code[7], 0.2), at(by_code[0], 1.6)], ls="none",
                  marker=markers[corner], mfc="none", mec="black", label=f"edges {corner}")

    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Kinvo model tuning curves, eight codes at tt")
    axes.set_xlim(0, 1.8)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    plot(read(argv[2:]), argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
