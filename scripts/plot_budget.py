#!/usr/bin/env python3
"""Tuning range and frequency-loop gain of the block benches, one run folder of the loop
budget a corner, as two small PNGs."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_budget as budget  # noqa: E402


def read_run(folder):
    folder = Path(folder)
    found = []
    for log in sorted(folder.glob("sweep_*.log")):
        found += budget.rows(log.read_text(errors="replace"), "budget_point", len(budget.POINT_COLUMNS), log.name)
    sweep = budget.points_table(found)
    (point,) = budget.rows((folder / "point.log").read_text(errors="replace"), "budget_point",
                           len(budget.POINT_COLUMNS), "point.log")
    point = dict(zip(budget.POINT_COLUMNS, point))
    gears = {int(row[0]): row[1:] for row in budget.rows((folder / "pd.log").read_text(errors="replace"),
                                                          "budget_pd", 5, "pd.log")}
    if sorted(gears) != [0, 1]:
        raise budget.BudgetError(f"{folder / 'pd.log'}: expected one line for each gear")
    vi = budget.read_complex(folder / "vi_ac.dat", "hv_re", "hv_im")
    loops = {}
    for code, gear in ((0, "wide"), (1, "narrow")):
        freq, impedance = budget.read_complex(folder / f"lpf_ac_{gear}.dat", "z_re", "z_im")
        mirror = budget.read_complex(folder / f"pd_ac_{gear}.dat", "ivc_re", "ivc_im")
        loops[gear] = (freq, budget.frequency_loop(freq, gears[code][0], impedance,
                                                   budget.interpolate_complex(*vi, freq),
                                                   budget.interpolate_complex(*mirror, freq), point["kvco"]))
    return sweep, loops


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="+", help="loop budget run folders, one a corner, named after it")
    parser.add_argument("--range-out", required=True)
    parser.add_argument("--loop-out", required=True)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = []
    try:
        for folder in args.folder:
            runs.append((Path(folder).name, *read_run(folder)))
    except (budget.BudgetError, OSError) as error:
        print(f"plot_budget.py: {error}", file=sys.stderr)
        return 1

    # tuning range
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
    for corner, sweep, _ in runs:
        axis.plot(sweep["vc"], sweep["fu"] / 1e6, lw=0.9, label=corner)
    axis.axhspan(4.05, 6.05, color="0.88")
    axis.axhline(5.5 / 3, color="0.5", lw=0.6, ls="--")
    axis.axhline(3 * 4.5, color="0.5", lw=0.6, ls="--")
    axis.set_xlabel("vc (V)")
    axis.set_ylabel("unit f_u at the locked vqn (MHz)")
    axis.set_ylim(0, 16)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(args.range_out)

    # frequency loop gain, both gears
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6), dpi=90)
    for number, (corner, _, loops) in enumerate(runs):
        colour = f"C{number}"
        for gear, style in (("wide", "-"), ("narrow", "--")):
            freq, loop = loops[gear]
            label = f"{corner} {gear}" if gear == "wide" else None
            magnitude.loglog(freq, np.abs(loop), style, color=colour, lw=0.9, label=label)
            angle = np.degrees(np.unwrap(np.angle(loop)))
            angle -= 360 * np.ceil((angle[0] - 90) / 360)
            phase.semilogx(freq, angle, style, color=colour, lw=0.9)
    magnitude.axhline(1, color="0.5", lw=0.6)
    magnitude.set_ylabel("|L|")
    magnitude.set_ylim(1e-2, 1e4)
    magnitude.legend(fontsize=7, ncol=3)
    phase.axhline(-180, color="0.5", lw=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz), solid wide gear, dashed narrow")
    figure.tight_layout()
    figure.savefig(args.loop_out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
