#!/usr/bin/env python3
"""Model bench: the real-number model of both loops, its parameters fitted to the loop
budget's block benches at the corner, against a transistor run of the master."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_run  # noqa: E402
import loop_budget  # noqa: E402
import measure  # noqa: E402
from bench_run import BenchError  # noqa: E402
from loop_budget import BudgetError  # noqa: E402

MODEL = ROOT / "build" / "model" / "model_run"

# model run: reset released as in the tuner bench, a locked record for the spectrum
RELEASE = 3e-6
STEP_NS = 1.0
TRACE_STEP = 2e-9
STOP = 240e-6
RECORD_START = 40e-6
RECORD_AFTER_LOCK = 5e-6
RECORD_MIN = 40e-6
VC_SPAN = 20e-6
SEED_V = 20e-6

# parts of the model that no block bench gives, from the cells' design: the PD's linear range,
# pair B at 4/3 of pair A, the fast path's trip near 1.5 times the reference's mean square with
# its filter of about two cycles and its 1 uA unwinding sink
PD_LINEAR = 0.165
SQUARE_VPP = 0.23
B_RATIO = 4 / 3
KNEE_WIDTH = 0.01
FAST_RATIO = 1.5
FAST_TAU = 400e-9
FAST_SINK = 1e-6
COMP_HYSTERESIS = 0.005

# fits
POLE_FIT_MAX = 10e6
QAMP_FIT_MIN = 100.0
QAMP_FIT_MAX = 2e6
FIT_MISFIT = 0.1

# transistor run of the master, started near lock
TRAN_SETTLE_START = 4e-6
TRAN_MAX_BLOCKS = 56
TRAN_VC_BAND = 0.5e-3
TRAN_VQN_BAND = 0.3e-3
TRAN_FIGURES = ["tran_end_us", "vc_swing_mv", "vqn_swing_mv", "settled", "vc_avg", "vtn_avg", "vqn_avg", "amp_mvpp"]

UNIT_SPAN = 0.25
UNIT_STEP = 0.005
UNIT_FIT_SPAN = 0.2


class FitError(Exception):
    pass


# curves as the model's Curve class reads them

def hermite(x, y, slope, u):
    """Value and derivative of the cubic Hermite curve through (x, y, slope) at u, held flat outside."""
    x, y, slope = map(np.asarray, (x, y, slope))
    if u <= x[0]:
        return float(y[0]), 0.0
    if u >= x[-1]:
        return float(y[-1]), 0.0
    i = int(np.searchsorted(x, u, side="right")) - 1
    width = x[i + 1] - x[i]
    t = (u - x[i]) / width
    value = ((2 * t**3 - 3 * t**2 + 1) * y[i] + (t**3 - 2 * t**2 + t) * width * slope[i]
             + (-2 * t**3 + 3 * t**2) * y[i + 1] + (t**3 - t**2) * width * slope[i + 1])
    derivative = ((6 * t**2 - 6 * t) * y[i] / width + (3 * t**2 - 4 * t + 1) * slope[i]
                  + (-6 * t**2 + 6 * t) * y[i + 1] / width + (3 * t**2 - 2 * t) * slope[i + 1])
    return float(value), float(derivative)


def curve_lines(name, x, y, slope):
    lines = [f"{name}_count {len(x)}"]
    for i, point in enumerate(zip(x, y, slope)):
        lines += [f"{name}_x[{i}] {point[0]:.9e}", f"{name}_y[{i}] {point[1]:.9e}", f"{name}_slope[{i}] {point[2]:.9e}"]
    return lines


def softplus(x):
    return x if x > 30 else math.log1p(math.exp(x))


# fits

def minimise(error, start, scale=0.5, rounds=400):
    """Nelder-Mead on a vector of log values; returns the best point."""
    points = [np.array(start, float)]
    for i in range(len(start)):
        point = np.array(start, float)
        point[i] += scale
        points.append(point)
    values = [error(point) for point in points]
    for _ in range(rounds):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = error(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = error(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = error(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [error(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def log_misfit(model, data):
    return float(np.sqrt(np.mean(np.abs(np.log(model / data)) ** 2)))


def two_poles(freq, tau_first, tau_second):
    s = 2j * np.pi * np.asarray(freq)
    return 1 / ((1 + s * tau_first) * (1 + s * tau_second))


def fit_two_poles(freq, values, fmax=POLE_FIT_MAX):
    """Time constants of two real poles that fit the response normalised to its first point."""
    freq = np.asarray(freq)
    band = freq <= fmax
    if band.sum() < 10:
        raise FitError("too few points below the fit's top frequency")
    data = np.asarray(values)[band] / values[0]
    if not np.all(np.isfinite(data)) or np.any(data == 0):
        raise FitError("the response has zero or non-finite points")

    def error(logs):
        return log_misfit(two_poles(freq[band], *np.exp(logs)), data)

    starts = [(math.log(1 / (2 * math.pi * first)), math.log(1 / (2 * math.pi * second)))
              for first in (1e6, 3e6, 1e7) for second in (3e6, 3e7, 3e8)]
    best, misfit = min((minimise(error, start) for start in starts), key=lambda result: result[1])
    if misfit > FIT_MISFIT:
        raise FitError(f"two poles leave {100 * misfit:.0f} % rms of the response unexplained")
    return tuple(sorted(np.exp(best), reverse=True))


def qamp_response(freq, gain, c_int, r_zero, leak, tau_first, tau_second):
    """vqn per ampere of oscillator detector current: integrator with its leak and zero
    resistor, the static gain to vqn, and the ripple filter's two poles."""
    s = 2j * np.pi * np.asarray(freq)
    return -gain * (1 + r_zero * (s * c_int + leak)) / (s * c_int + leak) * two_poles(freq, tau_first, tau_second)


