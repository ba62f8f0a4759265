#!/usr/bin/env python3
"""Frequency, amplitude and lock of a tuner run against time, as a small PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MIN_CYCLES, MeasureError, read_wrdata, rising_crossings  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="+", help="tuner.dat written by the tuner testbench, one or more runs")
    parser.add_argument("--label", action="append", default=[], help="legend name of each run, in order")
    parser.add_argument("--fref", type=float, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=90)
    for number, path in enumerate(args.file):
        label = args.label[number] if number < len(args.label) else None
        try:
            time, m1, lock = read_wrdata(path, ["time", "m1", "lock"])
        except MeasureError as error:
            print(f"plot_tuner.py: {error}", file=sys.stderr)
            return 1
        edges = rising_crossings(time, m1, 0.0)
        if len(edges) <= MIN_CYCLES:
            print(f"plot_tuner.py: {path}: the oscillator did not start", file=sys.stderr)
            return 1

        # frequency and peak-to-peak of each cycle
        freq = 1 / np.diff(edges)
        bounds = np.searchsorted(time, edges)
        spans = (np.maximum.reduceat(m1, bounds) - np.minimum.reduceat(m1, bounds))[:-1]
        top.plot(edges[1:] * 1e6, freq / 1e6, lw=0.8, label=label)
        middle.plot(edges[:-1] * 1e6, spans * 1e3, lw=0.8)
        bottom.plot(time * 1e6, lock, lw=0.8)
    top.axhspan(args.fref * 0.995 / 1e6, args.fref * 1.005 / 1e6, color="0.85")
    top.set_ylabel("f (MHz)")
    top.set_ylim(args.fref * 0.8 / 1e6, args.fref * 1.2 / 1e6)
    if args.label:
        top.legend(fontsize=7, ncol=len(args.label))
    middle.axhspan(308.75, 341.25, color="0.85")
    middle.set_ylabel("m1 (mVpp)")
    bottom.set_ylabel("lock (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
