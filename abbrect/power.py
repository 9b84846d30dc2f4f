import math
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar
from spicelib import RawRead

CARRIER_HZ = 900e6
WINDOW_PERIODS = 50
SETTLE_TOLERANCE = 0.005
FIT_SKIP = 0.1
SOURCE_OHMS = 50.0
HEADER_LIMIT = 1 << 20


class PowerError(Exception):
    """A raw file or a record that can't be measured."""


class NotSettled(PowerError):
    """The rail is still further from its fitted final value than the tolerance."""

    def __init__(self, message, gap, final_v, window_v):
        super().__init__(message)
        self.gap = gap
        self.final_v = final_v
        self.window_v = window_v


@dataclass(frozen=True)
class PowerResult:
    absorbed_w: float  # mean (v(p) - v(n)) * i(branch) into the port
    load_w: float  # mean v(rail)^2 / R
    rail_v: float  # rail mean over the window
    final_v: float  # fitted final value of the rail
    available_w: float
    pce_pct: float
    settle_gap: float  # |rail_v - final_v| / final_v

    @property
    def absorbed_uw(self):
        return self.absorbed_w * 1e6

    @property
    def load_uw(self):
        return self.load_w * 1e6

    @property
    def available_uw(self):
        return self.available_w * 1e6


def available_power(peak_v, source_ohms=SOURCE_OHMS):
    """Available power in W of a source with the given peak open-circuit voltage."""
    return peak_v**2 / (8 * source_ohms)


# RAW FILE


def _read_header(path):
    with open(path, "rb") as raw:
        blob = raw.read(HEADER_LIMIT)

    fields = {}
    names = []
    offset = 0
    in_variables = False
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise PowerError(f"{path}: garbled header, no Binary: or Values: line")
        try:
            line = blob[offset:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise PowerError(f"{path}: garbled header, non-text bytes at offset {offset}") from None
        offset = end + 1

        if line in ("Binary:", "Values:"):
            kind = line[:-1].lower()
            break
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise PowerError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise PowerError(f"{path}: garbled header line {line!r}")
        fields[key.strip()] = value.strip()
        in_variables = key.strip() == "Variables"

    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError) as error:
        raise PowerError(f"{path}: garbled header field {error}") from None
    if variables != len(names) or variables < 2:
        raise PowerError(f"{path}: header announces {variables} variables and lists {len(names)}")
    if names[0] != "time":
        raise PowerError(f"{path}: not a transient record (axis {names[0]!r})")
    if "real" not in flags:
        raise PowerError(f"{path}: only real data can be measured (flags {flags})")
    if points < 2:
        raise PowerError(f"{path}: header announces {points} points")
    return kind, offset, variables, points, names


def _count_ascii_values(path, offset):
    with open(path, "rb") as raw:
        raw.seek(offset)
        text = raw.read()
    points = values = 0
    for line in text.splitlines():
        if line.startswith(b"Title:"):
            break
        if not line.strip():
            continue
        values += 1
        if not line[:1].isspace():
            points += 1
    return points, values


