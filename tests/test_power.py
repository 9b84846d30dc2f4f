import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from abbrect.power import (
    NotSettled,
    PowerError,
    available_power,
    mean_over_periods,
    measure,
    period_means,
    pick_best,
    pick_worst,
    read_traces,
)

CASES = Path(__file__).parent / "cases"
PORT = ["v(p)", "v(n)", "i(vport)"]
OMEGA = 2 * math.pi * 900e6
PERIOD = 1 / 900e6

# deck values
PEAK_V = 1.0
PORT_OHMS = 1e3
SERIES_OHMS = 100.0
SERIES_FARADS = 1.021e-12
RAIL_FINAL_V = 1.7
RAIL_STEP_V = 0.85
RAIL_TAU = 500e-9
RAIL_RIPPLE_V = 0.2
LOAD_OHMS = 60e3


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")

    def run(deck, ascii_raw=False):
        raw = folder / f"{deck}{'_ascii' if ascii_raw else ''}.raw"
        if not raw.exists():
            environment = dict(os.environ, OMP_NUM_THREADS="1")
            if ascii_raw:
                environment["SPICE_ASCIIRAWFILE"] = "1"
            subprocess.run(["ngspice", "-b", "-r", str(raw), str(CASES / f"{deck}.sp")],
                           cwd=folder, env=environment, check=True, capture_output=True)
        return raw

    return run


def port_power(raw, periods=20):
    traces = read_traces(raw, PORT)
    product = (traces["v(p)"] - traces["v(n)"]) * traces["i(vport)"]
    return traces["time"], product, mean_over_periods(traces["time"], product, periods=periods)


def rail_window_mean(end):
    start = end - 50 * PERIOD
    decay = RAIL_TAU / (end - start) * (math.exp(-start / RAIL_TAU) - math.exp(-end / RAIL_TAU))
    return RAIL_FINAL_V - RAIL_STEP_V * decay


# AVERAGE POWER


def test_ramp_on_uneven_points():
    time = np.concatenate(([0.0], np.cumsum(np.tile([7e-12, 31e-12, 13e-12], 200))))
    ramp = 1 + 2 * time / PERIOD
    centres, means = period_means(time, ramp, periods=5)
    assert np.allclose(centres, time[-1] - PERIOD * np.arange(4.5, 0, -1), rtol=0, atol=1e-18)
    assert np.allclose(means, 1 + 2 * centres / PERIOD, rtol=1e-12)


def test_sine_into_resistor(simulate):
    _, _, power = port_power(simulate("sine_resistor"))
    vrms = PEAK_V / math.sqrt(2)
    assert power == pytest.approx(vrms**2 / PORT_OHMS, rel=1e-3)


def test_ascii_matches_binary(simulate):
    _, _, binary = port_power(simulate("sine_resistor"))
    _, _, text = port_power(simulate("sine_resistor", ascii_raw=True))
    assert text == pytest.approx(binary, rel=1e-9)


def test_reactive_load(simulate):
    _, _, power = port_power(simulate("reactive"))
    reactance = 1 / (OMEGA * SERIES_FARADS)
    current = PEAK_V / math.hypot(SERIES_OHMS, reactance)
    phase = math.atan2(reactance, SERIES_OHMS)
    assert math.degrees(phase) == pytest.approx(60, abs=0.1)
    assert power == pytest.approx(PEAK_V * current * math.cos(phase) / 2, rel=5e-3)


def test_rms_power_is_not_average(simulate):
    time, product, power = port_power(simulate("sine_resistor"))
    rms = math.sqrt(mean_over_periods(time, product**2, periods=20))
    vrms = PEAK_V / math.sqrt(2)
    assert power == pytest.approx(vrms**2 / PORT_OHMS, rel=1e-3)
    assert rms == pytest.approx(math.sqrt(1.5) * power, rel=1e-3)
    assert abs(rms - power) > 0.1 * power


# BROKEN INPUT


@pytest.mark.parametrize("cut", [1000, 10 * 4 * 8])
def test_truncated_binary_fails(simulate, tmp_path, cut):
    data = simulate("sine_resistor").read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(data[:-cut])
    with pytest.raises(PowerError, match=r"truncated, \d+ bytes"):
        read_traces(short, PORT)


def test_truncated_ascii_fails(simulate, tmp_path):
    lines = simulate("sine_resistor", ascii_raw=True).read_text().splitlines(keepends=True)
    short = tmp_path / "short.raw"
    short.write_text("".join(lines[:-40]))
    with pytest.raises(PowerError, match=r"truncated, \d+ of 1508 points"):
        read_traces(short, PORT)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PowerError, match="no such raw file"):
        read_traces(tmp_path / "absent.raw", PORT)