def fit_qamp(freq, values, gain, fmin=QAMP_FIT_MIN, fmax=QAMP_FIT_MAX):
    """Integrating capacitance, zero resistor, leak and ripple poles of tune_qamp from its
    transfer, with the static gain from integrator to vqn given."""
    freq = np.asarray(freq)
    values = np.asarray(values)
    band = (freq >= fmin) & (freq <= fmax)
    if band.sum() < 10:
        raise FitError("too few points in the fit's band")
    if gain <= 0:
        raise FitError(f"vqn falls as the integrator rises ({gain:.3g} V/V)")
    data = values[band]
    if values[0].real >= 0:
        raise FitError("more detector current does not lower vqn")

    # start: the low-frequency end gives the leak's pole and the integrating capacitance
    omega = 2 * np.pi * freq[0]
    lead = math.radians(180 - abs(math.degrees(np.angle(values[0]))))
    leak_pole = omega / max(math.tan(lead), 1e-3)
    c_start = gain / (abs(values[0]) * math.hypot(omega, leak_pole))

    def error(logs):
        c_int, r_zero, leak_rate, tau_first, tau_second = np.exp(logs)
        return log_misfit(qamp_response(freq[band], gain, c_int, r_zero, leak_rate * c_int, tau_first, tau_second), data)

    starts = [np.log([c_start, 1 / (2 * math.pi * zero * c_start), leak_pole, tau_first, tau_second])
              for zero in (1e4, 3e4)
              for tau_first, tau_second in ((3e-7, 3e-8), (1e-7, 5e-8))]
    best, misfit = min((minimise(error, start, rounds=1500) for start in starts), key=lambda result: result[1])
    if misfit > FIT_MISFIT:
        raise FitError(f"tune_qamp's fit leaves {100 * misfit:.0f} % rms of its transfer unexplained")
    c_int, r_zero, leak_rate, tau_first, tau_second = np.exp(best)
    return {"c": c_int, "r": r_zero, "leak": leak_rate * c_int, "tau1": max(tau_first, tau_second),
            "tau2": min(tau_first, tau_second), "misfit": misfit}


def fit_cubic(x, current, span=UNIT_FIT_SPAN):
    """Linear and cubic terms of the odd part of a current swept symmetrically about zero."""
    x = np.asarray(x)
    current = np.asarray(current)
    if len(x) < 9 or not np.allclose(x, -x[::-1], atol=1e-9 * max(1.0, np.max(np.abs(x)))):
        raise FitError("the sweep is not symmetric about zero")
    inside = np.abs(x) <= span + 1e-12
    if inside.sum() < 7:
        raise FitError("too few points inside the fit's span")
    odd = 0.5 * (current - current[::-1])
    cubic, _, linear, _ = np.polyfit(x[inside], odd[inside], 3)
    if not (math.isfinite(linear) and math.isfinite(cubic)):
        raise FitError("the cubic fit is not finite")
    return linear, cubic


