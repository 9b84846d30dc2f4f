import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "port_budget.py"

# Stand-ins with known admittances: 20 fF of scaled capacitance and 1 MOhm across the port;
# 3 fF of plain capacitance from each side to vss (1.5 fF across); 2 MOhm across with 4 fF of
# scaled capacitance from each side to vss (2 fF across).
BANK = """.subckt tuning_bank rf_p rf_n vrail vss vref rst_n b4 b3 b2 b1 b0
cacross rf_p rf_n {20e-15*sw_fox_cap}
racross rf_p rf_n 1meg
.ends
"""
TANK = """.subckt tank_capacitor rf_p rf_n vref vss
cside_p rf_p vss 3f
cside_n rf_n vss 3f
cplate_p rf_p vss {2e-15*sw_fox_cap}
cplate_n rf_n vss {2e-15*sw_fox_cap}
.ends
"""
RECTIFIER = """.subckt rectifier rf_p rf_n vrail vss
racross rf_p rf_n 2meg
cside_p rf_p vss {4e-15*sw_fox_cap}
cside_n rf_n vss {4e-15*sw_fox_cap}
.ends
"""


def budget(tmp_path, bank=BANK, tank=TANK, rectifier=RECTIFIER):
    paths = {}
    for name, text in (("bank", bank), ("tank", tank), ("rectifier", rectifier)):
        paths[name] = tmp_path / f"{name}.spice"
        paths[name].write_text(text)
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--corners", "tt", "--periods", "60", "--jobs", "2",
         "--bank", str(paths["bank"]), "--tank", str(paths["tank"]),
         "--rectifier", str(paths["rectifier"]), "--out", str(tmp_path / "out")],
        capture_output=True, text=True, timeout=600)


def row(output, part):
    for line in output.splitlines():
        match = re.match(rf"{part} +(\S+) \( *(\S+)\) +(\S+)", line)
        if match:
            return tuple(float(value) for value in match.groups())
    raise AssertionError(f"no row for {part} in {output}")


def test_known_parts(tmp_path):
    done = budget(tmp_path)
    assert done.returncode == 0, done.stderr
    assert row(done.stdout, "tuning_bank") == pytest.approx((20.0, 20.0, 1.0), abs=0.05)
    assert row(done.stdout, "tank_capacitor") == pytest.approx((2.5, 1.0, 0.0), abs=0.05)
    assert row(done.stdout, "rectifier") == pytest.approx((2.0, 2.0, 0.5), abs=0.05)
    assert row(done.stdout, "wire") == pytest.approx((2.5, 2.5, 0.0), abs=0.05)


def test_unscaled_netlist_fails(tmp_path):
    done = budget(tmp_path, bank=BANK.replace("{20e-15*sw_fox_cap}", "20f"))
    assert done.returncode != 0
    assert "sw_fox_cap" in done.stderr


def test_broken_netlist_fails(tmp_path):
    done = budget(tmp_path, tank=TANK.replace(".ends\n", ""))
    assert done.returncode != 0
    assert "parts read" in done.stderr
