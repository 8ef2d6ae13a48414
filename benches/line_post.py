import os
import sys
from pathlib import Path

from kotlane.tuning import TuningError, figures, inner_figures, read_table, read_window


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("line_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        table = read_table(Path(folder) / "line_table.txt")
        result = figures(table)
        result.update(inner_figures(table, read_window(Path(folder) / "line_window.txt")))
    except TuningError as error:
        print(f"line_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if name.endswith("_band"):
            print(f"{name} = {value:d}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
