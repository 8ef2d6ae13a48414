import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read(table, columns):
    data = np.loadtxt(table, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(columns):
        raise ValueError(f"{table}: expected columns {' '.join(columns)}")
    return {name: data[:, k] for k, name in enumerate(columns)}


def plot(settle_table, hold_table, png, corner="tt"):
    settle = read(settle_table, ["cycle", "time", "error", "vc"])
    hold = read(hold_table, ["cycle", "n0", "error", "seen", "vc", "vc_step"])

    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(8, 4), dpi=100)
    for column, (data, title) in enumerate([
            (settle, f"Model with the logic, preset start, 600 MHz, {corner}"),
            (hold, f"Transistors from lock, 100 ps step, 600 MHz, {corner}")]):
        top, bottom = axes[0, column], axes[1, column]
        top.plot(data["cycle"], data["error"] * 1e12, lw=1)
        top.axhline(0, color="grey", lw=0.5)
        top.set_title(title, fontsize=9)
        bottom.plot(data["cycle"], data["vc"], lw=1, color="tab:red")
        bottom.set_xlabel("cycle")
    axes[0, 0].set_ylabel("D - T (ps)")
    axes[1, 0].set_ylabel("vc (V)")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m kotlane.plot_lock SETTLE_TABLE HOLD_TABLE PNG")
    plot(*sys.argv[1:])
