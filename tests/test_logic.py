import subprocess
from pathlib import Path

import pytest

from abbrect.logic import read_figures

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = Path(__file__).parent / "cases"

PERIOD = 1e-6
LOGIC_HIGH_V = 1.8
LEVEL_TOLERANCE_V = 0.05
OUTPUTS = ["b4", "b3", "b2", "b1", "b0", "track_a", "track_b", "strobe", "done"]

# cycle (after the clock edge at that many us) at which each code first shows,
# for the scripted comparator of search_cosim.sp
EXPECTED_CHANGES = [(0, 16), (6, 17), (11, 18), (16, 19), (21, 20), (26, 19)]
EXPECTED_STROBES = [10, 15, 20, 25]
EXPECTED_DONE = 26


@pytest.fixture(scope="module")
def built():
    result = subprocess.run(["make", "-C", str(ROOT), "logic"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return BUILD


def test_logic_bench(built):
    result = subprocess.run(
        ["vvp", "-n", str(built / "tune_search_tb.vvp")], capture_output=True, text=True, timeout=120
    )
    report = result.stdout + result.stderr
    assert result.returncode == 0, report
    assert read_figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}, report


def read_columns(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    assert rows, f"{path} holds no samples"
    return names, rows


def sample_cycles(names, rows, cycles):
    """Output levels in the middle of each clock cycle, where every output is settled."""
    columns = [names.index(f"v({name})") for name in OUTPUTS]
    samples = []
    for cycle in range(cycles):
        middle = (cycle + 0.5) * PERIOD
        row = min(rows, key=lambda row: abs(row[0] - middle))
        samples.append([row[column] for column in columns])
    return samples


def bit(volts):
    if abs(volts) < LEVEL_TOLERANCE_V:
        return 0
    if abs(volts - LOGIC_HIGH_V) < LEVEL_TOLERANCE_V:
        return 1
    raise AssertionError(f"{volts:.3f} V is neither logic level")


def test_cosim_deck(built, tmp_path):
    (tmp_path / "tune_search.vvp").symlink_to(built / "tune_search.vvp")

    # A vvp file that Icarus can't open makes ngspice hang, hence the timeout
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / "search_cosim.sp")],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=300,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "mismatched" not in log, log
    data = tmp_path / "search_cosim.txt"
    assert data.exists(), log

    # CODE ON THE ANALOG OUTPUTS
    names, rows = read_columns(data)
    assert rows[-1][0] >= 31.9 * PERIOD, "run ended early"
    samples = sample_cycles(names, rows, 32)
    levels = [[bit(volts) for volts in sample] for sample in samples]
    codes = [int("".join(str(value) for value in level[:5]), 2) for level in levels]

    changes = [(0, codes[0])]
    changes += [(cycle, code) for cycle, code in enumerate(codes) if cycle and code != codes[cycle - 1]]
    assert changes == EXPECTED_CHANGES

    # PHASES
    strobes = [cycle for cycle, level in enumerate(levels) if level[7]]
    assert strobes == EXPECTED_STROBES
    for level in levels:
        assert not (level[5] and level[6]), "both hold capacitors tracking"
    done = [cycle for cycle, level in enumerate(levels) if level[8]]
    assert done == list(range(EXPECTED_DONE, 32))
