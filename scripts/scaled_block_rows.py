"""Run the drawn blocks' own benches on extractions scaled to the capacitance corner.

    python3 scripts/scaled_block_rows.py [CONFIG ...]

signoff's extracted key takes plain capacitor values, so a block configuration simulates
Magic's single set of values at every corner. For each corner with a capacitance corner, this
writes the merged extraction with every capacitor multiplied by that corner's sw_fox_cap from
the kit's parameter file, and a copy of the configuration that points at it, under
build/scaled/, and runs each bench there with signoff sim.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIGS = ["signoff/rectifier.toml", "signoff/tuning_bank.toml", "signoff/tank_capacitor.toml"]
PARAMETERS = "sky130A/libs.tech/combined/continuous/parameters_cap_{}.spice"
FACTOR = re.compile(r"^\.param\s+sw_fox_cap\s*=\s*\{1\.0\+corner_factor\*([-+0-9.e]+)\}", re.M)
CAPACITOR = re.compile(r"^(C\S*\s+\S+\s+\S+\s+)([0-9.e+-]+)f\s*$")
OUT = Path("build/scaled")


def fail(message):
    sys.exit(f"scaled_block_rows: {message}")


def fox_factor(cap):
    path = Path(os.environ.get("PDK_ROOT", "")) / PARAMETERS.format(cap)
    try:
        match = FACTOR.search(path.read_text())
    except OSError as error:
        fail(f"can't read {path}: {error}")
    if not match:
        fail(f"{path} has no sw_fox_cap of the form 1.0+corner_factor*X")
    return 1 + float(match.group(1))     # the headers set corner_factor to 1


def scaled_netlist(source, target, factor):
    lines = []
    for line in Path(source).read_text().splitlines():
        if line.startswith("C"):
            match = CAPACITOR.match(line)
            if not match:
                fail(f"{source}: can't read the capacitor {line!r}")
            line = f"{match.group(1)}{float(match.group(2)) * factor:.7g}f"
        lines.append(line)
    lines.insert(0, f"* Written by scripts/scaled_block_rows.py from {source}, capacitors x {factor:g}")
    target.write_text("\n".join(lines) + "\n")


def main(argv):
    status = 0
    for config in argv or CONFIGS:
        text = Path(config).read_text()
        settings = tomllib.loads(text)
        corners = tomllib.loads(Path(settings["include"]).read_text())["corner"]
        library = settings["library"]
        for corner in corners:
            if corner.get("cap", "nom") == "nom":
                continue
            factor = fox_factor(corner["cap"])
            name = f"{Path(config).stem}.{corner['name']}"
            OUT.mkdir(parents=True, exist_ok=True)
            netlists = []
            for cell in library["cells"]:
                source = library["extracted"].replace("{cell}", cell)
                target = OUT / f"{cell}.{corner['name']}.spice"
                scaled_netlist(source, target, factor)
                netlists.append(str(target).replace(cell, "{cell}"))
            if len(set(netlists)) != 1:
                fail(f"{config}: the cells' extractions don't share one pattern")
            line = f'extracted = "{library["extracted"]}"'
            if text.count(line) != 1:
                fail(f"{config}: no single line {line} to point at the scaled netlist")
            copy = OUT / f"{name}.toml"
            copy.write_text(text.replace(line, f'extracted = "{netlists[0]}"'))
            for bench in settings["bench"]:
                print(f"# {config}, bench {bench['name']}, {corner['name']}, wiring x {factor:g}",
                      flush=True)
                run = subprocess.run(["signoff", "sim", str(copy), bench["name"], "--corner",
                                      corner["name"], "--out", str(OUT / name)])
                status = status or run.returncode
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
