import os
import re
import subprocess
from pathlib import Path

from kotlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


# DECK FROM A TEMPLATE

def set_params(text, values, deck_name):
    """Replace each '.param NAME=0' line of the template by its value."""
    for name, value in values.items():
        line = f".param {name}=0\n"
        if text.count(line) != 1:
            raise MeasureError(f"{deck_name}: no single '.param {name}=0' to set")
        text = text.replace(line, f".param {name}={value}\n")
    return text


def write_run_deck(run_dir, name, text, includes, deck_name):
    """Write the deck with its block includes made absolute and the kit read after its title.

    The netlist carries only the kit cells that the blocks use, so the bench's own drivers
    and loads come from the kit's library, read after the netlist so that its copies of
    shared cells stand.
    """
    text, count = re.subn(r"^\.include (spice/\S+)$", lambda m: f".include {ROOT / m.group(1)}", text, flags=re.M)
    if count != includes:
        raise MeasureError(f"{deck_name}: expected {includes} block includes, found {count}")
    title, body = text.split("\n", 1)

    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise MeasureError(f"kit cell library not found: {library}")
    kit = "".join(f".include {path}\n" for path in
                  (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], library))
    deck = Path(run_dir) / name
    deck.write_text(f"{title}\n{kit}{body}")
    return deck


# NGSPICE

def simulate(run_dir, deck, log):
    """Run ngspice in batch; any error line or a non-zero exit is a failed simulation."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    (Path(run_dir) / log).write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"^\s*(Error|error)\b", line)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed (exit {result.returncode}): {errors[:3]}")
