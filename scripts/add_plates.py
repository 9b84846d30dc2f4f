"""Add the substrate capacitance of each MIM's plates to a cell's schematic.

    python3 scripts/add_plates.py SCHEMATIC.spice OUT.spice EXTRACTION.spice...

Each extraction is Magic's netlist of one lone kit MIM whose ports are its two plates and
the substrate. The kit's MIM model has no capacitance to the substrate.
"""

import sys
from collections import defaultdict

from merge_extraction import farads, read_lines

MIM = "sky130_fd_pr__cap_mim_m3_1"


def fail(message):
    sys.exit(f"add_plates: {message}")


def mim_size(words, where):
    params = dict(word.split("=", 1) for word in words[4:] if "=" in word)
    try:
        return (float(params["w"]), float(params["l"])), float(params.get("m", "1"))
    except (KeyError, ValueError):
        fail(f"{where}: a MIM with no readable w and l: {' '.join(words)}")


def read_plates(path):
    """The MIM size and the capacitance of its top and bottom plates to the substrate."""
    ports = mim = None
    caps = defaultdict(float)
    for number, line in read_lines(path, fail):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt" and ports is None:
            ports = words[2:]
        elif head == ".ends" and ports is not None:
            break
        elif ports is None:
            fail(f"{where}: a line outside the subcircuit: {line}")
        elif head.startswith("x") and mim is None and len(words) > 3 and words[3] == MIM:
            mim = words[1:3], mim_size(words, where)
        elif head.startswith("c") and len(words) == 4:
            caps[frozenset(words[1:3])] += farads(words[3], where, fail)
        else:
            fail(f"{where}: not a lone MIM's extraction: {line}")
    else:
        fail(f"{path} holds no whole .subckt")
    if mim is None:
        fail(f"{path} holds no {MIM}")
    (top, bottom), (size, count) = mim
    substrate = [net for net in ports if net not in (top, bottom)]
    if count != 1 or len(substrate) != 1:
        fail(f"{path}: not a lone MIM with its plates and the substrate as ports {ports}")
    plates = []
    for net in (top, bottom):
        value = caps[frozenset((net, substrate[0]))]
        if value <= 0:
            fail(f"{path}: no capacitance from {net} to {substrate[0]}")
        plates.append(value)
    return size, plates, substrate[0]


def main(argv):
    if len(argv) < 3:
        fail("usage: add_plates.py SCHEMATIC.spice OUT.spice EXTRACTION.spice...")
    schematic, target, extractions = argv[0], argv[1], argv[2:]

    # PLATES OF EACH SIZE
    plates = {}
    for path in extractions:
        size, values, substrate = read_plates(path)
        if size in plates:
            fail(f"two extractions of a {size[0]:g} x {size[1]:g} um MIM")
        plates[size] = values
        print(f"{size[0]:g} x {size[1]:g} um MIM: top {values[0] * 1e15:.4g} fF, "
              f"bottom {values[1] * 1e15:.4g} fF to {substrate}")

    # SCHEMATIC
    start = end = None
    names = set()
    added = []
    for number, line in read_lines(schematic, fail):
        words = line.split()
        head = words[0].lower()
        where = f"{schematic}:{number}"
        if head == ".subckt":
            if start is not None:
                fail(f"{where}: a subcircuit inside {name}")
            start, name, ports = number, words[1], [word.lower() for word in words[2:]]
        elif head == ".ends" and start is not None:
            end = number
            break
        elif start is not None:
            names.add(head)
            if MIM in words[1:]:
                if len(words) < 4 or words[3] != MIM:
                    fail(f"{where}: a MIM without its two plates: {line}")
                size, count = mim_size(words, where)
                if size not in plates:
                    fail(f"{where}: no extraction of a {size[0]:g} x {size[1]:g} um MIM")
                for plate, net, value in zip(("top", "bottom"), words[1:3], plates[size]):
                    added.append((f"c{head.removeprefix('x')}_{plate}", net, value * count))
    if end is None:
        fail(f"{schematic} holds no whole .subckt")
    if "vss" not in ports:
        fail(f"{name} has no vss port")
    for capacitor, _, _ in added:
        if capacitor in names:
            fail(f"{name} already holds a device named {capacitor}")

    # OUTPUT
    lines = open(schematic).read().splitlines()
    header = [f"* {name} with the substrate capacitance of its MIM plates, scaled by the kit's",
              "* field-oxide corner parameter",
              f"* Written by scripts/add_plates.py from {schematic} and the MIM",
              "* extractions below; do not edit."] + [f"*   {path}" for path in extractions]
    body = lines[start - 1:end - 1]
    while not body[-1].strip():
        body.pop()
    body += ["", "* MIM PLATES"]
    body += [f"{capacitor} {net} vss {{{value * 1e15:.7g}e-15*sw_fox_cap}}"
             for capacitor, net, value in added]
    with open(target, "w") as out:
        out.write("\n".join(header + body + [lines[end - 1]]) + "\n")
    print(f"{name}: {len(added) // 2} MIMs, {len(added)} plate capacitors")


if __name__ == "__main__":
    main(sys.argv[1:])
