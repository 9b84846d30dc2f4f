import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "merge_extraction.py"

SCHEMATIC = ".subckt cell a b vdd vss\n.ends\n"
MOS = "sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15"
SWAPPED = "sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.15"
MAGIC = f"""* NGSPICE file created from flat_cell.ext - technology: sky130A

.subckt flat_cell vss vdd b a
X0 a b vss vss {MOS}
X1 vss b a vss {SWAPPED}
X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0 ps=0 w=1 l=0.15
X3 vss vss vss vss {MOS}
X4 vdd a sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X5 vdd a sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X6 a b sky130_fd_pr__res_generic_po w=0.46 l=1
C0 a vss 1.5f
C1 vss a 0.25f
C2 a b 0 $ **FLOATING
.ends
"""


def merge(tmp_path, text):
    (tmp_path / "magic.spice").write_text(text)
    (tmp_path / "cell.spice").write_text(SCHEMATIC)
    return subprocess.run([sys.executable, SCRIPT, tmp_path / "magic.spice",
                           tmp_path / "cell.spice", tmp_path / "out.spice"],
                          capture_output=True, text=True)


def test_parallel_devices_become_one_with_m(tmp_path):
    assert merge(tmp_path, MAGIC).returncode == 0
    lines = (tmp_path / "out.spice").read_text().splitlines()
    body = [line for line in lines if not line.startswith("*")]
    assert body == [
        ".subckt cell a b vdd vss",
        f"X0 a b vss vss {MOS} m=2",
        "X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0 ps=0 w=1 l=0.15",
        "X4 vdd a sky130_fd_pr__cap_mim_m3_1 l=15 w=15 m=2",
        "X6 a b sky130_fd_pr__res_generic_po w=0.46 l=1",
        "C0 a vss 1.75f",
        ".ends cell",
    ]


@pytest.mark.parametrize("old, new", [
    ("C1 vss a 0.25f", "D1 vss a diode"),
    ("C1 vss a 0.25f", "C1 vss a x"),
    ("X6 a b sky130_fd_pr__res_generic_po", "X6 a b my_resistor"),
    ("X0 a b vss vss", "X0 a b vss"),
    (".subckt flat_cell vss vdd b a", ".subckt flat_cell vss vdd b"),
    (".ends", ""),
    (MAGIC, ""),
])
def test_what_cannot_be_read_fails(tmp_path, old, new):
    result = merge(tmp_path, MAGIC.replace(old, new))
    assert result.returncode != 0 and "merge_extraction:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_a_missing_file_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.spice",
                             tmp_path / "cell.spice", tmp_path / "out.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "can't read" in result.stderr


def test_scaled_copy_follows_the_corner_parameter(tmp_path):
    # capacitors only, so that ngspice needs no device models
    (tmp_path / "magic.spice").write_text(".subckt flat_cell vss vdd b a\nC0 a vss 1.5f\n"
                                          "C1 vss a 0.25f\n.ends\n")
    (tmp_path / "cell.spice").write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "magic.spice", tmp_path / "cell.spice",
                             tmp_path / "out.spice", tmp_path / "scaled.spice"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    plain = (tmp_path / "out.spice").read_text().splitlines()
    scaled = (tmp_path / "scaled.spice").read_text().splitlines()
    assert "C0 a vss 1.75f" in plain
    assert "C0 a vss {1.75e-15*sw_fox_cap}" in scaled

    # the capacitor of a corner with sw_fox_cap at 1.19
    deck = tmp_path / "deck.sp"
    deck.write_text(f"scaled capacitor\n.param sw_fox_cap = 1.19\n.include {tmp_path / 'scaled.spice'}\n"
                    "x1 a 0 0 0 cell\nvin a 0 dc 0 ac 1\n.control\nac lin 1 1e6 1e6\n"
                    "print imag(-i(vin)) / (2 * pi * 1e6)\n.endc\n.end\n")
    output = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True).stdout
    farads = float(output.split("=")[-1].split()[0])
    assert farads == pytest.approx(1.75e-15 * 1.19, rel=1e-3)
