"""Settled rail and mid-code resonance of the rail_low run at -12 dBm into 200 kOhm."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from abbrect.power import (
    CARRIER_HZ,
    WINDOW_PERIODS,
    PowerError,
    mean_over_periods,
    read_traces,
    settled_final_value,
)

COIL_INCLUDE = Path("benches/coil.inc")
TRACES = ("v(vrail)", "v(rf_p)", "v(rf_n)", "i(vport)")


def fundamental(time, values, frequency=CARRIER_HZ, periods=WINDOW_PERIODS):
    """Complex amplitude at the carrier over the last whole periods: values ~ Re(a e^{jwt})."""
    omega = 2 * math.pi * frequency
    rotation = np.exp(-1j * omega * np.asarray(time, dtype=float))
    real = mean_over_periods(time, values * rotation.real, frequency, periods)
    imaginary = mean_over_periods(time, values * rotation.imag, frequency, periods)
    return 2 * complex(real, imaginary)


def port_admittance(time, port_v, port_i, frequency=CARRIER_HZ, periods=WINDOW_PERIODS):
    voltage = fundamental(time, port_v, frequency, periods)
    if abs(voltage) == 0:
        raise PowerError("no carrier across the port")
    return fundamental(time, port_i, frequency, periods) / voltage


def resonance_hz(admittance, inductance_h, frequency=CARRIER_HZ):
    """Resonance of a series inductance with the capacitance that the port admittance shows."""
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise PowerError(f"the port is not capacitive ({capacitance * 1e15:.2f} fF)")
    return 1 / (2 * math.pi * math.sqrt(inductance_h * capacitance))


def nominal_coil_h(include=COIL_INCLUDE):
    text = Path(include).read_text()
    match = re.search(r"^\.param\s+coil_nominal\s*=\s*([0-9.]+)n\s*$", text, re.MULTILINE)
    if not match:
        raise PowerError(f"{include}: no coil_nominal in nH")
    return float(match.group(1)) * 1e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", default="rail_low.raw")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.raw
    try:
        traces = read_traces(path, TRACES)
        time = traces["time"]
        final_v = settled_final_value(time, traces["v(vrail)"])
        rail_v = mean_over_periods(time, traces["v(vrail)"])
        admittance = port_admittance(time, traces["v(rf_p)"] - traces["v(rf_n)"], traces["i(vport)"])
        resonance = resonance_hz(admittance, nominal_coil_h())
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# fitted final rail {final_v:.4f} V")
    print(f"# port {admittance.real * 1e6:.2f} uS and {admittance.imag / (2 * math.pi * CARRIER_HZ) * 1e15:.2f} fF")
    print(f"rail_v = {rail_v:.4f}")
    print(f"resonance_mhz = {resonance / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
