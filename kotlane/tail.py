import csv
import math
import re
import sys
from pathlib import Path


class TailError(ValueError):
    pass


def read_samples(path, row):
    """{corner: [values]} of a row's mismatch samples in a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TailError(f"{path}: no such file")
    samples = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TailError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, 2):
            if record["row"] != row:
                continue
            match = re.fullmatch(r"(\S+) sample (\d+)", record["where"] or "")
            if not match:
                raise TailError(f"{path}: line {number} is not a sample: {record['where']!r}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TailError(f"{path}: line {number} has no value") from None
            if not math.isfinite(value):
                raise TailError(f"{path}: line {number} holds {value}")
            samples.setdefault(match.group(1), []).append(value)
    if not samples:
        raise TailError(f"{path}: no samples of {row}")
    return samples


def summary(values, limits):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    result = {"samples": count, "mean": mean, "sigma": sigma, "worst": max(values)}
    for limit in limits:
        result[f"over_{limit:g}"] = sum(value > limit for value in values)
    return result


def main(argv):
    if len(argv) < 3:
        print("usage: tail.py VALUES_CSV ROW LIMIT...", file=sys.stderr)
        return 2
    try:
        samples = read_samples(argv[0], argv[1])
        limits = [float(limit) for limit in argv[2:]]
    except (TailError, ValueError) as error:
        print(f"tail: {error}", file=sys.stderr)
        return 1
    for corner, values in sorted(samples.items()):
        figures = summary(values, limits)
        print(f"{argv[1]} {corner}: " + ", ".join(
            f"{name} {value:.3f}" if isinstance(value, float) else f"{name} {value}"
            for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
