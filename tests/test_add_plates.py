import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "add_plates.py"

SCHEMATIC = """* made-up cell
.subckt cell rf bus out vss
* blocking capacitor
xblock rf bus sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xpair bus out sky130_fd_pr__cap_mim_m3_1
+ w=15 l=15 m=2
xload out vss sky130_fd_pr__res_generic_po w=1 l=2

.ends
"""


def extraction(size, top, bottom):
    return f"""* NGSPICE file created from flat_mim_{size}x{size}.ext - technology: sky130A

.subckt flat_mim_{size}x{size} top bottom vss
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l={size} w={size}
C0 bottom top 26.168f
C1 top vss {top}
C2 vss bottom {bottom}
.ends
"""


MIM_17 = extraction(17, "1.75048f", "7.70943f")
MIM_15 = extraction(15, "1.5f", "6.5f")


def add(tmp_path, schematic=SCHEMATIC, extractions=(MIM_17, MIM_15)):
    (tmp_path / "cell.spice").write_text(schematic)
    paths = []
    for i, text in enumerate(extractions):
        paths.append(tmp_path / f"mim{i}.spice")
        paths[-1].write_text(text)
    return subprocess.run([sys.executable, SCRIPT, tmp_path / "cell.spice",
                           tmp_path / "out.spice", *paths],
                          capture_output=True, text=True)


def test_each_mim_gets_its_plates(tmp_path):
    result = add(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[0].startswith("* ") and "scripts/add_plates.py" in lines[2]
    assert "do not edit" in lines[3] and lines[4].endswith("mim0.spice")
    body = [line for line in lines if not line.startswith("*")]
    assert body == [
        ".subckt cell rf bus out vss",
        "xblock rf bus sky130_fd_pr__cap_mim_m3_1 w=17 l=17",
        "xpair bus out sky130_fd_pr__cap_mim_m3_1",
        "+ w=15 l=15 m=2",
        "xload out vss sky130_fd_pr__res_generic_po w=1 l=2",
        "",
        "cblock_top rf vss {1.75048e-15*sw_fox_cap}",
        "cblock_bottom bus vss {7.70943e-15*sw_fox_cap}",
        "cpair_top bus vss {3e-15*sw_fox_cap}",
        "cpair_bottom out vss {13e-15*sw_fox_cap}",
        ".ends",
    ]


@pytest.mark.parametrize("schematic, extractions, reason", [
    (SCHEMATIC, (MIM_17,), "no extraction of a 15 x 15 um MIM"),
    (SCHEMATIC.replace(" vss\n", " gnd\n", 1), (MIM_17, MIM_15), "no vss port"),
    (SCHEMATIC.replace("w=17 l=17", "l=17"), (MIM_17, MIM_15), "no readable w and l"),
    (SCHEMATIC.replace(".ends", ""), (MIM_17, MIM_15), "no whole .subckt"),
    (SCHEMATIC, (MIM_17, MIM_15.replace("6.5f", "6.5x")), "capacitor value"),
    (SCHEMATIC, (MIM_17, MIM_15.replace("C2 vss bottom", "C2 vss other")),
     "no capacitance from bottom to vss"),
    (SCHEMATIC, (MIM_17, MIM_15.replace("X0 top", "X0 top bottom")), "lone MIM"),
    (SCHEMATIC, (MIM_17, MIM_15.replace("X0", "X1 top vss sky130_fd_pr__nfet_01v8\nX0")),
     "lone MIM"),
    (SCHEMATIC, (MIM_17, MIM_15.replace("top bottom vss\n", "top bottom\n")), "ports"),
    (SCHEMATIC, (MIM_17, MIM_15.replace(".ends", "")), "no whole .subckt"),
    (SCHEMATIC, (MIM_17, ""), "holds no netlist"),
    (SCHEMATIC, (MIM_17, MIM_17), "two extractions"),
])
def test_what_cannot_be_done_fails(tmp_path, schematic, extractions, reason):
    result = add(tmp_path, schematic, extractions)
    assert result.returncode != 0
    message = result.stderr.strip()
    assert message.startswith("add_plates:") and reason in message and "\n" not in message
    assert not (tmp_path / "out.spice").exists()


def test_a_missing_extraction_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "cell.spice",
                             tmp_path / "out.spice", tmp_path / "none.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "can't read" in result.stderr