def unit_tables(points, knee_width=KNEE_WIDTH):
    """The unit's curves over vtn and the V/I's over vc, from the tuning sweep."""
    vc, vtn = points["vc"], points["vtn"]
    rising = np.gradient(vtn, vc)
    keep = [0]
    for i in range(1, len(vc)):
        if vtn[i] - vtn[keep[-1]] > 2e-3 and rising[i] > 0.02:
            keep.append(i)
    keep = np.array(keep[1:] if rising[keep[0]] <= 0.02 else keep)
    if len(keep) < 4:
        raise FitError("vtn rises over fewer than four sweep points")

    tables = {"vi_vtn": (vc, vtn, rising)}
    x = vtn[keep]
    fu = points["fu"][keep]
    tables["unit_fu"] = (x, fu, points["kvco"][keep] / rising[keep])

    # the Q pair's knee: lag0 + slope * width * softplus((vqn_lock - knee) / width) = 0
    lead = points["lag_vqn0"][keep]
    slope = points["dlag_dvqn"][keep]
    good = (lead < 0) & (slope > 0)
    if good.sum() < 4:
        raise FitError("the unit leads at vqn = 0 with a rising lag at fewer than four points")
    ratio = -lead[good] / (slope[good] * knee_width)
    knee = points["vqn_lock"][keep][good] - knee_width * np.log(np.expm1(ratio))
    x_lag = x[good]
    for name, values in (("unit_lag0", lead[good]), ("unit_lag_slope", slope[good]), ("unit_knee", knee)):
        tables[name] = (x_lag, values, np.gradient(values, x_lag))
    return tables


def unit_lag(tables, vtn, vqn, knee_width=KNEE_WIDTH):
    """Excess phase of the model's unit in degrees, and its slope against vqn."""
    lead = hermite(*tables["unit_lag0"], vtn)[0]
    slope = hermite(*tables["unit_lag_slope"], vtn)[0]
    knee = hermite(*tables["unit_knee"], vtn)[0]
    u = (vqn - knee) / knee_width
    return lead + slope * knee_width * softplus(u), slope / (1 + math.exp(-u))


# linearised loops of the model

def filter_impedance(freq, c1, c2, resistance, leak):
    s = 2j * np.pi * np.asarray(freq)
    return 1 / (s * c2 + leak + 1 / (resistance + 1 / (s * c1)))


def frequency_margins(params, tables, vc_lock):
    """Crossover and phase margin of the frequency loop in each gear, from the model's
    parameters and the loop budget's loop equation."""
    vtn, vtn_slope = hermite(*tables["vi_vtn"], vc_lock)
    _, fu_slope = hermite(*tables["unit_fu"], vtn)
    kvco = fu_slope * vtn_slope * params["unit_cm_gain"]
    freq = np.logspace(3, 8, 501)
    vi = two_poles(freq, params["vi_tau1"], params["vi_tau2"])
    result = {"kvco_mhz_per_v": kvco / 1e6}
    for gear in ("wide", "narrow"):
        impedance = filter_impedance(freq, params["lpf_c1"], params["lpf_c2"], params[f"lpf_r_{gear}"],
                                     params[f"lpf_leak_{gear}"])
        mirror = two_poles(freq, params[f"pd_tau1_{gear}"], params[f"pd_tau2_{gear}"])
        pd_gain = -2 / math.pi * params[f"pd_gain_{gear}"] * loop_budget.AMPLITUDE_PP / 2
        fc, pm = loop_budget.crossover(freq, loop_budget.frequency_loop(freq, pd_gain, impedance, vi, mirror, kvco))
        result[f"pll_{gear}_fc_khz"] = fc / 1e3
        result[f"pll_{gear}_pm_deg"] = pm
    return result


def lower_gear(margins):
    return min(margins["pll_wide_pm_deg"], margins["pll_narrow_pm_deg"])


def amplitude_margin(params, tables, vc_lock, vqn_lock):
    vtn = hermite(*tables["vi_vtn"], vc_lock)[0]
    fu = hermite(*tables["unit_fu"], vtn)[0]
    _, slope = unit_lag(tables, vtn, vqn_lock)
    dsigma = 2 * math.pi * fu * math.radians(slope)
    det_gain = params["det_kappa"] * loop_budget.AMPLITUDE_PP / 4
    freq = np.logspace(2, 8, 601)
    qamp = qamp_response(freq, params["qamp_gain"], params["qamp_c"], params["qamp_r"], params["qamp_leak"],
                         params["qamp_tau1"], params["qamp_tau2"])
    fc, pm = loop_budget.crossover(freq, loop_budget.amplitude_loop(freq, det_gain, loop_budget.AMPLITUDE_PP, qamp, dsigma))
    return {"amp_fc_khz": fc / 1e3, "amp_pm_deg": pm}


