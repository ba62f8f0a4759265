#!/usr/bin/env python3
"""Figures of the tuner and slave testbenches from ngspice wrdata files."""

import argparse
import math
import sys

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

MIN_POINTS = 3
MIN_CYCLES = 20
FREQ_CYCLES = 8
AMP_CYCLES = 10
SETTLE_BAND = 0.005
RIPPLE_DELAY = 5e-6
RIPPLE_SPAN = 10e-6
GEAR_SPAN = 5e-6


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    header = rows[0][1]
    if is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (the deck needs set wr_vecnames)")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} (the header has {' '.join(header)})")

    data = []
    for number, fields in rows[1:]:
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}, line {number}: cannot parse {lines[number - 1].strip()!r}")
        data.append(values)
    if len(data) < MIN_POINTS:
        raise MeasureError(f"{path}: too few points ({len(data)}, at least {MIN_POINTS} needed)")

    table = np.array(data)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale column {header[0]} is not increasing")
    return [table[:, header.index(name)] for name in names]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def rising_crossings(time, signal, level):
    index = np.flatnonzero((signal[:-1] <= level) & (signal[1:] > level))
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure_tuner(path, fref, vdd, release):
    time, m1, lock = read_wrdata(path, ["time", "m1", "lock"])

    edges = rising_crossings(time, m1, 0.0)
    cycles = max(len(edges) - 1, 0)
    if cycles < MIN_CYCLES:
        raise MeasureError(f"{path}: only {cycles} cycles of m1, the oscillator did not start")

    # frequency of each cycle, at the edge that ends it
    cycle_freq = 1 / np.diff(edges)
    cycle_time = edges[1:]
    outside = np.abs(cycle_freq / fref - 1) > SETTLE_BAND
    settled = not outside[-1]
    if not settled:
        freq_settle = time[-1]
    elif outside.any():
        freq_settle = cycle_time[outside][-1]
    else:
        # in the band from the first cycle, so settled as soon as it was known
        freq_settle = cycle_time[0]

    # frequency over 8 cycles, for the swing after lock
    freq = FREQ_CYCLES / (edges[FREQ_CYCLES:] - edges[:-FREQ_CYCLES])
    freq_time = edges[FREQ_CYCLES:]

    # peak-to-peak over 10 cycles
    bounds = np.searchsorted(time, edges)
    highs = np.maximum.reduceat(m1, bounds)[:-1]
    lows = np.minimum.reduceat(m1, bounds)[:-1]
    spans = sliding_window_view(highs, AMP_CYCLES).max(axis=1) - sliding_window_view(lows, AMP_CYCLES).min(axis=1)
    span_start = edges[:len(spans)]
    after_release = spans[span_start >= release]
    if not after_release.size:
        raise MeasureError(f"{path}: no {AMP_CYCLES}-cycle span of m1 starts after {release} s")

    # lock flag
    locked = lock[-1] > vdd / 2
    lock_rises = rising_crossings(time, lock, vdd / 2)
    lock_rise = lock_rises[-1] if lock_rises.size else time[0]

    # frequency swing after the gear change
    freq_pp = None
    span_end = lock_rise + RIPPLE_DELAY + RIPPLE_SPAN
    if locked and span_end <= time[-1]:
        in_span = (freq_time >= lock_rise + RIPPLE_DELAY) & (freq_time <= span_end)
        if not in_span.any():
            raise MeasureError(f"{path}: no {FREQ_CYCLES}-cycle window of m1 ends within the swing span after lock rose")
        freq_pp = np.ptp(freq[in_span]) / fref * 100

    # largest error of a cycle that ends within the gear change's span after lock
    gear_step = None
    if locked and lock_rise + GEAR_SPAN <= time[-1]:
        in_span = (cycle_time > lock_rise) & (cycle_time <= lock_rise + GEAR_SPAN)
        if not in_span.any():
            raise MeasureError(f"{path}: no cycle of m1 ends within {GEAR_SPAN} s after lock rose")
        gear_step = np.max(np.abs(cycle_freq[in_span] / fref - 1)) * 100

    return {
        "freq_settle_us": freq_settle * 1e6,
        "settled": int(settled),
        "settle_us": freq_settle * 1e6 if settled and locked else None,
        "f_end_mhz": freq[-1] / 1e6,
        "amp_mvpp": spans[-1] * 1e3,
        "amp_peak_mvpp": after_release.max() * 1e3,
        "locked": int(locked),
        "lock_rise_us": lock_rise * 1e6 if locked else None,
        "freq_pp_pct": freq_pp,
        "gear_step_pct": gear_step,
    }


