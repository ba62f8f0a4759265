#!/usr/bin/env python3
"""Magnitude and phase of the slave channel's response, one slave run a corner, as a small PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="+", help="slave_ac.dat written by the slave bench, one or more runs")
    parser.add_argument("--label", action="append", default=[], help="legend name of each run, in order")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    for number, path in enumerate(args.file):
        label = args.label[number] if number < len(args.label) else None
        try:
            freq, gain, angle = read_wrdata(path, ["frequency", "hmag", "hph"])
        except MeasureError as error:
            print(f"plot_slave.py: {error}", file=sys.stderr)
            return 1
        magnitude.semilogx(freq, 20 * np.log10(gain / gain[0]), lw=0.9, label=label)
        phase.semilogx(freq, np.degrees(angle), lw=0.9)
    magnitude.axhline(-3, color="0.5", lw=0.6)
    magnitude.axvline(5e6, color="0.5", lw=0.6)
    magnitude.set_ylabel("gain against dc (dB)")
    magnitude.set_ylim(-40, 5)
    if args.label:
        magnitude.legend(fontsize=7, ncol=3)
    phase.axhline(-90, color="0.5", lw=0.6)
    phase.axvline(5e6, color="0.5", lw=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
