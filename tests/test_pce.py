import numpy as np
import pytest

from abbrect import pce
from abbrect.power import PowerError, available_power, read_traces


class Result:
    def __init__(self, load_w):
        self.load_w = load_w
        self.final_v = 1.5


def test_source_peak_gives_the_available_power():
    assert available_power(pce.source_peak(-8)) == pytest.approx(10 ** (-8 / 10) * 1e-3, rel=1e-9)
    assert available_power(pce.source_peak(-12)) == pytest.approx(10 ** (-12 / 10) * 1e-3, rel=1e-9)


def test_code_lines_tie_each_bit():
    lines = pce.code_lines(17).splitlines()
    assert "rcode4_high vrail b4 1000" in lines
    assert "rcode4_low b4 0 1e+12" in lines
    assert "rcode0_high vrail b0 1000" in lines
    assert "rcode3_high vrail b3 1e+12" in lines
    assert "rcode3_low b3 0 1000" in lines
    assert len(lines) == 10


def test_code_pulls_open_the_other_side():
    pulls = pce.code_pulls(0b01010)
    assert pulls["rcode3_high"] == 1e3 and pulls["rcode3_low"] == pce.OPEN_OHMS
    assert pulls["rcode2_high"] == pce.OPEN_OHMS and pulls["rcode2_low"] == 1e3


@pytest.mark.parametrize("best", [12, 20, 16])
def test_search_climbs_to_the_peak_either_way(best):
    visited = []

    def fake_visit(code):
        visited.append(code)
        return Result(100 - (code - best) ** 2)

    results = pce.search(fake_visit)
    assert max(results, key=lambda code: results[code].load_w) == best
    assert visited[:3] == [16, 17, 15]
    assert len(visited) == abs(best - 16) + 3  # both neighbours of 16, then one past the peak


def test_search_is_bounded():
    with pytest.raises(PowerError):
        pce.search(lambda code: Result(code))


def test_input_peak_reads_the_differential_swing(tmp_path):
    import subprocess
    from pathlib import Path

    deck = Path(__file__).parent / "cases" / "antiphase_port.sp"
    raw = tmp_path / "port.raw"
    subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=tmp_path, check=True, capture_output=True)
    traces = read_traces(raw, ["v(rf_p)", "v(rf_n)"])
    # 0.6 V and 0.2 V peaks in antiphase: 0.8 V across, never the 0.6 V of one side
    assert pce.input_peak(traces, periods=20) == pytest.approx(0.8, rel=0.01)


def test_input_peak_of_a_short_record_fails():
    time = np.linspace(0, 10e-9, 100)
    traces = {"time": time, "v(rf_p)": np.sin(time * 6e9), "v(rf_n)": -np.sin(time * 6e9)}
    with pytest.raises(PowerError):
        pce.input_peak(traces)
