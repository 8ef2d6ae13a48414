import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kotlane.measure import MeasureError


def read_phase_noise(path):
    """Frequency and L(f) of each column of the budget's phase noise CSV, by source name."""
    try:
        with open(path) as source:
            lines = [line.strip() for line in source if line.strip() and not line.startswith("#")]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two frequencies")
    names = lines[0].split(",")
    if names[0] != "frequency_hz" or len(names) < 2 or not all(name.endswith("_dbc_hz") for name in names[1:]):
        raise MeasureError(f"{path}: the header is not frequency_hz and *_dbc_hz columns")
    try:
        rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: rows do not match the header or hold a value that is not finite")
    return rows[:, 0], {name[: -len("_dbc_hz")]: rows[:, k] for k, name in enumerate(names) if k}


def plot(frequency, columns, png, corner="tt"):
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    for name, values in columns.items():
        if name == "total":
            axes.semilogx(frequency, values, color="black", lw=2, label="total")
        else:
            axes.semilogx(frequency, values, lw=1, label=name.replace("_", " "))
    top = max(float(np.max(values)) for values in columns.values())
    axes.set_ylim(top - 80, top + 5)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise added at tap8, 600 MHz, {corner}: estimate from kicked-line "
                   "sensitivities and device noise", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kotlane.plot_noise PHASE_NOISE_CSV PNG", file=sys.stderr)
        return 2
    try:
        frequency, columns = read_phase_noise(argv[0])
    except MeasureError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    if "total" not in columns:
        print(f"plot_noise: {argv[0]}: no total column", file=sys.stderr)
        return 1
    plot(frequency, columns, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