# measurements of model records

def amplitudes_at(time, signal, frequencies):
    """Amplitudes of the given frequencies in a uniformly sampled record, by least squares
    with a constant; every frequency must fit whole cycles into a span of the record."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if len(time) != len(signal) or len(time) < 64:
        raise measure.MeasureError("the record needs at least 64 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasureError("the record has non-finite samples")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise measure.MeasureError("the record is not uniformly sampled")
    span = time[-1] - time[0]
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        if not 0 < frequency < 0.5 / np.mean(steps) or frequency * span < 4:
            raise measure.MeasureError(f"{frequency:g} Hz is outside the record's band")
        phase = 2 * np.pi * frequency * (time - time[0])
        columns += [np.cos(phase), np.sin(phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)[0]
    return np.hypot(solution[1::2], solution[2::2])


def fundamental(time, signal):
    """Mean frequency over the rising zero crossings of a record."""
    edges = measure.rising_crossings(np.asarray(time), np.asarray(signal) - np.mean(signal), 0.0)
    if len(edges) < 8:
        raise measure.MeasureError(f"only {len(edges)} rising crossings in the record")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def harmonics_dbc(time, signal, orders=(3, 5)):
    """Levels of the given harmonics against the fundamental, in dBc."""
    f0 = fundamental(time, signal)
    levels = amplitudes_at(time, signal, [f0] + [order * f0 for order in orders])
    if levels[0] <= 0:
        raise measure.MeasureError("no fundamental in the record")
    return f0, {order: 20 * math.log10(max(level, 1e-300) / levels[0]) for order, level in zip(orders, levels[1:])}


def sidebands_dbc(time, signal, tone, offset):
    """Levels of tone - offset and tone + offset against the tone, in dBc."""
    levels = amplitudes_at(time, signal, [tone, abs(tone - offset), tone + offset])
    if levels[0] <= 0:
        raise measure.MeasureError("no tone in the record")
    return [20 * math.log10(max(level, 1e-300) / levels[0]) for level in levels[1:]]


def locked_vc(path, span=VC_SPAN):
    """Mean vc over the last span of the trace, which must be locked throughout."""
    time, lock, vc = measure.read_wrdata(path, ["time", "lock", "vc"])
    inside = time >= time[-1] - span
    if time[-1] - time[0] < span or inside.sum() < 10:
        raise measure.MeasureError(f"{path}: shorter than {span * 1e6:g} us")
    if np.any(lock[inside] < 0.5):
        raise measure.MeasureError(f"{path}: lock is low within the last {span * 1e6:g} us")
    return float(np.mean(vc[inside]))


def locked_record(path, lock_rise_us, after=RECORD_AFTER_LOCK, least=RECORD_MIN):
    """m1 of the record from a little after lock rose; the spectrum needs a locked span."""
    if lock_rise_us is None:
        raise measure.MeasureError(f"{path}: the model did not lock, so the record has no locked span")
    time, m1 = measure.read_wrdata(path, ["time", "m1"])
    inside = time >= lock_rise_us * 1e-6 + after
    if not inside.any() or time[-1] - time[inside][0] < least:
        raise measure.MeasureError(f"{path}: less than {least * 1e6:g} us of record after lock")
    return time[inside], m1[inside]


def ripple_pct(path, tables, span=VC_SPAN):
    """Peak-to-peak of vtn over the last span as a share of f_u."""
    time, vtn = measure.read_wrdata(path, ["time", "vtn"])
    inside = time >= time[-1] - span
    low, high = np.min(vtn[inside]), np.max(vtn[inside])
    f_low, f_high = hermite(*tables["unit_fu"], low)[0], hermite(*tables["unit_fu"], high)[0]
    return 200 * (f_high - f_low) / (f_high + f_low)


# parameters

def model_parameters(points, vc_lock, pd, amp, impedances, vi, unit_dc):
    tables = unit_tables(points)
    params = {}

    # unit: C_total from the A pair's dc transconductance and f_u at the 5 MHz point, which the
    # tuning sweep takes with the A input at vcm; in the master each A input sits at the
    # previous unit's output common mode, and the A pair's gain there scales every unit
    (sweeps, cm_offset_mv) = unit_dc
    (x_in, current_in), (x_out, current_out), (x_shifted, current_shifted) = sweeps
    g_a, cubic_a = fit_cubic(x_in, current_in)
    _, cubic_out = fit_cubic(x_out, current_out)
    g_shifted, _ = fit_cubic(x_shifted, current_shifted)
    if g_a <= 0 or g_shifted <= 0:
        raise FitError("the A pair's output current does not rise with its input")
    fu_lock = hermite(*tables["unit_fu"], hermite(*tables["vi_vtn"], vc_lock)[0])[0]
    params.update(unit_c_total=g_a / (2 * math.pi * fu_lock), unit_cm_gain=g_shifted / g_a,
                  unit_k3=cubic_a / g_a, unit_q3=cubic_out,
                  unit_knee_width=KNEE_WIDTH, unit_b_ratio=B_RATIO, unit_seed=SEED_V)

    # V/I poles
    vi_freq, vi_values = vi
    params["vi_tau1"], params["vi_tau2"] = fit_two_poles(vi_freq, vi_values)

    # phase detector: the multiplier's gain from its slope at quadrature, and its offset
    gears, _, mirror = pd
    for code, gear in ((0, "wide"), (1, "narrow")):
        slope, _, offset, _ = gears[code]
        params[f"pd_gain_{gear}"] = abs(slope) * math.pi / loop_budget.AMPLITUDE_PP
        params[f"pd_offset_{gear}"] = offset
        params[f"pd_tau1_{gear}"], params[f"pd_tau2_{gear}"] = fit_two_poles(*mirror[gear])
    params["pd_linear"] = PD_LINEAR

    # loop filter: one C1 and C2 for both gears, R and the leak for each
    fits = {gear: loop_budget.filter_fit(*impedances[gear]) for gear in ("wide", "narrow")}
    params["lpf_c1"] = float(np.mean([total - c2 for _, total, _, c2 in fits.values()]))
    params["lpf_c2"] = float(np.mean([c2 for _, _, _, c2 in fits.values()]))
    for gear, (leak, _, resistance, _) in fits.items():
        params[f"lpf_r_{gear}"] = resistance
        params[f"lpf_leak_{gear}"] = leak
    params["lpf_leak_to"] = points["vc_mid"][0]

    # detectors: square law with the measured slope, balanced at the measured currents
    values, (q_freq, q_values) = amp
    amplitude = loop_budget.AMPLITUDE_PP / 2
    kappa = 4 * values["det_gain"] / loop_budget.AMPLITUDE_PP
    if kappa <= 0:
        raise FitError("the detector's current does not rise with amplitude")
    params.update(det_kappa=kappa, det_osc_rest=values["osc_nominal"] - kappa * amplitude**2 / 2,
                  det_ref_rest=values["ref_nominal"] - kappa * (SQUARE_VPP / 2) ** 2, det_square_vpp=SQUARE_VPP)

    # tune_qamp: the static gain to vqn from the preset and locked points, the rest from its transfer
    swing = values["qint_lock"] - values["vtap"]
    if abs(swing) < 1e-3:
        raise FitError(f"the locked integrator sits {swing * 1e3:.2f} mV from its preset")
    gain = (locked_vqn(points, vc_lock) - values["vqn_preset"]) / swing
    qamp = fit_qamp(q_freq, q_values, gain)
    params.update(qamp_gain=gain, qamp_c=qamp["c"], qamp_r=qamp["r"], qamp_leak=qamp["leak"],
                  qamp_tau1=qamp["tau1"], qamp_tau2=qamp["tau2"], qamp_vqn_top=loop_budget.VQN_TOP,
                  qamp_fast_ratio=FAST_RATIO, qamp_fast_tau=FAST_TAU, qamp_fast_sink=FAST_SINK)
    tables["qamp_vqn_preset"] = (points["vc"], points["vqn_preset"], np.gradient(points["vqn_preset"], points["vc"]))

    # reset presets and comparator
    params.update(clamp_vc_mid=points["vc_mid"][0], clamp_vtap=values["vtap"], comp_hysteresis=COMP_HYSTERESIS)
    return params, tables, {"qamp_misfit_pct": 100 * qamp["misfit"], "unit_cm_offset_mv": cm_offset_mv,
                            "unit_cm_gain_pct": 100 * (params["unit_cm_gain"] - 1)}


def locked_vqn(points, vc_lock):
    return float(np.interp(vc_lock, points["vc"], points["vqn_lock"]))


def write_parameters(path, params, tables, run):
    lines = [f"{name} {value:.9e}" for name, value in {**params, **run}.items()]
    for name, table in tables.items():
        lines += curve_lines(name, *table)
    Path(path).write_text("\n".join(lines) + "\n")


# runs

def run_model(folder, name, params_path, model=MODEL):
    if not model.is_file():
        raise BenchError(f"no {model}, the model's build (make model)")
    trace, record, log = (folder / f"{name}{suffix}" for suffix in ("_trace.dat", "_record.dat", ".log"))
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run([str(model), f"+params={params_path}", f"+trace={trace}", f"+record={record}"],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the model exited with {result.returncode}, see {log}")
    return trace, record, time.monotonic() - started


def run_parameters(fref, stop=STOP, record_start=RECORD_START, tone_hz=0.0, tone_vpp=0.0):
    return {"step": STEP_NS, "fref": fref, "release": RELEASE, "stop": stop, "trace_step": TRACE_STEP,
            "record_start": record_start, "tone_hz": tone_hz, "tone_vpp": tone_vpp}


def write_deck(deck, template, values):
    """The deck with its $NAME fields filled; ngspice's own $&name references pass through."""
    text = Template((ROOT / "benches" / "model" / template).read_text()).safe_substitute(values)
    left = sorted(set(re.findall(r"\$([A-Z][A-Z_]*)", text)))
    if left:
        raise BenchError(f"{template} leaves {', '.join(left)} unfilled")
    deck.write_text(text)


