import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def plot(table, png, title="Transistor loop, 600 MHz, tt"):
    data = np.loadtxt(table, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise ValueError(f"{table}: expected columns cycle time error vc")
    cycle, error, vc = data[:, 0], data[:, 2] * 1e12, data[:, 3]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(cycle, error, lw=1)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("D - T (ps)")
    top.set_title(title, fontsize=10)
    bottom.plot(cycle, vc, lw=1, color="tab:red")
    bottom.set_ylabel("vc (V)")
    bottom.set_xlabel("cycle after release")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m kotlane.plot_lock TABLE PNG")
    plot(sys.argv[1], sys.argv[2])