@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"\t2\tv(n)\tvoltage\n", b""),
    (b"Flags: real", b"Flags real"),
    (b"Title:", b"\xff\xfe\x00T"),
])
def test_garbled_header_fails(simulate, tmp_path, old, new):
    data = simulate("sine_resistor").read_bytes()
    assert old in data
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(old, new, 1))
    with pytest.raises(PowerError, match=r"raw: (garbled|header announces)"):
        read_traces(garbled, PORT)


def test_missing_trace_fails(simulate):
    with pytest.raises(PowerError, match="no trace v\\(nowhere\\)"):
        read_traces(simulate("sine_resistor"), ["v(p)", "v(nowhere)"])


def edit_point(raw, target, index, variable, text):
    lines = raw.read_text().splitlines(keepends=True)
    start = lines.index("Values:\n") + 1
    lines[start + 4 * index + variable] = text
    target.write_text("".join(lines))
    return target


def test_nan_fails(simulate, tmp_path):
    raw = edit_point(simulate("sine_resistor", ascii_raw=True), tmp_path / "nan.raw", 100, 1, "\tnan\n")
    with pytest.raises(PowerError, match="NaN"):
        read_traces(raw, PORT)


def test_time_not_increasing_fails(simulate, tmp_path):
    source = simulate("sine_resistor", ascii_raw=True)
    earlier = read_traces(source, PORT)["time"][99]
    raw = edit_point(source, tmp_path / "time.raw", 100, 0, f"100\t\t{earlier:.15e}\n")
    with pytest.raises(PowerError, match="time does not increase"):
        read_traces(raw, PORT)


# SETTLING


def measure_rail(raw):
    return measure(raw, port_p="v(p)", port_n="v(n)", branch="i(vport)", rail="v(rail)",
                   load_ohms=LOAD_OHMS, available_w=available_power(0.2518))


def test_rail_stopped_short_is_refused(simulate):
    raw = simulate("rail_short")
    time = read_traces(raw, ["v(rail)"])["time"]
    with pytest.raises(NotSettled) as refused:
        measure_rail(raw)
    assert refused.value.final_v == pytest.approx(RAIL_FINAL_V, rel=1e-3)
    assert refused.value.window_v == pytest.approx(rail_window_mean(time[-1]), abs=5e-6)
    assert 0.03 < refused.value.gap < 0.035

    # Adjacent windows differ by less than the tolerance here, so comparing them would pass.
    _, means = period_means(time, read_traces(raw, ["v(rail)"])["v(rail)"], periods=100)
    assert abs(means[50:].mean() - means[:50].mean()) / RAIL_FINAL_V < 0.005


def test_rail_run_long_is_accepted(simulate):
    raw = simulate("rail_long")
    time = read_traces(raw, ["v(rail)"])["time"]
    result = measure_rail(raw)
    assert result.final_v == pytest.approx(RAIL_FINAL_V, rel=2e-4)
    assert result.rail_v == pytest.approx(rail_window_mean(time[-1]), abs=5e-6)
    load_w = (result.rail_v**2 + RAIL_RIPPLE_V**2 / 2) / LOAD_OHMS
    assert result.load_w == pytest.approx(load_w, rel=1e-4)
    assert result.load_uw == pytest.approx(1e6 * result.load_w)
    assert result.absorbed_w == pytest.approx(PEAK_V**2 / (2 * PORT_OHMS), rel=1e-3)
    assert result.pce_pct == pytest.approx(100 * result.load_w / available_power(0.2518))
    assert result.settle_gap < 0.005


def test_available_power():
    assert available_power(1.0) == pytest.approx(2.5e-3)


# PICKING


def test_pick_best_either_order():
    assert pick_best({14: 1.0, 16: 2.0}) == 16
    assert pick_best({14: 2.0, 16: 1.0}) == 14


def test_pick_worst_either_order():
    assert pick_worst({"ss_cold": 22.0, "tt": 31.0}) == "ss_cold"
    assert pick_worst({"ss_cold": 31.0, "tt": 22.0}) == "tt"


def test_ties_go_to_smallest_key():
    assert pick_best({17: 1.0, 15: 1.0, 16: 0.5}) == 15
    assert pick_worst({17: 0.5, 15: 0.5, 16: 1.0}) == 15


@pytest.mark.parametrize("values", [{}, {3: 1.0, 4: float("nan")}])
def test_pick_rejects_bad_input(values):
    with pytest.raises(PowerError):
        pick_best(values)
    with pytest.raises(PowerError):
        pick_worst(values)
