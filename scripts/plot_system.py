#!/usr/bin/env python3
"""Plots rail, rst_n and tuning code of the whole-circuit run against time."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from abbrect.power import read_traces
from abbrect.system import BITS


def main(raw, png):
    traces = read_traces(raw, ["v(vrail)", "v(rst_n)", *BITS])
    time_us = traces["time"] * 1e6
    code = np.zeros(len(time_us), dtype=int)
    for name in BITS:
        code = 2 * code + (traces[name] > 0.75)

    figure, (voltage, codes) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    voltage.plot(time_us, traces["v(vrail)"], label="vrail")
    voltage.plot(time_us, traces["v(rst_n)"], label="rst_n")
    voltage.set_ylabel("V")
    voltage.legend(loc="lower right")
    voltage.grid(True, alpha=0.3)
    codes.step(time_us, code, where="post")
    codes.set_ylabel("code")
    codes.set_xlabel("time (us)")
    codes.grid(True, alpha=0.3)
    voltage.set_title("Power-up and search at -8 dBm into 60 kOhm, coil +5%, tt")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