def transistor_run(folder, header, netlist, fref, vc_start, qint_start):
    deck = folder / "master.sp"
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": ROOT, "FREF": f"{fref:g}",
              "VC_START": f"{vc_start:.6g}", "QINT_START": f"{qint_start:.6g}",
              "TSTOP": f"{TRAN_SETTLE_START + (TRAN_MAX_BLOCKS + 2) * 5 / fref:g}",
              "SETTLE_START": f"{TRAN_SETTLE_START:g}", "MAX_BLOCKS": TRAN_MAX_BLOCKS,
              "VC_BAND": f"{TRAN_VC_BAND:g}", "VQN_BAND": f"{TRAN_VQN_BAND:g}"}
    write_deck(deck, "master.sp", values)
    printed, seconds = bench_run.run_deck(deck)
    missing = [name for name in TRAN_FIGURES if name not in printed]
    if missing:
        raise BenchError(f"master.sp: no {', '.join(missing)}")
    return printed, seconds


def unit_run(folder, header, netlist, vdd, vc, vqn):
    deck = folder / "unit_dc.sp"
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "VDD": f"{vdd:g}", "VC": f"{vc:.6g}",
              "VQN": f"{vqn:.6g}", "SPAN": f"{UNIT_SPAN:g}", "STEP": f"{UNIT_STEP:g}"}
    write_deck(deck, "unit_dc.sp", values)
    printed, _ = bench_run.run_deck(deck)
    if "cm_offset_mv" not in printed:
        raise BenchError("unit_dc.sp: no cm_offset_mv")
    try:
        sweeps = [measure.read_wrdata(folder / name, ["v-sweep", "di"])
                  for name in ("unit_dc_input.dat", "unit_dc_output.dat", "unit_dc_shifted.dat")]
    except measure.MeasureError as error:
        raise BenchError(str(error))
    return sweeps, printed["cm_offset_mv"]


