import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kotlane.tuning import TuningError, read_table


def plot(table, png):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, (vc, delay) in sorted(table.items()):
        axes.plot(vc, delay, marker="o", markersize=3, label=f"band {band}")
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("cell delay (ps)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kotlane.plot_tuning TABLE PNG", file=sys.stderr)
        return 2
    try:
        table = read_table(argv[0])
    except TuningError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    plot(table, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