def measure_slave(path, fnom):
    freq, hmag, hph = read_wrdata(path, ["frequency", "hmag", "hph"])

    if freq[0] <= 0:
        raise MeasureError(f"{path}: the sweep must start above 0 Hz for log interpolation")
    gain = hmag[0]
    if gain <= 0:
        raise MeasureError(f"{path}: zero low-frequency gain")
    # a lowpass has a real gain at dc, so take the multiple of pi nearest the first point
    # as the reference to avoid the small lag that the first point already has
    phase = hph - math.pi * round(hph[0] / math.pi)
    log_freq = np.log(freq)
    log_mag = np.log(np.maximum(hmag, 1e-30 * gain))

    below_3db = np.flatnonzero(hmag < gain / math.sqrt(2))
    past_90 = np.flatnonzero(phase < -math.pi / 2)
    if not past_90.size:
        raise MeasureError(f"{path}: not a stable lowpass, the phase never falls through -90 degrees")
    if not below_3db.size:
        raise MeasureError(f"{path}: not a stable lowpass, the magnitude never falls below -3 dB")

    fc = crossing_freq(log_freq, log_mag, math.log(gain / math.sqrt(2)), below_3db[0])
    f0 = crossing_freq(log_freq, phase, -math.pi / 2, past_90[0])
    phase_fc = np.interp(math.log(fc), log_freq, phase)
    mag_f0 = math.exp(quadratic_at(log_freq, log_mag, math.log(f0)))

    return {
        "gain_dc": gain,
        "fc_mhz": fc / 1e6,
        "fc_err_pct": abs(fc / fnom - 1) * 100,
        "fc_dev_pct": (fc / fnom - 1) * 100,
        "f0_mhz": f0 / 1e6,
        "phase_fc_deg": math.degrees(phase_fc),
        "q": mag_f0 / gain,
    }


def crossing_freq(log_freq, values, level, index):
    """Frequency where values cross level between index-1 and index, linear in log frequency."""
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return math.exp(log_freq[index - 1] + fraction * (log_freq[index] - log_freq[index - 1]))


def quadratic_at(log_freq, values, log_point):
    """Parabola through the three points from the one below log_point, so that a sharp peak is not cut."""
    start = int(np.clip(np.searchsorted(log_freq, log_point) - 1, 0, len(log_freq) - 3))
    window = slice(start, start + 3)
    return np.polyfit(log_freq[window] - log_point, values[window], 2)[-1]


def plain(value):
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a tuner or slave testbench run.")
    benches = parser.add_subparsers(dest="bench", required=True)
    tuner = benches.add_parser("tuner", help="transient with columns time, m1, lock")
    tuner.add_argument("file")
    tuner.add_argument("--fref", type=float, required=True, help="reference frequency (Hz)")
    tuner.add_argument("--vdd", type=float, required=True, help="supply (V), lock is high above vdd/2")
    tuner.add_argument("--release", type=float, default=3e-6,
                       help="earliest start of the overshoot span (s, default 3e-6)")
    slave = benches.add_parser("slave", help="AC sweep with columns frequency, hmag, hph")
    slave.add_argument("file")
    slave.add_argument("--fnom", type=float, default=5e6, help="nominal cutoff (Hz, default 5e6)")
    args = parser.parse_args(argv)

    try:
        if args.bench == "tuner":
            figures = measure_tuner(args.file, args.fref, args.vdd, args.release)
        else:
            figures = measure_slave(args.file, args.fnom)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {plain(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
