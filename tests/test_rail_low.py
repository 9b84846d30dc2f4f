import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from abbrect import rail_low
from abbrect.power import PowerError, read_traces

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * math.pi * 900e6

# reactive.sp: 100 Ohm in series with 1.021 pF
SERIES_IMPEDANCE = complex(100, -1 / (OMEGA * 1.021e-12))


@pytest.fixture(scope="module")
def raw_of(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")

    def run(deck):
        raw = folder / f"{deck}.raw"
        if not raw.exists():
            subprocess.run(["ngspice", "-b", "-r", str(raw), str(CASES / f"{deck}.sp")], cwd=folder,
                           env=dict(os.environ, OMP_NUM_THREADS="1"), check=True, capture_output=True)
        return raw

    return run


def port(raw):
    traces = read_traces(raw, ["v(p)", "v(n)", "i(vport)"])
    return traces["time"], traces["v(p)"] - traces["v(n)"], traces["i(vport)"]


def test_fundamental_of_a_known_sine():
    time = np.linspace(0, 40 / 900e6, 4001)
    amplitude = rail_low.fundamental(time, 0.7 * np.cos(OMEGA * time + 0.4), periods=20)
    assert abs(amplitude) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(0.4, abs=1e-3)


def test_reactive_load_gives_its_admittance(raw_of):
    admittance = rail_low.port_admittance(*port(raw_of("reactive")), periods=20)
    expected = 1 / SERIES_IMPEDANCE
    assert admittance.real == pytest.approx(expected.real, rel=0.01)
    assert admittance.imag == pytest.approx(expected.imag, rel=0.01)


def test_resonance_of_the_reactive_load(raw_of):
    admittance = rail_low.port_admittance(*port(raw_of("reactive")), periods=20)
    capacitance = (1 / SERIES_IMPEDANCE).imag / OMEGA
    inductance = 250e-9
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert rail_low.resonance_hz(admittance, inductance) == pytest.approx(expected, rel=0.01)


def test_swapped_port_sign_is_refused(raw_of):
    time, voltage, current = port(raw_of("reactive"))
    admittance = rail_low.port_admittance(time, -voltage, current, periods=20)
    with pytest.raises(PowerError, match="not capacitive"):
        rail_low.resonance_hz(admittance, 250e-9)


def test_no_carrier_is_refused():
    time = np.linspace(0, 40 / 900e6, 4001)
    with pytest.raises(PowerError, match="no carrier"):
        rail_low.port_admittance(time, np.zeros_like(time), np.ones_like(time), periods=20)


def test_nominal_coil_is_read_from_the_coil_include(tmp_path):
    include = tmp_path / "coil.inc"
    include.write_text("* coil\n.param coil_nominal = 248n\n")
    assert rail_low.nominal_coil_h(include) == pytest.approx(248e-9)
    include.write_text(".param coil_nominal = {250n}\n")
    with pytest.raises(PowerError, match="coil_nominal"):
        rail_low.nominal_coil_h(include)


def test_truncated_raw_fails(raw_of, tmp_path, monkeypatch):
    blob = raw_of("reactive").read_bytes()
    (tmp_path / "rail_low.raw").write_bytes(blob[: len(blob) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rail_low.main([]) == 1
