"""Reset release, code steps and search decisions of the whole-circuit power-up run."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abbrect.power import PowerError, mean_over_periods, read_traces

CLOCK_PERIOD = 1e-6
CLOCK_EDGE = 0.1e-6  # first rising edge of the bench clock
READ_DELAY = 0.5e-6  # code is read half a cycle after each edge
MID_CODE = 16
BITS = ("v(b4)", "v(b3)", "v(b2)", "v(b1)", "v(b0)")


@dataclass(frozen=True)
class Decision:
    time: float  # strobe edge
    reference_code: int
    trial_code: int
    reference_v: float  # settled rail at the reference code
    trial_v: float  # settled rail at the trial code
    kept: bool


def crossing(time, values, level, after=0.0):
    """First rising crossing of level after a time, linearly interpolated."""
    above = (values >= level) & (time >= after)
    below = values < level
    candidates = np.nonzero(above[1:] & below[:-1])[0]
    if len(candidates) == 0:
        raise PowerError(f"no rising crossing of {level} V after {after * 1e6:.2f} us")
    index = candidates[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, values, level):
    above = values >= level
    indices = np.nonzero(above[1:] & ~above[:-1])[0]
    return time[indices + 1]


def codes_per_cycle(time, bits, level):
    """Code read half a cycle after each clock edge, as (read times, codes)."""
    reads = np.arange(CLOCK_EDGE + READ_DELAY, time[-1], CLOCK_PERIOD)
    codes = np.zeros(len(reads), dtype=int)
    for bit in bits:
        codes = 2 * codes + (np.interp(reads, time, bit) > level)
    return reads, codes


def settled_rail(time, rail, end):
    """Mean rail over the clock cycle that ends at a given time."""
    window = (time >= end - CLOCK_PERIOD) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise PowerError(f"no rail samples in the cycle before {end * 1e6:.2f} us")
    return float(np.trapezoid(rail[window], time[window]) / (time[window][-1] - time[window][0]))


def decisions(time, rail, reads, codes, strobes):
    """Each strobe with the codes and settled rails that it compared.

    The trial code is the one in place at the strobe, its rail is the cycle before the strobe.
    The reference is the code last kept, with the rail of the cycle before its own strobe (or,
    for the first step, of the cycle before the code first moved).
    """
    result = []
    reference_code = None
    reference_v = None
    for strobe in strobes:
        trial = int(codes[np.searchsorted(reads, strobe) - 1])
        after = np.searchsorted(reads, strobe + CLOCK_PERIOD)
        if after >= len(codes):
            break
        if reference_code is None:
            first_move = np.nonzero(codes != MID_CODE)[0]
            if len(first_move) == 0:
                raise PowerError("strobe before any code change")
            reference_code = MID_CODE
            reference_v = settled_rail(time, rail, reads[first_move[0]] - READ_DELAY)
        trial_v = settled_rail(time, rail, strobe)
        next_code = int(codes[after])
        # A kept trial is held at an end code or followed by a step the same way.
        kept = next_code in (trial, 2 * trial - reference_code)
        result.append(Decision(strobe, reference_code, trial, reference_v, trial_v, kept))
        if kept:
            reference_code, reference_v = trial, trial_v
    return result


def analyse(traces, logic_level=0.75, release_level=0.8):
    time = traces["time"]
    rail = traces["v(vrail)"]
    release = crossing(time, traces["v(rst_n)"], release_level)
    reads, codes = codes_per_cycle(time, [traces[name] for name in BITS], logic_level)
    after_release = reads > release
    changes = int(np.count_nonzero(np.diff(codes[after_release]) != 0))
    if after_release.any() and codes[after_release][0] != MID_CODE:
        raise PowerError(f"code {codes[after_release][0]} at release, not {MID_CODE}")
    strobes = rising_edges(time, traces["v(strobe)"], logic_level)
    strobes = strobes[strobes > release]
    steps = decisions(time, rail, reads, codes, strobes)
    return {
        "release_v": float(np.interp(release, time, rail)),
        "release_us": release * 1e6,
        "code_steps": changes,
        "codes": [int(code) for code in codes[after_release]],
        "decisions": steps,
    }


def first_up_rejected(steps):
    return int(len(steps) > 0 and steps[0].trial_code == MID_CODE + 1 and not steps[0].kept)


def down_steps_gained(steps):
    """Down steps kept after the first reversal, each with a higher settled rail than its reference."""
    count = 0
    for step in steps[1:]:
        if step.trial_code < step.reference_code and step.kept and step.trial_v > step.reference_v:
            count += 1
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", default="system.raw")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.raw
    names = ["v(vrail)", "v(rst_n)", "v(strobe)", *BITS]
    try:
        traces = read_traces(path, names)
        result = analyse(traces)
        rail_v = mean_over_periods(traces["time"], traces["v(vrail)"])
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# codes after release, one a cycle: {' '.join(map(str, result['codes']))}")
    for step in result["decisions"]:
        print(f"# strobe at {step.time * 1e6:.2f} us: code {step.reference_code} at "
              f"{step.reference_v:.4f} V against {step.trial_code} at {step.trial_v:.4f} V, "
              f"{'kept' if step.kept else 'reverted'}")
    print(f"rail_v = {rail_v:.4f}")
    print(f"release_v = {result['release_v']:.4f}")
    print(f"code_steps = {result['code_steps']}")
    print(f"first_up_rejected = {first_up_rejected(result['decisions'])}")
    print(f"down_steps_gained = {down_steps_gained(result['decisions'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
