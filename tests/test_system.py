import numpy as np
import pytest

from abbrect.power import PowerError
from abbrect.system import analyse, down_steps_gained, first_up_rejected

LEVEL = 1.5
RELEASE_CYCLE = 3


def record(codes, rail_of_code, step_cycles=5, wait_cycles=4, tail_cycles=6):
    """Traces of a search that holds each listed code for one step, as the logic times it.

    Reset releases at 3.3 us, the first code leaves 16 after the wait, each code is held for one
    step with the strobe in its last cycle, and the last code is held to the end.
    """
    edges = [0.1e-6 + cycle * 1e-6 for cycle in range(80)]
    time = np.arange(0, 80e-6, 5e-9)
    release = 0.1e-6 + RELEASE_CYCLE * 1e-6 + 0.2e-6
    schedule = [(0.0, 16)]
    cycle = RELEASE_CYCLE + 1 + wait_cycles
    strobes = []
    for code in codes:
        schedule.append((edges[cycle], code))
        strobes.append(edges[cycle + step_cycles - 1])
        cycle += step_cycles
    end = edges[cycle + tail_cycles]
    time = time[time <= end]

    code = np.full(len(time), 16)
    for start, value in schedule:
        code[time >= start + 2e-9] = value
    strobe = np.zeros(len(time))
    for edge in strobes[:-1]:
        strobe[(time >= edge + 2e-9) & (time < edge + 1e-6)] = LEVEL
    rail = np.array([rail_of_code(int(value)) for value in code])
    traces = {
        "time": time,
        "v(vrail)": rail,
        "v(rst_n)": np.where(time >= release, 1.2, 0.0),
        "v(strobe)": strobe,
    }
    for bit, name in zip(range(4, -1, -1), ("v(b4)", "v(b3)", "v(b2)", "v(b1)", "v(b0)")):
        traces[name] = ((code >> bit) & 1) * LEVEL
    return traces


def peak_at(best):
    return lambda code: 1.7 - 0.004 * (code - best) ** 2


def test_climb_down_to_the_optimum():
    traces = record([17, 15, 14, 13, 12, 11, 12], peak_at(12))
    result = analyse(traces)
    steps = result["decisions"]
    assert result["code_steps"] == 7
    assert [step.trial_code for step in steps] == [17, 15, 14, 13, 12, 11]
    assert [step.kept for step in steps] == [False, True, True, True, True, False]
    assert first_up_rejected(steps) == 1
    assert down_steps_gained(steps) == 4
    assert result["release_v"] == pytest.approx(peak_at(12)(16))


def test_comparator_stuck_low_gains_nothing():
    # cmp stuck low: 17 rejected, 15 rejected, back to 16
    traces = record([17, 15, 16], peak_at(12))
    steps = analyse(traces)["decisions"]
    assert first_up_rejected(steps) == 1
    assert down_steps_gained(steps) == 0


def test_comparator_stuck_high_climbs_the_wrong_way():
    traces = record([17, 18, 17], peak_at(12))
    result = analyse(traces)
    assert result["code_steps"] == 3
    assert first_up_rejected(result["decisions"]) == 0
    assert down_steps_gained(result["decisions"]) == 0


def test_down_step_kept_on_a_lower_rail_is_not_counted():
    # the search keeps 15 and 14 although the rail falls, as with crossed hold capacitors
    traces = record([17, 15, 14, 13, 14], peak_at(20))
    steps = analyse(traces)["decisions"]
    assert [step.kept for step in steps[:3]] == [False, True, True]
    assert down_steps_gained(steps) == 0


def test_no_release_fails():
    traces = record([17, 16], peak_at(16))
    traces["v(rst_n)"] = np.zeros(len(traces["time"]))
    with pytest.raises(PowerError):
        analyse(traces)
