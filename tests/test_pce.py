import pytest

from abbrect import pce
from abbrect.power import available_power


class Result:
    def __init__(self, load_w):
        self.load_w = load_w
        self.final_v = 1.5


def test_source_peak_gives_the_available_power():
    assert available_power(pce.source_peak(-8)) == pytest.approx(10 ** (-8 / 10) * 1e-3, rel=1e-9)
    assert available_power(pce.source_peak(-12)) == pytest.approx(10 ** (-12 / 10) * 1e-3, rel=1e-9)


def test_code_lines_tie_each_bit():
    lines = pce.code_lines(17).splitlines()
    assert "rcode4 vrail b4 1k" in lines
    assert "rcode0 vrail b0 1k" in lines
    assert "rcode3 b3 0 1k" in lines
    assert len(lines) == 5


@pytest.mark.parametrize("best", [12, 20, 16])
def test_search_climbs_to_the_peak_either_way(monkeypatch, best):
    visited = []

    def fake_run(folder, code, start_v):
        visited.append(code)
        return Result(100 - (code - best) ** 2)

    monkeypatch.setattr(pce, "run_code", fake_run)
    results = pce.search(None, 1.6)
    assert max(results, key=lambda code: results[code].load_w) == best
    assert len(visited) == abs(best - 16) + 3  # both neighbours of 16, then one past the peak


def test_input_peak_reads_the_differential_swing(tmp_path):
    import subprocess
    from pathlib import Path

    deck = Path(__file__).parent / "cases" / "antiphase_port.sp"
    raw = tmp_path / "port.raw"
    subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=tmp_path, check=True, capture_output=True)
    # 0.6 V and 0.2 V peaks in antiphase: 0.8 V across, never the 0.6 V of one side
    assert pce.input_peak(raw, periods=20) == pytest.approx(0.8, rel=0.01)


def test_input_peak_of_a_missing_file_fails(tmp_path):
    from abbrect.power import PowerError

    with pytest.raises(PowerError):
        pce.input_peak(tmp_path / "none.raw")
