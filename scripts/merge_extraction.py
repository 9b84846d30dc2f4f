"""Merge the parallel devices of Magic's flat extraction of one cell.

    python3 scripts/merge_extraction.py MAGIC.spice SCHEMATIC.spice OUT.spice [SCALED.spice]

SCALED is the same netlist with every capacitor scaled by the kit's field-oxide corner
parameter (sw_fox_cap), which Magic's single set of values leaves out.
"""

import sys
from collections import defaultdict

KIT = "sky130_fd_pr__"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def fail(message):
    sys.exit(f"merge_extraction: {message}")


def read_lines(path, fail=fail):
    """The lines of a SPICE file, with continuations joined and comments dropped."""
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"can't read {path}: {error}")
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                fail(f"{path}:{number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    if not lines:
        fail(f"{path} holds no netlist")
    return lines


def subckt_line(path):
    """The name and ports of the first subcircuit in a file."""
    for number, line in read_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 3:
                fail(f"{path}:{number}: a subcircuit with no ports")
            return words[1], words[2:]
    fail(f"{path} holds no .subckt")


def farads(text, where, fail=fail):
    try:
        if text[-1].lower() in UNITS:
            return float(text[:-1]) * UNITS[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        fail(f"{where}: can't read the capacitor value {text!r}")


def merge(path, name, ports):
    """The merged netlist's lines, and the counts before and after."""
    layout_ports = None
    devices = {}             # key -> [kind, line, count], in the order first seen
    caps = defaultdict(float)
    counts = defaultdict(int)  # (kind, "in" or "out" or "dummies") -> devices
    ended = False
    for number, line in read_lines(path):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if layout_ports is not None:
                fail(f"{where}: a second subcircuit; the extraction must be flat")
            layout_ports = words[2:]
        elif head == ".ends":
            ended = True
        elif layout_ports is None or ended:
            fail(f"{where}: a line outside the subcircuit: {line}")
        elif head.startswith("c") and len(words) == 4:
            counts["capacitors", "in"] += 1
            a, b = sorted(words[1:3])
            value = farads(words[3], where)
            if a != b and value != 0:
                caps[a, b] += value
        elif head.startswith("x"):
            kit = [i for i, word in enumerate(words) if word.startswith(KIT)]
            params = words[kit[0] + 1:] if kit else []
            if len(kit) != 1 or not all("=" in word for word in params):
                fail(f"{where}: not a kit device with its parameters: {line}")
            nets, model = words[1:kit[0]], words[kit[0]]
            params = dict(word.split("=", 1) for word in params)
            count = int(params.pop("m", "1"))
            kind = "MOS" if "fet" in model else "MIM" if "cap_mim" in model else "other"
            counts[kind, "in"] += count
            if len(nets) != {"MOS": 4, "MIM": 2}.get(kind, len(nets)):
                fail(f"{where}: {len(nets)} terminals on a {model}: {line}")
            # junctions stay exact: Magic may put a shared diffusion on one device of a set
            if kind == "MOS":
                d, g, s, b = nets
                if d == g == s:
                    counts[kind, "dummies"] += count
                    continue
                drain = params.get("ad", ""), params.get("pd", "")
                source = params.get("as", ""), params.get("ps", "")
                if (d, drain) > (s, source):
                    d, s, drain, source = s, d, source, drain
                sizes = sorted((k, v) for k, v in params.items()
                               if k not in ("ad", "pd", "as", "ps"))
                key = (model, d, s, g, b, drain, source, tuple(sizes))
            elif kind == "MIM":
                key = (model, *nets, tuple(sorted(params.items())))
            else:
                key = (number,)
            if key in devices:
                devices[key][2] += count
            else:
                base = " ".join(w for w in words if not w.lower().startswith("m="))
                devices[key] = [kind, base, count]
        else:
            fail(f"{where}: can't read this line: {line}")
    if layout_ports is None or not ended:
        fail(f"{path} holds no whole .subckt")
    if sorted(layout_ports) != sorted(ports):
        fail(f"the layout's ports {layout_ports} are not the schematic's {ports}")
    out = [f".subckt {name} {' '.join(ports)}"]
    for kind, base, count in devices.values():
        out.append(base + (f" m={count}" if count > 1 else ""))
        counts[kind, "out"] += 1
    counts["capacitors", "out"] = len(caps)
    return out, sorted(caps.items()), counts


def write(target, header, lines, caps, scaled):
    name = lines[0].split()[1]
    for i, ((a, b), value) in enumerate(caps):
        text = f"{{{value * 1e15:.7g}e-15*sw_fox_cap}}" if scaled else f"{value * 1e15:.7g}f"
        lines = lines + [f"C{i} {a} {b} {text}"]
    with open(target, "w") as out:
        out.write("\n".join(header + lines + [f".ends {name}"]) + "\n")


def main(argv):
    if len(argv) not in (3, 4):
        fail("usage: merge_extraction.py MAGIC.spice SCHEMATIC.spice OUT.spice [SCALED.spice]")
    magic, schematic, target = argv[:3]
    name, ports = subckt_line(schematic)
    lines, caps, counts = merge(magic, name, ports)
    source = f"* Written by scripts/merge_extraction.py from {magic}; do not edit."
    write(target, [f"* {name}, Magic's extraction of the drawn layout with parallel devices merged",
                   source], lines, caps, scaled=False)
    if len(argv) == 4:
        write(argv[3], [f"* {name}, Magic's extraction of the drawn layout with parallel devices merged",
                        "* and every capacitor scaled by the kit's field-oxide corner parameter",
                        source], lines, caps, scaled=True)
    for kind in ("MOS", "MIM", "other", "capacitors"):
        print(f"{name}: {kind} {counts[kind, 'in']} -> {counts[kind, 'out']}"
              + (f" ({counts[kind, 'dummies']} shorted dummies left out)"
                 if counts[kind, "dummies"] else ""))


if __name__ == "__main__":
    main(sys.argv[1:])
