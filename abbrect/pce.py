"""PCE of the whole top at -8 dBm into 60 kOhm, at code 16 and at the best code."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from abbrect.power import (
    CARRIER_HZ,
    WINDOW_PERIODS,
    PowerError,
    available_power,
    measure_traces,
    pick_best,
)
from abbrect.spice import Session, settle

LOAD_OHMS = 60e3
INPUT_DBM = -8
MID_CODE = 16
TRACES = ("v(vrail)", "v(rf_p)", "v(rf_n)", "i(vport)")

# HOLD AT EACH CODE
# Code 16 starts from a set rail with every other node discharged, as a fresh run would. Later
# codes start from the settled state of the code before, so they need less.
FIRST_US = 3.0
NEXT_US = 2.0
CHUNK_US = 0.5
CHUNKS = 8  # looks after the first one, at each code
SEARCH_CODES = 10  # bound on the codes visited by the climb
OPEN_OHMS = 1e12

DECK = """pce climb over codes from code {code}
.include {header}
.include {netlist}
.param dbm = {dbm}
.param coil_scale = 1
.include {root}/benches/source.inc
.include {root}/benches/harness.inc
.include {root}/circuit/abbrect.spice

* CODE FROM RAIL-LEVEL LOGIC
{code_lines}
.include {root}/benches/search_idle.inc

* DEVICE AND LOAD
xdut rf_p rf_n vrail 0 ibias vref clk_in clk rst_n cmp b4 b3 b2 b1 b0 track_a track_b strobe abbrect
rload vrail 0 {load:g}
.ic v(vrail)={start_v:.4f}

* The run stops at each code and goes on from there, so tstop only bounds the climb.
.option klu
.tran 20p {limit_us:g}u 0 50p uic
.save vrail rf_p rf_n i(vport)
.end
"""


def source_peak(dbm):
    return (400 * 10 ** ((dbm - 30) / 10)) ** 0.5


def code_pulls(code):
    """Resistance of each bit's 1 kOhm pull to the rail and to vss; the unused one is open."""
    pulls = {}
    for bit in range(4, -1, -1):
        high = (code >> bit) & 1
        pulls[f"rcode{bit}_high"] = 1e3 if high else OPEN_OHMS
        pulls[f"rcode{bit}_low"] = OPEN_OHMS if high else 1e3
    return pulls


def code_lines(code):
    pulls = code_pulls(code)
    lines = []
    for bit in range(4, -1, -1):
        lines.append(f"rcode{bit}_high vrail b{bit} {pulls[f'rcode{bit}_high']:g}")
        lines.append(f"rcode{bit}_low b{bit} 0 {pulls[f'rcode{bit}_low']:g}")
    return "\n".join(lines)


def set_code(session, code):
    for name, ohms in code_pulls(code).items():
        session.command(f"alter {name} = {ohms:g}")


def input_peak(traces, frequency=CARRIER_HZ, periods=WINDOW_PERIODS):
    """Largest differential input over the last whole periods of a record."""
    time = traces["time"]
    if time[-1] - time[0] < periods / frequency:
        raise PowerError(f"record shorter than {periods} periods")
    window = time >= time[-1] - periods / frequency
    return float(np.max(np.abs(traces["v(rf_p)"][window] - traces["v(rf_n)"][window])))


def judge(traces):
    return measure_traces(traces, port_p="v(rf_p)", port_n="v(rf_n)", branch="i(vport)",
                          rail="v(vrail)", load_ohms=LOAD_OHMS,
                          available_w=available_power(source_peak(INPUT_DBM)))


def search(visit):
    """Hill-climb over codes from mid code, one code at a time, in the better direction.

    visit(code) holds the circuit at a code until it settles and returns its result.
    """
    results = {}

    def load_at(code):
        if code not in results:
            if len(results) >= SEARCH_CODES:
                raise PowerError(f"search visited more than {SEARCH_CODES} codes")
            results[code] = visit(code)
        return results[code].load_w

    for code in (MID_CODE, MID_CODE + 1, MID_CODE - 1):
        load_at(code)
    step = 1 if results[MID_CODE + 1].load_w > results[MID_CODE - 1].load_w else -1
    code = MID_CODE
    while 0 <= code + step <= 31 and load_at(code + step) > results[code].load_w:
        code += step
    return results


def start(folder, start_v):
    """The pce run loaded at code 16, with the rail set to start_v."""
    limit_us = FIRST_US + (SEARCH_CODES - 1) * NEXT_US + SEARCH_CODES * CHUNKS * CHUNK_US
    deck = folder / "pce.sp"
    deck.write_text(DECK.format(
        code=MID_CODE, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        dbm=INPUT_DBM, root=Path.cwd(), code_lines=code_lines(MID_CODE), load=LOAD_OHMS,
        start_v=start_v, limit_us=limit_us))
    session = Session(folder / "pce.log")
    session.load(deck)
    return session


def hold(session, start_s, first_s):
    """The settled result and record of the code set at start_s."""
    return settle(session, start_s, first_s, CHUNK_US * 1e-6, CHUNKS, TRACES, judge)


def climb(folder, start_v):
    """The search on one transient run that is held at each code in turn."""
    session = start(folder, start_v)
    peaks = {}
    held = {}

    def visit(code):
        if code == MID_CODE and not held:
            start_s, first_s = 0.0, FIRST_US * 1e-6
        else:
            start_s, first_s = session.vector("time")[-1], NEXT_US * 1e-6
            set_code(session, code)
        result, traces = hold(session, start_s, first_s)
        peaks[code] = input_peak(traces)
        held[code] = (start_s, traces["time"][-1])
        return result

    try:
        results = search(visit)
    finally:
        session.close()
    return results, peaks, held


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start-v", type=float, default=1.65, help="rail at the start of the run")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pce"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results, peaks, held = climb(folder, args.start_v)
        best = pick_best({code: result.load_w for code, result in results.items()})
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for code in sorted(results):
        result = results[code]
        start_s, end_s = held[code]
        print(f"# code {code}: rail {result.rail_v:.4f} V, load {result.load_uw:.2f} uW, "
              f"absorbed {result.absorbed_uw:.2f} uW, settle gap {100 * result.settle_gap:.2f}%, "
              f"held {start_s * 1e6:.2f} to {end_s * 1e6:.2f} us")
    print(f"pce_pct = {results[best].pce_pct:.3f}")
    print(f"rail_mid_v = {results[MID_CODE].rail_v:.4f}")
    print(f"best_code = {best}")
    print(f"absorbed_uw = {results[best].absorbed_uw:.3f}")
    print(f"vdiff_peak_v = {peaks[best]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
