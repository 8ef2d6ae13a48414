import os
import re
import resource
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


def netlist_blocks(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I)}


def write_run_deck(run_dir, name, text, includes, deck_name, netlist=True):
    """Write the deck with its block includes made absolute and the kit read after its title.

    A block that the sign-off netlist already defines (a drawn block's extracted view)
    is taken from there, and the deck's include of its schematic is dropped. Without the
    netlist every block is read from its schematic. The netlist carries only the kit
    cells that the blocks use, so the bench's own drivers and loads come from the kit's
    library, read after the netlist so that its copies of shared cells stand.
    """
    sources = [Path(os.environ["SIGNOFF_HEADER"])]
    supplied = set()
    if netlist:
        sources.append(Path(os.environ["SIGNOFF_NETLIST"]))
        if not sources[-1].is_file():
            raise MeasureError(f"sign-off netlist not found: {sources[-1]}")
        supplied = netlist_blocks(sources[-1].read_text())

    def include(match):
        block = Path(match.group(1))
        if block.stem.lower() in supplied:
            return f"* {block.stem} from the sign-off netlist"
        return f".include {ROOT / block}"

    text, count = re.subn(r"^\.include (spice/\S+)$", include, text, flags=re.M)
    if count != includes:
        raise MeasureError(f"{deck_name}: expected {includes} block includes, found {count}")
    title, body = text.split("\n", 1)

    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise MeasureError(f"kit cell library not found: {library}")
    kit = "".join(f".include {path}\n" for path in (*sources, library))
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


def cpu_seconds():
    """User and system time of this process and of every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
