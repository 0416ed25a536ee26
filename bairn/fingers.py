"""Join the fingers of each drawn transistor in an extracted netlist.

Magic extracts every finger of a multi-finger device as a device of its
own, so the drawn core simulates with about three times the transistors of
its schematic and takes about three times the CPU. This script joins the
fingers that share every terminal, the model, the length and the finger
width into one device with ng fingers, the total width, and the summed
diffusion areas and perimeters of each side, as the kit's model takes them.
Every other line (capacitors, resistors, the floating-net resistors) is
copied unchanged, so the netlist keeps all of the extracted capacitance.

usage: python3 -m bairn.fingers EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MergeError(f"can't read the value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_device(line):
    """A transistor line as (name, nets, model, parameters), or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0].lower() != "x" or fields[5].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unparsed field {field!r} in: {line}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """Give the merged lines and the device counts before and after."""
    lines = join_continuations(lines)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if "ng" in parameters and number(parameters["ng"]) != 1:
            raise MergeError(f"{name} already has ng={parameters['ng']}")
        if "m" in parameters and number(parameters["m"]) != 1:
            raise MergeError(f"{name} has m={parameters['m']}")

        # A finger drawn the other way round has its drain and source swapped
        first, second = sorted((drain, source))
        swapped = (first, second) != (drain, source)
        key = (model.lower(), first, gate, second, bulk, parameters["l"], parameters["w"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, swapped, parameters))

    merged = []
    count = 0
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, first, gate, second, bulk, length, width = item
        fingers = groups[item]
        area = {"first": 0.0, "second": 0.0}
        perimeter = {"first": 0.0, "second": 0.0}
        for name, swapped, parameters in fingers:
            drain_side, source_side = ("second", "first") if swapped else ("first", "second")
            area[drain_side] += number(parameters.get("ad", "0"))
            area[source_side] += number(parameters.get("as", "0"))
            perimeter[drain_side] += number(parameters.get("pd", "0"))
            perimeter[source_side] += number(parameters.get("ps", "0"))
        rest = {k: v for k, v in fingers[0][2].items()
                if k not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m")}
        total = number(width) * len(fingers)
        name = fingers[0][0]
        line = (f"{name} {first} {gate} {second} {bulk} {model} "
                f"ad={area['first']:.6g} pd={perimeter['first']:.6g} "
                f"as={area['second']:.6g} ps={perimeter['second']:.6g} "
                f"w={total:.6g} l={length} ng={len(fingers)}")
        line += "".join(f" {k}={v}" for k, v in rest.items())
        merged.append(line)
        count += 1
    before = sum(len(f) for f in groups.values())
    return merged, before, count


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        lines = source.read_text().splitlines()
        merged, before, after = merge(lines)
    except (OSError, MergeError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"fingers: {source} holds no transistor", file=sys.stderr)
        return 1
    header = (f"* Generated by bairn/fingers.py from {source.name}: "
              f"{before} extracted fingers joined into {after} devices\n")
    target.write_text(header + "\n".join(merged) + "\n")
    print(f"fingers: {before} fingers joined into {after} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