def blocks(corner, fref):
    """The loop budget's block benches at the corner's 5 MHz point, two ngspice runs at a time."""
    points = loop_budget.sweep(corner)
    vc_lock = loop_budget.hermite_crossing(points["vc"], points["fu"], points["kvco"], fref)
    vqn_lock = locked_vqn(points, vc_lock)
    with ThreadPoolExecutor(2) as pool:
        pd_job = pool.submit(loop_budget.pd_results, corner, vc_lock)
        amp_job = pool.submit(loop_budget.amp_results, corner, vc_lock, vqn_lock)
        pd, amp = pd_job.result(), amp_job.result()
    with ThreadPoolExecutor(2) as pool:
        point_job = pool.submit(loop_budget.point_results, corner, vc_lock, amp[0]["vqn_preset_reset"])
        lpf_job = pool.submit(loop_budget.lpf_results, corner, vc_lock)
        point, impedances = point_job.result(), lpf_job.result()
    return points, vc_lock, vqn_lock, pd, amp, point, impedances


def run(folder, header, netlist, vdd, fref):
    figures = {}
    started = time.monotonic()
    work = folder / "blocks"
    work.mkdir(exist_ok=True)
    corner = loop_budget.Corner(Path(header).resolve(), Path(netlist).resolve(), vdd, work.resolve())
    try:
        points, vc_lock, vqn_lock, pd, amp, point, impedances = blocks(corner, fref)
    except BudgetError as error:
        raise BenchError(f"block benches: {error}")
    figures["blocks_vc_5m0_v"] = vc_lock
    figures["blocks_s"] = time.monotonic() - started

    # the unit's large-signal sweeps and the transistor run of the master, side by side
    with ThreadPoolExecutor(2) as pool:
        unit_job = pool.submit(unit_run, folder, header, netlist, vdd, vc_lock, vqn_lock)
        tran_job = pool.submit(transistor_run, folder, header, netlist, fref, vc_lock, amp[0]["vtap"])
        unit_dc = unit_job.result()
        tran, tran_seconds = tran_job.result()

    try:
        params, tables, notes = model_parameters(points, vc_lock, pd, amp, impedances, point[1], unit_dc)
        margins = frequency_margins(params, tables, vc_lock)
        margins.update(amplitude_margin(params, tables, vc_lock, vqn_lock))
    except (FitError, BudgetError) as error:
        raise BenchError(f"model parameters: {error}")
    figures.update(notes)
    figures.update(margins)
    figures["pll_pm_deg"] = lower_gear(margins)

    params_path = folder / "model_params.txt"
    write_parameters(params_path, params, tables, run_parameters(fref))
    trace, record, model_seconds = run_model(folder, "model", params_path)
    figures["model_s"] = model_seconds

    # transistors: a run that did not settle gives no locked vc
    figures["tran_vc_v"] = tran["vc_avg"]
    figures["tran_vqn_v"] = tran["vqn_avg"]
    figures["tran_amp_mvpp"] = tran["amp_mvpp"]
    figures["tran_end_us"] = tran["tran_end_us"]
    figures["tran_settled"] = tran["settled"]
    figures["tran_s"] = tran_seconds
    problems = []
    if tran["settled"] != 1:
        problems.append(f"the transistor run's vc did not settle within {tran['tran_end_us']:.1f} us "
                        f"(last three averages span {tran['vc_swing_mv']:.2f} mV)")

    # model: tuner figures, locked vc, spectrum
    try:
        tuner = measure.measure_tuner(str(trace), fref, 1.0, RELEASE)
        figures.update({f"model_{name}": value for name, value in tuner.items() if value is not None})
        vc_model = locked_vc(trace)
        figures["model_vc_v"] = vc_model
        figures["model_vtn_ripple_pct"] = ripple_pct(trace, tables)
        if tran["settled"] == 1:
            figures["vc_err_signed_pct"] = (vc_model - tran["vc_avg"]) / tran["vc_avg"] * 100
            figures["vc_err_pct"] = abs(figures["vc_err_signed_pct"])
        record_time, record_m1 = locked_record(record, tuner["lock_rise_us"])
        f0, levels = harmonics_dbc(record_time, record_m1)
        figures["model_f0_mhz"] = f0 / 1e6
        figures["hd3_dbc"] = levels[3]
        figures["hd5_dbc"] = levels[5]
    except measure.MeasureError as error:
        problems.append(f"model record: {error}")

    figures["bench_s"] = time.monotonic() - started
    for problem in problems:
        print(f"model_bench.py: {problem}", file=sys.stderr)
    return figures


