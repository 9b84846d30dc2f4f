"""Settle check of the pce measurement (design review R4), run by hand outside CI.

PCE at code 16 is measured twice, from a rail started 5% above and 5% below the given final
rail, each held until the settling test of the pce bench accepts it. The two must agree
within 1%.

    PYTHONPATH=. SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=build/settle \
        python3 scripts/settle_check.py --final-v 1.55
"""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

from abbrect import pce


def mid_code(folder, start_v):
    session = pce.start(folder, start_v)
    try:
        result, _ = pce.hold(session, 0.0, pce.FIRST_US * 1e-6)
    finally:
        session.close()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--final-v", type=float, required=True, help="settled rail at code 16")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/settle"))
    results = {}
    for label, scale in (("high", 1.05), ("low", 0.95)):
        sub = folder / label
        sub.mkdir(parents=True, exist_ok=True)
        # ngspice keeps one circuit a process
        with ProcessPoolExecutor(max_workers=1, mp_context=get_context("spawn")) as pool:
            result = pool.submit(mid_code, sub, scale * args.final_v).result()
        results[label] = result
        print(f"start {label} ({scale * args.final_v:.4f} V): rail {result.rail_v:.4f} V, "
              f"pce {result.pce_pct:.3f}%, settle gap {100 * result.settle_gap:.2f}%")
    high, low = results["high"].pce_pct, results["low"].pce_pct
    spread = abs(high - low) / ((high + low) / 2)
    print(f"spread_pct = {100 * spread:.3f}")
    print("settle check " + ("PASS" if spread <= 0.01 else "FAIL") + " (limit 1%)")
    return 0 if spread <= 0.01 else 1


if __name__ == "__main__":
    sys.exit(main())