def read_traces(path, names):
    """Read the time axis and the named traces (as in the raw file, e.g. "v(rf_p)", "i(vport)").

    Returns a dict of float arrays keyed by the given names, plus "time".
    """
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path}: no such raw file")

    kind, offset, variables, points, listed = _read_header(path)

    # The length is checked against the header here rather than left to the reader.
    if kind == "binary":
        expected = offset + points * variables * 8
        size = path.stat().st_size
        if size < expected:
            raise PowerError(f"{path}: truncated, {size} bytes where the header announces {expected}")
    else:
        found_points, found_values = _count_ascii_values(path, offset)
        if found_points < points or found_values < points * variables:
            raise PowerError(f"{path}: truncated, {found_points} of {points} points")

    missing = [name for name in names if name.lower() not in listed]
    if missing:
        raise PowerError(f"{path}: no trace {', '.join(missing)} (traces: {', '.join(listed)})")

    try:
        raw = RawRead(path, traces_to_read=[name.lower() for name in names],
                      dialect="ngspice", verbose=False)
        traces = {"time": np.asarray(raw.get_wave("time"), dtype=float)}
        for name in names:
            traces[name] = np.asarray(raw.get_wave(name.lower()), dtype=float)
    except Exception as error:
        raise PowerError(f"{path}: unreadable ({error})") from error

    for name, wave in traces.items():
        if len(wave) != points:
            raise PowerError(f"{path}: {name} has {len(wave)} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise PowerError(f"{path}: {name} contains NaN or infinite values")
    steps = np.diff(traces["time"])
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise PowerError(f"{path}: time does not increase after point {index}")
    return traces


# PERIOD AVERAGES


def _integral_at(time, values, cumulative, at):
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    fraction = (at - time[index]) / (time[index + 1] - time[index])
    value_at = values[index] + fraction * (values[index + 1] - values[index])
    return cumulative[index] + 0.5 * (at - time[index]) * (values[index] + value_at)


def period_means(time, values, frequency=CARRIER_HZ, periods=None):
    """Means of values over whole carrier periods, the last one ending at the last time point.

    Values are integrated by the trapezoidal rule on the simulator's own points, with linear
    interpolation at the period boundaries. Returns (centres, means) with the oldest period
    first. With periods=None every whole period in the record is taken.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    period = 1.0 / frequency
    available = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-12)))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise PowerError(f"record holds {available} whole periods, {periods} needed")

    bounds = time[-1] - period * np.arange(periods, -1, -1)
    bounds[0] = max(bounds[0], time[0])
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * np.diff(time) * (values[1:] + values[:-1]))))
    integrals = np.diff(_integral_at(time, values, cumulative, bounds))
    return 0.5 * (bounds[1:] + bounds[:-1]), integrals / np.diff(bounds)


def mean_over_periods(time, values, frequency=CARRIER_HZ, periods=WINDOW_PERIODS):
    """Mean of values over the last whole periods of the record."""
    _, means = period_means(time, values, frequency, periods)
    return float(np.mean(means))


# SETTLING


def _fit_exponential(time, values):
    start = time[0]
    span = time[-1] - start
    ones = np.ones_like(time)

    def solve(log_tau):
        decay = np.exp(-(time - start) / math.exp(log_tau))
        matrix = np.column_stack((ones, decay))
        coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        residual = values - matrix @ coefficients
        return coefficients, float(residual @ residual)

    # A grid first, so the bounded search starts in the right basin.
    step = time[1] - time[0]
    grid = np.linspace(math.log(step), math.log(span), 120)
    errors = [solve(point)[1] for point in grid]
    best = int(np.argmin(errors))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, len(grid) - 1)]
    log_tau = minimize_scalar(lambda point: solve(point)[1], bounds=(low, high), method="bounded").x
    (final, amplitude), _ = solve(log_tau)
    return float(final), float(amplitude), math.exp(log_tau)


def settled_final_value(time, rail, frequency=CARRIER_HZ, window=WINDOW_PERIODS,
                        tolerance=SETTLE_TOLERANCE, skip=FIT_SKIP):
    """Fit a + b*exp(-t/tau) to per-period rail means and return a.

    The fit takes the whole record but its first skip share, where the start-up of the other
    nodes still shows. A narrower fit on a nearly flat tail follows the clock ripple and can
    put the final value anywhere, so the record must hold the approach itself. Raises
    NotSettled unless the mean of the last window lies within tolerance of a.
    """
    centres, means = period_means(time, rail, frequency)
    minimum = 2 * window
    first = int(len(means) * skip)
    if len(means) - first < minimum:
        raise PowerError(f"record holds {len(means)} whole periods, at least "
                         f"{int(math.ceil(minimum / (1 - skip)))} needed to fit settling")
    final, _, tau = _fit_exponential(centres[first:], means[first:])

    window_v = float(np.mean(means[-window:]))
    gap = abs(window_v - final) / abs(final) if final != 0 else math.inf
    if not gap <= tolerance:
        raise NotSettled(
            f"rail not settled: last {window}-period mean {window_v:.4f} V is {100 * gap:.2f}% from "
            f"the fitted final value {final:.4f} V (tau {tau * 1e9:.0f} ns), limit {100 * tolerance:.1f}%",
            gap, final, window_v)
    return final


# MEASUREMENT


def measure(path, *, port_p, port_n, branch, rail, load_ohms, available_w,
            frequency=CARRIER_HZ, window=WINDOW_PERIODS):
    """Absorbed power, load power and PCE from one transient raw file.

    port_p and port_n are voltage traces (port_n=None for ground), branch is the current into
    the port at port_p (a 0 V source from the feed to the port), rail is the loaded rail's
    voltage trace. Raises PowerError, or NotSettled when the rail has not settled.
    """
    names = [name for name in (port_p, port_n, branch, rail) if name is not None]
    return measure_traces(read_traces(path, names), port_p=port_p, port_n=port_n, branch=branch,
                          rail=rail, load_ohms=load_ohms, available_w=available_w,
                          frequency=frequency, window=window)


def measure_traces(traces, *, port_p, port_n, branch, rail, load_ohms, available_w,
                   frequency=CARRIER_HZ, window=WINDOW_PERIODS):
    """As measure, on traces already read: "time" and the named arrays."""
    time = traces["time"]

    final_v = settled_final_value(time, traces[rail], frequency, window)

    port_v = traces[port_p] - (traces[port_n] if port_n is not None else 0.0)
    absorbed_w = mean_over_periods(time, port_v * traces[branch], frequency, window)
    load_w = mean_over_periods(time, traces[rail] ** 2, frequency, window) / load_ohms
    rail_v = mean_over_periods(time, traces[rail], frequency, window)
    return PowerResult(
        absorbed_w=absorbed_w,
        load_w=load_w,
        rail_v=rail_v,
        final_v=final_v,
        available_w=available_w,
        pce_pct=100 * load_w / available_w,
        settle_gap=abs(rail_v - final_v) / abs(final_v),
    )


# PICKING


def _checked(values):
    if not values:
        raise PowerError("nothing to pick from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise PowerError(f"entry {key!r} is {value}")
    return sorted(values)


def pick_best(values: Mapping):
    """Key of the highest value. Equal values go to the smallest key."""
    keys = _checked(values)
    return max(keys, key=lambda key: values[key])


def pick_worst(values: Mapping):
    """Key of the lowest value. Equal values go to the smallest key."""
    keys = _checked(values)
    return min(keys, key=lambda key: values[key])
