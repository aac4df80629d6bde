"""Writes doc/wake.png, a wake-up of the whole macro: EN, tank envelope, DET and READY.

Generated file: rerun with `make doc/wake.png`, which reads the wake bench's run at tt.
usage: plot_wake.py RUN_FOLDER PNG
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kinvo import measure  # noqa: E402


def envelope(time, signal, window=2e-9):
    """Peak of |signal| over consecutive windows, for a readable envelope."""
    edges = np.arange(time[0], time[-1], window)
    index = np.searchsorted(time, edges)
    peaks = [np.max(np.abs(signal[a:b])) if b > a else 0.0 for a, b in zip(index[:-1], index[1:])]
    return edges[:-1] + window / 2, np.array(peaks)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs = sorted(Path(argv[1]).glob("wake_code*.dat"))
    if not runs:
        print(f"no wake_code*.dat in {argv[1]}", file=sys.stderr)
        return 1
    data = measure.load(runs[-1])
    time = data["time"]
    shown = time <= 400e-9
    vdd = float(np.max(data["v(en)"]))

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    t_ns = time[shown] * 1e9
    axes[0].plot(t_ns, data["v(en)"][shown], color="black")
    axes[0].set_ylabel("EN (V)")
    centre, peak = envelope(time[shown], data["v(tankp)"][shown] - data["v(tankn)"][shown])
    axes[1].plot(centre * 1e9, peak / 2, color="tab:blue")
    axes[1].set_ylabel("tank (V)")
    axes[2].plot(t_ns, data["v(xdut.det)"][shown], color="tab:orange")
    axes[2].set_ylabel("DET (V)")
    axes[3].plot(t_ns, data["v(ready)"][shown], color="tab:green")
    axes[3].set_ylabel("READY (V)")
    axes[3].set_xlabel("time (ns)")
    for axis in (axes[0], axes[2], axes[3]):
        axis.set_ylim(-0.1 * vdd, 1.15 * vdd)
    axes[1].set_ylim(bottom=0)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("wake-up at tt, single-ended tank amplitude", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