def environment():
    folder, header, netlist, vdd = bench_run.environment()
    return folder, header, netlist, vdd, float(os.environ.get("SIGNOFF_FREF", "5e6"))


# long records outside CI, from the parameters of a bench run

def find_parameters(run_folder):
    found = sorted(Path(run_folder).rglob("model_params.txt"))
    if len(found) != 1:
        raise BenchError(f"{run_folder}: expected one model_params.txt from a model bench run, found {len(found)}")
    return found[0]


def read_parameters(path):
    lines = Path(path).read_text().splitlines()
    return [line for line in lines if line.split()[0] not in run_parameters(0)]


def record_run(source, folder, name, run):
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / f"{name}_params.txt"
    params_path.write_text("\n".join(read_parameters(source) + [f"{key} {value:.9e}" for key, value in run.items()]) + "\n")
    return run_model(folder, name, params_path)


def spectrum(source, folder, fref, stop):
    trace, record, seconds = record_run(source, folder, "spectrum", run_parameters(fref, stop=stop))
    time_, m1 = locked_record(record, measure.measure_tuner(str(trace), fref, 1.0, RELEASE)["lock_rise_us"])
    f0, levels = harmonics_dbc(time_, m1)
    return {"f0_mhz": f0 / 1e6, "record_us": (time_[-1] - time_[0]) * 1e6, "hd3_dbc": levels[3],
            "hd5_dbc": levels[5], "model_s": seconds}


