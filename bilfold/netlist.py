"""Parallel MOS units of an extracted netlist merged into one device each.

Magic writes every unit of an array as its own transistor, so the extracted folder holds 248
devices where its schematic holds 74 instances, and device evaluation is most of a transient's
time. Units whose four terminals, model and sizes agree are one device with m equal to their
count, and their junction areas and perimeters are summed onto the nets that they touch. The
kit scales a device's mismatch by 1/sqrt(m w l), so the merged device draws the spread of the
units' sum, and the capacitance lines are kept as they are.

usage: python3 -m bilfold.netlist EXTRACTED MERGED"""

import sys
from pathlib import Path

from bilfold.measure import RecordError, spice_number

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")



def joined_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos(line):
    """Name, drain, gate, source, bulk, model and parameters of a kit MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise RecordError(f"unparsed parameter {word!r} in: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge_parallel(text):
    """The netlist with each group of parallel MOS units written as one device."""
    groups = {}
    order = []
    for index, line in enumerate(joined_lines(text)):
        device = mos(line)
        if device is None:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        sizes = tuple(sorted((key, text) for key, text in parameters.items() if key not in JUNCTIONS + ("m",)))
        first, second = sorted((drain, source))
        key = (first, second, gate, bulk, model, sizes)
        count = spice_number(parameters.get("m", "1"))
        areas = {key_name: spice_number(parameters.get(key_name, "0")) * count for key_name in JUNCTIONS}
        if drain != first:
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        if key not in groups:
            groups[key] = {"name": name, "count": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        group["count"] += count
        for key_name in JUNCTIONS:
            group[key_name] += areas[key_name]

    lines = []
    for item in order:
        if isinstance(item, str):
            lines.append(item)
            continue
        first, second, gate, bulk, model, sizes = item
        group = groups[item]
        count = group["count"]
        junctions = " ".join(f"{key_name}={group[key_name] / count:.6g}" for key_name in JUNCTIONS)
        others = " ".join(f"{key_name}={text}" for key_name, text in sizes)
        lines.append(f"{group['name']} {first} {gate} {second} {bulk} {model} {junctions} {others} m={count:g}")
    return "\n".join(lines) + "\n"


def device_count(text):
    return sum(1 for line in joined_lines(text) if mos(line) is not None)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise RecordError(f"{source}: missing")
        text = source.read_text()
        if device_count(text) == 0:
            raise RecordError(f"{source}: no kit MOS device")
        merged = merge_parallel(text)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = f"* {source.name} with parallel MOS units merged, written by python3 -m bilfold.netlist\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + merged)
    print(f"{source}: {device_count(text)} MOS devices, {device_count(merged)} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
