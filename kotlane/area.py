"""Area estimate of the blocks that are not drawn, scaled by the drawn line's own packing."""
import argparse
import os
import re
import sys
from pathlib import Path

from kotlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CELL_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

# FOOTPRINTS
# A MOSFET takes its gate and its source and drain diffusion, a resistor its body. A MIM
# capacitor lies on metal above the devices, as in the drawn line, so it counts apart with
# its plate grown by MIM_MARGIN on each side, and a block takes the larger of the two.
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_")
RESISTOR = re.compile(r"^sky130_fd_pr__res_")
CAPACITOR = re.compile(r"^sky130_fd_pr__cap_mim_")
KIT_CELL = re.compile(r"^sky130_fd_sc_hd__\w+$")
MIM_MARGIN = 1.0          # um


def read_subckts(texts):
    """Subcircuit bodies by name, each a list of element lines with continuations joined."""
    blocks = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split("$", 1)[0].rstrip()
            if raw.startswith("+"):
                if not lines:
                    raise MeasureError(f"continuation line with nothing before it: {raw!r}")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if name is not None:
                    raise MeasureError(f".subckt {fields[1]} inside .subckt {name}")
                name = fields[1]
                blocks[name] = []
            elif keyword == ".ends":
                if name is None:
                    raise MeasureError(".ends without .subckt")
                name = None
            elif name is not None and keyword[0] == "x":
                blocks[name].append(fields)
        if name is not None:
            raise MeasureError(f".subckt {name} has no .ends")
    return blocks


def cell_sizes(lef_text):
    """Width times height in um2 of every kit cell in a LEF."""
    sizes = {}
    for match in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", lef_text, flags=re.M | re.S):
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(2), flags=re.M)
        if size:
            sizes[match.group(1)] = float(size.group(1)) * float(size.group(2))
    if not sizes:
        raise MeasureError("no cell size in the LEF")
    return sizes


def parameters(fields, line):
    values = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise MeasureError(f"parameter {field} is not a number in {line!r}") from None
    return values


def device_um2(model, values, line):
    """Footprint of one kit device in um2, as (under the metal, MIM plate)."""
    def need(*keys):
        missing = [key for key in keys if key not in values]
        if missing:
            raise MeasureError(f"{model} without {', '.join(missing)} in {line!r}")
        return [values[key] for key in keys]

    if MOSFET.match(model):
        width, length = need("w", "l")
        diffusion = values.get("ad", 0.0) + values.get("as", 0.0)
        return values.get("m", 1.0) * (width * length + diffusion), 0.0
    if RESISTOR.match(model):
        width, length = need("w", "l")
        return values.get("m", 1.0) * width * length, 0.0
    if CAPACITOR.match(model):
        width, length = need("w", "l")
        return 0.0, values.get("m", 1.0) * (width + 2 * MIM_MARGIN) * (length + 2 * MIM_MARGIN)
    raise MeasureError(f"no footprint rule for {model} in {line!r}")


def block_um2(name, blocks, sizes, done=None):
    """Summed footprint of a block's devices and kit cells, its sub-blocks included, as
    (under the metal, MIM plates)."""
    done = {} if done is None else done
    if name in done:
        return done[name]
    if name not in blocks:
        raise MeasureError(f"no .subckt {name}")
    devices, plates = 0.0, 0.0
    for fields in blocks[name]:
        line = " ".join(fields)
        positional = [field for field in fields[1:] if "=" not in field]
        if not positional:
            raise MeasureError(f"instance without a model: {line!r}")
        model = positional[-1]
        if KIT_CELL.match(model):
            if model not in sizes:
                raise MeasureError(f"{model} is not in the cell LEF")
            devices += sizes[model]
            continue
        if model.startswith("sky130_fd_pr__"):
            under, plate = device_um2(model, parameters(fields, line), line)
        else:
            under, plate = block_um2(model, blocks, sizes, done)
        devices += under
        plates += plate
    done[name] = (devices, plates)
    return done[name]


def estimate(blocks, sizes, top, drawn, drawn_um2):
    """Packing factor, and the area of the instances of the top that are not drawn by
    model: the drawn block's ratio of area to device footprint times each block's own
    footprint, or its MIM plates where they are larger."""
    if drawn not in blocks or top not in blocks:
        raise MeasureError(f"no .subckt {drawn if drawn not in blocks else top}")
    packing = drawn_um2 / block_um2(drawn, blocks, sizes)[0]
    if not packing > 0:
        raise MeasureError(f"drawn area {drawn_um2} gives no packing factor")
    counts = {}
    for fields in blocks[top]:
        positional = [field for field in fields[1:] if "=" not in field]
        model = positional[-1]
        if model != drawn:
            counts[model] = counts.get(model, 0) + 1
    areas = {}
    for model, count in counts.items():
        devices, plates = (sizes[model], 0.0) if KIT_CELL.match(model) else block_um2(model, blocks, sizes)
        areas[model] = count * max(packing * devices, plates)
    return packing, areas


def main(argv=None):
    parser = argparse.ArgumentParser(description="area estimate of the analog blocks that are not drawn")
    parser.add_argument("drawn_um2", type=float, help="area of the drawn line from LVS, um2")
    parser.add_argument("--top", default="kotlane")
    parser.add_argument("--drawn", default="vcdl")
    args = parser.parse_args(argv)
    texts = [path.read_text() for path in sorted((ROOT / "spice").glob("*.spice"))]
    lef = Path(os.environ["PDK_ROOT"]) / CELL_LEF
    packing, areas = estimate(read_subckts(texts), cell_sizes(lef.read_text()), args.top, args.drawn, args.drawn_um2)
    print(f"packing = {packing:.3f}")
    for model, area in sorted(areas.items(), key=lambda item: -item[1]):
        print(f"{model}_um2 = {area:.0f}")
    print(f"estimated_um2 = {sum(areas.values()):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, KeyError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