def sideband(source, folder, fref, stop, tone, tone_vpp):
    trace, record, seconds = record_run(source, folder, "sideband",
                                        run_parameters(fref, stop=stop, tone_hz=tone, tone_vpp=tone_vpp))
    time_, out = measure.read_wrdata(record, ["time", "out"])
    lower, upper = sidebands_dbc(time_, out, tone, 2 * fref)
    figures = {"tone_mhz": tone / 1e6, "lower_mhz": abs(tone - 2 * fref) / 1e6, "lower_dbc": lower,
               "upper_mhz": (tone + 2 * fref) / 1e6, "upper_dbc": upper, "sideband_dbc": max(lower, upper),
               "model_s": seconds}
    tables = read_tables(source)
    figures["vtn_ripple_pct"] = ripple_pct(trace, tables)
    return figures


def read_tables(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    tables = {}
    for name in ("unit_fu",):
        count = int(values[f"{name}_count"])
        tables[name] = tuple(np.array([values[f"{name}_{part}[{i}]"] for i in range(count)])
                             for part in ("x", "y", "slope"))
    return tables


def pullin(source, folder, fref, stop):
    trace, _, seconds = record_run(source, folder, "pullin", run_parameters(fref, stop=stop, record_start=stop))
    time_, m1, lock = measure.read_wrdata(trace, ["time", "m1", "lock"])
    edges = measure.rising_crossings(time_, m1, 0.0)
    if len(edges) < 9:
        raise BenchError(f"{trace}: the master did not start")
    freq = 8 / (edges[8:] - edges[:-8])
    lines = []
    for moment in np.arange(RELEASE, time_[-1], 2e-6):
        index = int(np.searchsorted(edges[8:], moment))
        if index < len(freq):
            lines.append(f"  {moment * 1e6:6.1f} us  {freq[index] / 1e6:.4f} MHz  {100 * (freq[index] / fref - 1):+7.2f} %")
    locked = lock[-1] > 0.5
    rises = measure.rising_crossings(time_, lock, 0.5)
    return lines, {"f_start_pct": 100 * (freq[0] / fref - 1), "f_end_pct": 100 * (freq[-1] / fref - 1),
                   "locked": int(locked), "lock_rise_us": rises[-1] * 1e6 if locked and rises.size else -1,
                   "model_s": seconds}


def records(argv):
    parser = argparse.ArgumentParser(description="Long model records from a model bench run's parameters.")
    parser.add_argument("kind", choices=("spectrum", "sideband", "pullin"))
    parser.add_argument("--run", required=True, help="folder of a signoff sim run of the model bench")
    parser.add_argument("--out", required=True, help="folder for the record")
    parser.add_argument("--fref", type=float, default=5e6)
    parser.add_argument("--stop", type=float, default=1e-3, help="end of the run (s)")
    parser.add_argument("--tone", type=float, default=4.1e6, help="sideband: the channel's test tone (Hz)")
    parser.add_argument("--tone-vpp", type=float, default=0.1, help="sideband: its differential amplitude (V)")
    args = parser.parse_args(argv)
    try:
        source = find_parameters(args.run)
        folder = Path(args.out).resolve()
        if args.kind == "spectrum":
            figures = spectrum(source, folder, args.fref, args.stop)
        elif args.kind == "sideband":
            figures = sideband(source, folder, args.fref, args.stop, args.tone, args.tone_vpp)
        else:
            lines, figures = pullin(source, folder, args.fref, args.stop)
            print("8-cycle frequency of m1 from the presets")
            print("\n".join(lines))
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    print(f"parameters = {source}")
    for name, value in figures.items():
        print(f"{name} = {measure.plain(value)}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        return records(argv)
    return bench_run.main("model_bench.py", run, environment)


if __name__ == "__main__":
    sys.exit(main())
