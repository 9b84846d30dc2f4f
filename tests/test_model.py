import numpy as np
import pytest

from abbrect.model import ModelError, crossing, echoed, offsets, smooth_max

OUTPUT = """Circuit: bank
bank 0 3.5e-07 3.25e-14
rail_v = 1.2
bank 16 2.4e-06 6.43e-14
"""


def test_echoed_rows_in_order():
    rows = echoed(OUTPUT, "bank", 2)
    assert rows.shape == (2, 3)
    assert rows[1, 0] == 16
    assert rows[0, 2] == pytest.approx(3.25e-14)


def test_echoed_missing_row_fails():
    with pytest.raises(ModelError):
        echoed(OUTPUT, "bank", 3)


def test_echoed_garbled_row_fails():
    with pytest.raises(ModelError):
        echoed(OUTPUT.replace("6.43e-14", "6.43f"), "bank", 2)


def test_crossing_first_rise():
    time = np.arange(6.0)
    values = np.array([0.0, 0.2, 0.9, 0.1, 1.0, 1.0])
    assert crossing(time, values, 0.6) == 2.0
    assert crossing(time, values, 1.5) is None


def test_smooth_max_follows_both_sides():
    assert smooth_max(1.0) == pytest.approx(1.0, abs=1e-4)
    assert smooth_max(-1.0) == pytest.approx(0.0, abs=1e-4)


def test_offsets_fixed_and_near_sigma():
    first = offsets()
    assert first == offsets()
    assert len(first) == 40
    assert 3e-3 < np.std(first) < 9e-3
