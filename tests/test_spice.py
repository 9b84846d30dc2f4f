from concurrent.futures import ProcessPoolExecutor
from functools import partial
from multiprocessing import get_context
from pathlib import Path

import pytest

from abbrect.power import PowerError, measure_traces
from abbrect.spice import Session, SpiceError, settle

DECK = Path(__file__).parent / "cases" / "held_rail.sp"
TRACES = ("v(p)", "v(n)", "i(vport)", "v(rail)")
judge = partial(measure_traces, port_p="v(p)", port_n="v(n)", branch="i(vport)", rail="v(rail)",
                load_ohms=60e3, available_w=1e-4)


def steps(folder, targets, chunks):
    """Hold each target until settled; returns (start, end, rail) a step."""
    session = Session(Path(folder) / "held.log")
    session.load(DECK)
    held = []
    start_s = 0.0
    for index, target in enumerate(targets):
        if index:
            start_s = session.vector("time")[-1]
            session.command(f"alter vtarget dc = {target}")
        result, traces = settle(session, start_s, 0.5e-6, 0.5e-6, chunks, TRACES, judge)
        held.append((start_s, traces["time"][-1], result.rail_v))
    session.close()
    return held


def refused(folder, command):
    session = Session(Path(folder) / "refused.log")
    session.load(DECK)
    try:
        session.command(command)
    except SpiceError as error:
        return str(error)
    return None


def in_process(function, *args):
    # ngspice keeps one circuit a process
    with ProcessPoolExecutor(max_workers=1, mp_context=get_context("spawn")) as pool:
        return pool.submit(function, *args).result()


def test_each_step_is_held_until_it_settles(tmp_path):
    held = in_process(steps, tmp_path, (1.2, 1.5, 1.45), 30)
    (start_1, end_1, rail_1), (start_2, end_2, rail_2), (start_3, end_3, rail_3) = held
    assert start_1 == 0 and start_2 == pytest.approx(end_1) and start_3 == pytest.approx(end_2)
    # 0.5% of a 20% step takes ln(40) time constants, of a 3% step ln(6)
    assert 2.5e-6 < end_1 - start_1 < 6e-6
    assert 2.5e-6 < end_2 - start_2 < 6e-6
    assert end_3 - start_3 < end_2 - start_2
    assert rail_1 == pytest.approx(1.2, rel=0.005)
    assert rail_2 == pytest.approx(1.5, rel=0.005)
    assert rail_3 == pytest.approx(1.45, rel=0.005)


def test_a_rail_that_never_settles_in_its_chunks_fails(tmp_path):
    with pytest.raises(PowerError, match="not settled"):
        in_process(steps, tmp_path, (1.2,), 1)


def test_an_unknown_device_fails(tmp_path):
    assert "nothere" in in_process(refused, tmp_path, "alter nothere dc = 1")


def load_missing(folder):
    session = Session(Path(folder) / "missing.log")
    session.load(Path(folder) / "none.sp")


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(SpiceError, match="none.sp"):
        in_process(load_missing, tmp_path)
