"""PCE of the whole top at -8 dBm into 60 kOhm, at code 16 and at the best code."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from abbrect.power import (
    CARRIER_HZ,
    WINDOW_PERIODS,
    NotSettled,
    PowerError,
    available_power,
    measure,
    pick_best,
    read_traces,
)

LOAD_OHMS = 60e3
INPUT_DBM = -8
MID_CODE = 16
RUN_US = 3.0
RESTARTS = 2  # extra runs from the fitted final value when a run has not settled
SEARCH_RUNS = 10  # bound on the runs of the search over codes
RAWS = {}  # settled run of each code

DECK = """pce run at code {code}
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

.tran 20p {run_us}u 0 50p uic
.control
set filetype=binary
save vrail rf_p rf_n i(vport)
run
write {raw} vrail rf_p rf_n i(vport)
.endc
.end
"""


def source_peak(dbm):
    return (400 * 10 ** ((dbm - 30) / 10)) ** 0.5


def code_lines(code):
    lines = []
    for bit in range(4, -1, -1):
        if (code >> bit) & 1:
            lines.append(f"rcode{bit} vrail b{bit} 1k")
        else:
            lines.append(f"rcode{bit} b{bit} 0 1k")
    return "\n".join(lines)


def simulate(folder, code, start_v, tag):
    deck = folder / f"pce_{tag}.sp"
    raw = folder / f"pce_{tag}.raw"
    deck.write_text(DECK.format(
        code=code, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        dbm=INPUT_DBM, root=Path.cwd(), code_lines=code_lines(code), load=LOAD_OHMS,
        start_v=start_v, run_us=RUN_US, raw=raw.name))
    log = folder / f"pce_{tag}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not raw.exists():
        raise PowerError(f"ngspice failed on {deck.name}, see {log}")
    return raw


def input_peak(raw, frequency=CARRIER_HZ, periods=WINDOW_PERIODS):
    """Largest differential input over the last whole periods of a run."""
    traces = read_traces(raw, ["v(rf_p)", "v(rf_n)"])
    time = traces["time"]
    window = time >= time[-1] - periods / frequency
    return float(np.max(np.abs(traces["v(rf_p)"][window] - traces["v(rf_n)"][window])))


def run_code(folder, code, start_v):
    """Settled result at one code, restarting from the fitted final value when needed."""
    for attempt in range(RESTARTS + 1):
        raw = simulate(folder, code, start_v, f"{code}_{attempt}")
        try:
            result = measure(raw, port_p="v(rf_p)", port_n="v(rf_n)", branch="i(vport)",
                             rail="v(vrail)", load_ohms=LOAD_OHMS,
                             available_w=available_power(source_peak(INPUT_DBM)))
            RAWS[code] = raw
            return result
        except NotSettled as error:
            print(f"code {code}: {error}; restarting from {error.final_v:.4f} V", file=sys.stderr)
            start_v = error.final_v
    raise PowerError(f"code {code} did not settle in {RESTARTS + 1} runs")


def search(folder, start_v):
    """Hill-climb over codes from mid code, one code at a time, in the better direction."""
    results = {MID_CODE: run_code(folder, MID_CODE, start_v)}
    runs = 1

    def visit(code):
        nonlocal runs
        if code not in results:
            if runs >= SEARCH_RUNS:
                raise PowerError(f"search took more than {SEARCH_RUNS} runs")
            nearest = min(results, key=lambda known: abs(known - code))
            results[code] = run_code(folder, code, results[nearest].final_v)
            runs += 1
        return results[code].load_w

    for neighbour in (MID_CODE + 1, MID_CODE - 1):
        visit(neighbour)
    step = 1 if results[MID_CODE + 1].load_w > results[MID_CODE - 1].load_w else -1
    code = MID_CODE
    while 0 <= code + step <= 31 and visit(code + step) > results[code].load_w:
        code += step
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start-v", type=float, default=1.65, help="rail at the start of the first run")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pce"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = search(folder, args.start_v)
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    best = pick_best({code: result.load_w for code, result in results.items()})
    try:
        peak = input_peak(RAWS[best])
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for code in sorted(results):
        result = results[code]
        print(f"# code {code}: rail {result.rail_v:.4f} V, load {result.load_uw:.2f} uW, "
              f"absorbed {result.absorbed_uw:.2f} uW, settle gap {100 * result.settle_gap:.2f}%")
    print(f"pce_pct = {results[best].pce_pct:.3f}")
    print(f"rail_mid_v = {results[MID_CODE].rail_v:.4f}")
    print(f"best_code = {best}")
    print(f"absorbed_uw = {results[best].absorbed_uw:.3f}")
    print(f"vdiff_peak_v = {peak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
