#!/usr/bin/env python3
"""Tuning range and loop budgets of the brotune tuner from block benches at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks"

F_LOCK = 5.0e6
F_RANGE_LOW = 4.05e6
F_RANGE_HIGH = 6.05e6
F_FALSE_LOW = 5.5e6 / 3
F_FALSE_HIGH = 3 * 4.5e6
AMPLITUDE_PP = 0.325
VC_STEP = 0.05
VQN_TOP = 1.0
COMPLIANCE = 0.10
VI_LIMIT = 0.10
JOBS = 2

# columns of the tuning bench's budget_point lines
POINT_COLUMNS = ("vc", "vtn", "vqn_lock", "bracket", "fu", "lag", "lag5", "kvco", "dlag_dvqn",
                 "fu_vqn0", "lag_vqn0", "lag5_vqn0", "vqn_preset", "fu_preset", "lag_preset",
                 "lag5_preset", "vc_mid", "itq")

# plan limits, for the table only
PLAN = {
    "vc_margin_low_v": ">= 0.15",
    "vc_margin_high_v": ">= 0.15",
    "false_low_margin_mhz": "> 0",
    "false_high_margin_mhz": "> 0",
    "q_lead_vqn0_deg": "> 0",
    "q_lag_preset_deg": "3 to 5",
    "q_lag_preset_reset_deg": "3 to 5",
    "q_lead_vqn0_range_min_deg": "> 0",
    "pll_wide_fc_khz": ">= 500",
    "pll_wide_pm_deg": ">= 50",
    "pll_wide_outer_deg": "<= 20",
    "pll_narrow_pm_deg": ">= 50",
    "pll_narrow_outer_deg": "<= 20",
    "amp_pm_deg": ">= 50",
    "amp_fc_ratio": ">= 3",
}


class BudgetError(Exception):
    pass


# decks

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        raise BudgetError(f"deck template leaves {', '.join(left)} unfilled")
    return text


def run_deck(work, name, template, values):
    try:
        text = (BLOCKS / template).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {BLOCKS / template}: {error.strerror}")
    deck = work / f"{name}.sp"
    deck.write_text(fill(text, values))
    log_path = work / f"{name}.log"
    with open(log_path, "w") as log:
        code = subprocess.run([os.environ.get("NGSPICE", "ngspice"), "-b", deck.name], cwd=work,
                              stdout=log, stderr=subprocess.STDOUT).returncode
    log_text = log_path.read_text(errors="replace")
    errors = [line for line in log_text.splitlines()
              if line.startswith("Error") or line.startswith("budget_error")
              or "simulation(s) aborted" in line]
    if code != 0 or errors:
        detail = errors[0] if errors else f"exit code {code}"
        raise BudgetError(f"{name}: ngspice failed ({detail}), see {log_path}")
    return log_text


def rows(log_text, tag, width, source):
    found = []
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BudgetError(f"{source}: cannot parse {line.strip()!r}")
        if len(values) != width or not all(map(math.isfinite, values)):
            raise BudgetError(f"{source}: expected {width} numbers in {line.strip()!r}")
        found.append(values)
    if not found:
        raise BudgetError(f"{source}: no {tag} line")
    return found


def read_wrdata(path, columns):
    """Table of an ngspice wrdata file: the sweep, then the named columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise BudgetError(f"{path}: empty file")
    header = lines[0].split()
    if len(header) != 1 + len(columns) or header[1:] != list(columns):
        raise BudgetError(f"{path}: expected columns {' '.join(columns)}, found {' '.join(header)}")
    data = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise BudgetError(f"{path}, line {number}: cannot parse {line.strip()!r}")
        data.append(values)
    if len(data) < 3:
        raise BudgetError(f"{path}: too few points")
    table = np.array(data)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BudgetError(f"{path}: the sweep column is not increasing")
    return table


def read_complex(path, real_name, imag_name):
    table = read_wrdata(path, (real_name, imag_name))
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# curves

def hermite_crossing(x, y, slope, target):
    """First x where the cubic Hermite curve through (x, y, slope) rises through target."""
    x, y, slope = map(np.asarray, (x, y, slope))
    for i in range(len(x) - 1):
        if not (y[i] <= target <= y[i + 1]) or y[i] == y[i + 1]:
            continue
        width = x[i + 1] - x[i]

        def value(t):
            h00 = 2 * t**3 - 3 * t**2 + 1
            h10 = t**3 - 2 * t**2 + t
            h01 = -2 * t**3 + 3 * t**2
            h11 = t**3 - t**2
            return h00 * y[i] + h10 * width * slope[i] + h01 * y[i + 1] + h11 * width * slope[i + 1]

        low, high = 0.0, 1.0
        for _ in range(60):
            middle = 0.5 * (low + high)
            if value(middle) < target:
                low = middle
            else:
                high = middle
        return x[i] + 0.5 * (low + high) * width
    raise BudgetError(f"the curve does not reach {target:g} between {x[0]:g} and {x[-1]:g}")


def span_around(x, inside, centre):
    """Ends of the run of True in inside that holds centre, interpolated halfway to the
    first point outside."""
    x = np.asarray(x)
    index = int(np.argmin(np.abs(x - centre)))
    if not inside[index]:
        raise BudgetError(f"the point at {x[index]:g} is itself outside")
    low = index
    while low > 0 and inside[low - 1]:
        low -= 1
    high = index
    while high < len(x) - 1 and inside[high + 1]:
        high += 1
    lower = x[low] if low == 0 else 0.5 * (x[low - 1] + x[low])
    upper = x[high] if high == len(x) - 1 else 0.5 * (x[high] + x[high + 1])
    return lower, upper


def compliance_span(vc, current, centre, limit=COMPLIANCE):
    """Span around centre where the current stays within limit of its value there."""
    reference = np.interp(centre, vc, current)
    if reference == 0:
        raise BudgetError(f"the current is zero at {centre:g} V")
    inside = np.abs(current - reference) <= limit * abs(reference)
    return span_around(vc, inside, centre)


def limit_span(vc, current, centre, limit=VI_LIMIT):
    """Span around centre where the current keeps limit of its whole swing from both ends."""
    low, high = current[0], current[-1]
    if high <= low:
        raise BudgetError("the V/I's output current does not rise with vc")
    inside = (current >= low + limit * (high - low)) & (current <= high - limit * (high - low))
    return span_around(vc, inside, centre)


def interpolate_complex(freq, values, grid):
    """Complex response at grid, interpolated in magnitude and unwrapped phase over log f."""
    freq = np.asarray(freq)
    if grid[0] < freq[0] * (1 - 1e-9) or grid[-1] > freq[-1] * (1 + 1e-9):
        raise BudgetError("a response does not cover the loop's frequency range")
    log_f = np.log(freq)
    magnitude = np.interp(np.log(grid), log_f, np.log(np.abs(values)))
    phase = np.interp(np.log(grid), log_f, np.unwrap(np.angle(values)))
    return np.exp(magnitude) * np.exp(1j * phase)


def normalised(values):
    return values / values[0]


def crossover(freq, loop):
    """Unity-gain frequency and phase margin of a loop gain L(j 2 pi f) given on a rising grid.

    Both loops hold one or two integrators at the lowest frequency, so with negative
    feedback the phase starts between -90 and -180 degrees; a start near 0 or +90 is
    positive feedback and has no margin to give."""
    freq = np.asarray(freq)
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise BudgetError("the loop gain has zero or non-finite points")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * math.ceil((phase[0] - 90) / 360)
    if phase[0] > -45:
        raise BudgetError(f"positive feedback: the loop's phase starts at {phase[0]:.0f} degrees")
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or not len(falling):
        raise BudgetError("the loop gain does not fall through unity inside the sweep")
    i = falling[0]
    share = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
    fc = math.exp(math.log(freq[i]) + share * (math.log(freq[i + 1]) - math.log(freq[i])))
    return fc, 180 + phase[i] + share * (phase[i + 1] - phase[i])


def phase_at(freq, values, f):
    return float(np.degrees(np.angle(interpolate_complex(freq, values, np.array([f]))[0])))


def frequency_loop(freq, pd_gain, impedance, vi, pd_mirror, kvco):
    """L = K_pd Z H_vi H_pd 2 pi K_vco / s, with K_pd in A/rad at the stable quadrature,
    Z in Ohm, K_vco in Hz per V of vc, and H_vi, H_pd normalised to their dc values."""
    s = 2j * np.pi * np.asarray(freq)
    return abs(pd_gain) * impedance * normalised(vi) * normalised(pd_mirror) * 2 * np.pi * kvco / s


def amplitude_loop(freq, det_gain, amplitude, qamp, dsigma_dvqn):
    """Return ratio of the envelope loop: the detector turns dA into current, tune_qamp
    turns the oscillator's extra current into vqn, vqn sets the growth rate sigma and
    dA/dt = sigma A integrates it; the product is negated, so negative feedback gives a
    positive low-frequency gain."""
    s = 2j * np.pi * np.asarray(freq)
    return -det_gain * amplitude * qamp * dsigma_dvqn / s


def filter_fit(freq, impedance):
    """Leak conductance at the lowest frequency, then total C, series R and C2 of a series
    R-C1 with C2 across it, fitted to what remains of Z(f)."""
    freq = np.asarray(freq)
    omega = 2 * np.pi * freq
    admittance = 1 / np.asarray(impedance)
    leak = admittance[0].real
    remains = 1 / (admittance - leak)
    low = int(np.argmin(np.abs(freq - 10e3)))
    total = -1 / (omega[low] * remains[low].imag)
    band = (freq >= 10e3) & (freq <= 10e6)
    if total <= 0 or band.sum() < 5:
        raise BudgetError("the filter impedance is not capacitive at 10 kHz")

    def error(resistance, c2):
        c1 = total - c2
        s = 1j * omega[band]
        model = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / total))
        return float(np.sum(np.abs(np.log(model / remains[band])) ** 2))

    best = min((error(resistance, c2), resistance, c2) for resistance in np.logspace(2, 7, 101)
               for c2 in total * np.logspace(-3, -0.31, 61))
    step = 1.1
    for _ in range(200):
        _, resistance, c2 = best
        trials = [(error(*candidate), *candidate)
                  for candidate in ((resistance * step, c2), (resistance / step, c2),
                                    (resistance, min(c2 * step, 0.99 * total)), (resistance, c2 / step))]
        if min(trials) < best:
            best = min(trials)
        elif step > 1.0002:
            step = math.sqrt(step)
        else:
            break
    misfit = math.sqrt(best[0] / band.sum())
    if misfit > 0.05:
        raise BudgetError(f"the impedance at vc is no series R-C1 with C2 ({100 * misfit:.0f} % rms off)")
    return leak, total, best[1], best[2]


# benches

class Corner:
    def __init__(self, header, netlist, vdd, work):
        self.work = work
        self.vdd = vdd
        self.common = {"header": header, "netlist": netlist, "vdd": f"{vdd:g}"}

    def deck(self, name, template, **values):
        return run_deck(self.work, name, template, {**self.common, **values})


def tuning_values(vc_values, vi_ac=0, vqn_extra=0.0):
    return {"vc_values": " ".join(f"{value:.6g}" for value in vc_values), "vqn_top": f"{VQN_TOP:g}",
            "vi_ac": vi_ac, "vqn_extra": f"{vqn_extra:.6g}"}


def points_table(found):
    table = np.array(sorted(found))
    return {name: table[:, column] for column, name in enumerate(POINT_COLUMNS)}


def sweep(corner):
    grid = np.round(np.arange(0, corner.vdd + 1e-9, VC_STEP), 6)
    if grid[-1] < corner.vdd - 1e-9:
        grid = np.append(grid, corner.vdd)
    halves = [grid[0::2], grid[1::2]]
    with ThreadPoolExecutor(JOBS) as pool:
        logs = list(pool.map(lambda part: corner.deck(f"sweep_{part[0]}", "budget_tuning.sp",
                                                      **tuning_values(part[1])),
                             enumerate(halves)))
    found = []
    for part, log in enumerate(logs):
        found += rows(log, "budget_point", len(POINT_COLUMNS), f"sweep_{part}")
    if len(found) != len(grid):
        raise BudgetError(f"sweep: {len(found)} points for {len(grid)} vc values")
    return points_table(found)


def pd_results(corner, vc_lock, gain=True):
    log = corner.deck("pd", "budget_pd.sp", vc=f"{vc_lock:.6g}", peak_half=f"{AMPLITUDE_PP / 4:g}",
                      gain=int(gain))
    gears = {}
    if gain:
        gears = {int(row[0]): row[1:] for row in rows(log, "budget_pd", 5, "pd")}
        if sorted(gears) != [0, 1]:
            raise BudgetError("pd: expected one line for each gear")
    plus = read_wrdata(corner.work / "pd_dc_plus.dat", ("ivc",))
    minus = read_wrdata(corner.work / "pd_dc_minus.dat", ("ivc",))
    mirror = {gear: read_complex(corner.work / f"pd_ac_{gear}.dat", "ivc_re", "ivc_im")
              for gear in ("wide", "narrow")}
    return gears, (plus, minus), mirror


def amp_results(corner, vc_lock, vqn_lock):
    log = corner.deck("amp", "budget_amp.sp", vc=f"{vc_lock:.6g}", vqn_lock=f"{vqn_lock:.6g}",
                      qint_top=f"{corner.vdd - 0.2:.6g}")
    (values,) = rows(log, "budget_amp", 11, "amp")
    names = ("det_gain", "osc_minus", "osc_nominal", "osc_plus", "ref_nominal", "osc_rest",
             "ref_rest", "vtap", "vqn_preset", "vqn_preset_reset", "qint_lock")
    return dict(zip(names, values)), read_complex(corner.work / "amp_ac.dat", "zq_re", "zq_im")


def point_results(corner, vc_lock, vqn_extra):
    log = corner.deck("point", "budget_tuning.sp", **tuning_values([vc_lock], 1, vqn_extra))
    (values,) = rows(log, "budget_point", len(POINT_COLUMNS), "point")
    (extra,) = rows(log, "budget_extra", 1, "point")
    point = dict(zip(POINT_COLUMNS, values))
    point["lag5_extra"] = extra[0]
    return point, read_complex(corner.work / "vi_ac.dat", "hv_re", "hv_im")


def lpf_results(corner, vc_lock):
    corner.deck("lpf", "budget_lpf.sp", vc=f"{vc_lock:.6g}")
    return {gear: read_complex(corner.work / f"lpf_ac_{gear}.dat", "z_re", "z_im")
            for gear in ("wide", "narrow")}


# figures

class Figures:
    def __init__(self):
        self.values = {}
        self.problems = []

    def add(self, name, value):
        if value is None or not math.isfinite(value):
            raise BudgetError(f"{name} is not a number")
        self.values[name] = value
        print(f"{name} = {value:.6g}", flush=True)

    def attempt(self, what, action):
        try:
            return action()
        except BudgetError as error:
            self.problems.append(f"{what}: {error}")
            return None


def range_figures(out, points):
    vc, fu = points["vc"], points["fu"]
    if not np.all(fu > 0):
        missing = ", ".join(f"{value:g}" for value in vc[fu <= 0])
        raise BudgetError(f"no unity-gain frequency at the locked vqn for vc = {missing} V")
    out.add("fu_vc_min_mhz", fu[0] / 1e6)
    out.add("fu_vc_max_mhz", fu[-1] / 1e6)
    out.add("false_low_margin_mhz", (fu[0] - F_FALSE_LOW) / 1e6)
    out.add("false_high_margin_mhz", (F_FALSE_HIGH - fu[-1]) / 1e6)
    for name, target in (("vc_4m05_v", F_RANGE_LOW), ("vc_6m05_v", F_RANGE_HIGH)):
        value = out.attempt(name, lambda: hermite_crossing(vc, fu, points["kvco"], target))
        if value is not None:
            out.add(name, value)


def usable_figures(out, points, pd_curves):
    vc, fu = points["vc"], points["fu"]
    vc_mid = points["vc_mid"][0]

    # usable vc: the phase detector's output current held within 10 % of its value at
    # vc_mid for either sign of input, and the V/I's output current 10 % of its swing
    # away from both of its limits
    spans = [compliance_span(table[:, 0], table[:, 1], vc_mid) for table in pd_curves]
    pd_span = (max(low for low, _ in spans), min(high for _, high in spans))
    vi_span = limit_span(vc, np.abs(points["itq"]), vc_mid)
    low = max(pd_span[0], vi_span[0])
    high = min(pd_span[1], vi_span[1])
    out.add("pd_vc_low_v", pd_span[0])
    out.add("pd_vc_high_v", pd_span[1])
    out.add("vi_vc_low_v", vi_span[0])
    out.add("vi_vc_high_v", vi_span[1])
    out.add("vc_usable_low_v", low)
    out.add("vc_usable_high_v", high)
    out.add("fu_usable_low_mhz", float(np.interp(low, vc, fu)) / 1e6)
    out.add("fu_usable_high_mhz", float(np.interp(high, vc, fu)) / 1e6)
    if "vc_4m05_v" in out.values:
        out.add("vc_margin_low_v", out.values["vc_4m05_v"] - low)
    if "vc_6m05_v" in out.values:
        out.add("vc_margin_high_v", high - out.values["vc_6m05_v"])

    usable = (vc >= low) & (vc <= high)
    if not usable.any():
        raise BudgetError("no sweep point inside the usable vc range")
    out.add("q_null_missing_points", float(np.sum(points["bracket"][usable] == 0)))
    out.add("q_lead_vqn0_range_min_deg", float(np.min(-points["lag_vqn0"][usable])))
    out.add("q_lag_preset_range_min_deg", float(np.min(points["lag_preset"][usable])))
    out.add("q_lag_preset_range_max_deg", float(np.max(points["lag_preset"][usable])))


def lock_figures(out, point, preset_reset):
    out.add("vc_5m0_v", point["vc"])
    out.add("fu_lock_mhz", point["fu"] / 1e6)
    out.add("vtn_5m0_v", point["vtn"])
    out.add("vqn_lock_v", point["vqn_lock"])
    out.add("kvco_mhz_per_v", point["kvco"] / 1e6)
    out.add("q_lead_vqn0_deg", -point["lag5_vqn0"])
    out.add("vqn_preset_v", point["vqn_preset"])
    out.add("q_lag_preset_deg", point["lag5_preset"])
    if preset_reset is not None:
        out.add("vqn_preset_reset_v", preset_reset)
        out.add("q_lag_preset_reset_deg", point["lag5_extra"])
    out.add("q_slope_deg_per_v", point["dlag_dvqn"])


def filter_figures(out, impedances):
    for gear in ("wide", "narrow"):
        leak, total, resistance, c2 = filter_fit(*impedances[gear])
        out.add(f"lpf_{gear}_leak_us", leak * 1e6)
        out.add(f"lpf_{gear}_c_total_pf", total * 1e12)
        out.add(f"lpf_{gear}_c2_pf", c2 * 1e12)
        out.add(f"lpf_{gear}_r_kohm", resistance / 1e3)
        out.add(f"lpf_{gear}_zero_khz", 1 / (2 * math.pi * resistance * (total - c2)) / 1e3)


def loop_figures(out, point, pd, impedances, vi, amp):
    gears, _, mirror = pd
    vi_freq, vi_values = vi
    out.add("pd_wide_ua_per_rad", abs(gears[0][0]) * 1e6)
    out.add("pd_narrow_ua_per_rad", abs(gears[1][0]) * 1e6)
    out.add("pd_quadrature_deg", gears[0][3])
    out.add("pd_offset_mrad", gears[0][2] / abs(gears[0][0]) * 1e3)
    out.add("vi_gain", abs(vi_values[0]))
    if gears[0][0] >= 0 or gears[1][0] >= 0:
        raise BudgetError("the phase detector's slope at its stable quadrature is not negative")
    if point["kvco"] <= 0 or vi_values[0].real <= 0:
        raise BudgetError("f_u does not rise with vc")

    crossovers = {}
    for code, gear in ((0, "wide"), (1, "narrow")):
        freq, impedance = impedances[gear]
        vi_grid = interpolate_complex(vi_freq, vi_values, freq)
        mirror_grid = interpolate_complex(*mirror[gear], freq)
        loop = frequency_loop(freq, gears[code][0], impedance, vi_grid, mirror_grid, point["kvco"])
        fc, pm = crossover(freq, loop)
        outer = -(phase_at(freq, normalised(vi_grid), fc) + phase_at(freq, normalised(mirror_grid), fc))
        crossovers[gear] = fc
        out.add(f"pll_{gear}_fc_khz", fc / 1e3)
        out.add(f"pll_{gear}_pm_deg", pm)
        out.add(f"pll_{gear}_outer_deg", outer)

    values, (q_freq, q_values) = amp
    dsigma = 2 * math.pi * point["fu"] * math.radians(point["dlag_dvqn"])
    out.add("det_gain_ua_per_v", values["det_gain"] * 1e6)
    out.add("amp_balance_mvpp", 1e3 * (AMPLITUDE_PP + (values["ref_nominal"] - values["osc_nominal"])
                                       / values["det_gain"]))
    out.add("qamp_gain_mohm", abs(q_values[0]) / 1e6)
    out.add("dsigma_dvqn_per_us_v", dsigma / 1e6)
    loop = amplitude_loop(q_freq, values["det_gain"], AMPLITUDE_PP, q_values, dsigma)
    fc, pm = crossover(q_freq, loop)
    out.add("amp_fc_khz", fc / 1e3)
    out.add("amp_pm_deg", pm)
    out.add("amp_fc_ratio", crossovers["narrow"] / fc)


def budget(header, netlist, vdd, work, everything=True):
    out = Figures()
    corner = Corner(header, netlist, vdd, work)
    points = out.attempt("tuning sweep", lambda: sweep(corner))
    if points is None:
        return out
    out.attempt("tuning range", lambda: range_figures(out, points))
    vc = points["vc"]
    vc_lock = out.attempt("locked vc", lambda: hermite_crossing(vc, points["fu"], points["kvco"], F_LOCK))
    if vc_lock is None:
        out.problems.append("no locked vc at 5 MHz to take the loops at")
        pd = out.attempt("phase detector bench", lambda: pd_results(corner, points["vc_mid"][0], False))
        if pd:
            out.attempt("usable range", lambda: usable_figures(out, points, pd[1]))
        return out
    vqn_lock = float(np.interp(vc_lock, vc, points["vqn_lock"]))

    amp = None
    with ThreadPoolExecutor(JOBS) as pool:
        pd_job = pool.submit(pd_results, corner, vc_lock, everything)
        if everything:
            amp_job = pool.submit(amp_results, corner, vc_lock, vqn_lock)
            amp = out.attempt("amplitude bench", amp_job.result)
        pd = out.attempt("phase detector bench", pd_job.result)
    preset_reset = amp[0]["vqn_preset_reset"] if amp else None
    extra = preset_reset if preset_reset is not None else float(np.interp(vc_lock, vc, points["vqn_preset"]))
    impedances = None
    with ThreadPoolExecutor(JOBS) as pool:
        point_job = pool.submit(point_results, corner, vc_lock, extra)
        if everything:
            lpf_job = pool.submit(lpf_results, corner, vc_lock)
            impedances = out.attempt("loop filter bench", lpf_job.result)
        point = out.attempt("lock point bench", point_job.result)

    if pd:
        out.attempt("usable range", lambda: usable_figures(out, points, pd[1]))
    if point:
        out.attempt("lock point", lambda: lock_figures(out, point[0], preset_reset))
    if impedances:
        out.attempt("loop filter", lambda: filter_figures(out, impedances))
    if everything and point and pd and amp and impedances:
        out.attempt("loop gains", lambda: loop_figures(out, point[0], pd, impedances, point[1], amp))
    elif everything:
        out.problems.append("loop gains: a block bench failed")
    return out


# table of corners

def run_log(path):
    """A run folder's command log, or the file itself."""
    path = Path(path)
    return path / "command.log" if path.is_dir() else path


def read_figures(path):
    figures = {}
    for line in run_log(path).read_text().splitlines():
        match = re.match(r"^([a-z0-9_]+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def table(paths):
    """Figures of run folders (named by their corner) or of figure files, side by side."""
    corners = []
    for path in paths:
        try:
            figures = read_figures(path)
        except OSError as error:
            print(f"loop_budget: cannot read {run_log(path)}: {error.strerror}", file=sys.stderr)
            return 1
        corners.append((Path(path).name if Path(path).is_dir() else Path(path).stem, figures))
    names = []
    for _, figures in corners:
        names += [name for name in figures if name not in names]
    head = ["figure", "plan"] + [corner for corner, _ in corners]
    lines = [head] + [[name, PLAN.get(name, "")] + [figures.get(name, "-") for _, figures in corners]
                      for name in names]
    widths = [max(len(line[column]) for line in lines) for column in range(len(head))]
    for line in lines:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    return 0


def environment():
    """Header, netlist, supply and run folder from signoff's environment."""
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BudgetError(f"{name} is not set; the script runs as a command bench of signoff")
        values[name] = os.environ[name]
    header, netlist = Path(values["SIGNOFF_HEADER"]).resolve(), Path(values["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BudgetError(f"no file {path}")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        vdd = math.nan
    if not 0 < vdd < 5:
        raise BudgetError(f"SIGNOFF_VDD is {values['SIGNOFF_VDD']!r}, not a supply in volts")
    work = Path(values["SIGNOFF_DIR"]).resolve()
    if not work.is_dir():
        raise BudgetError(f"no run folder {work}")
    return header, netlist, vdd, work


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=("range", "all"), default="all",
                        help="range: the tuning range and Q budget alone, without the loop benches")
    parser.add_argument("--table", nargs="+", metavar="RUN",
                        help="print the figures of run folders (or figure files) side by side")
    args = parser.parse_args(argv)
    if args.table:
        return table(args.table)

    try:
        header, netlist, vdd, work = environment()
    except BudgetError as error:
        print(f"loop_budget: {error}", file=sys.stderr)
        return 2
    out = budget(header, netlist, vdd, work, args.part == "all")
    for problem in out.problems:
        print(f"loop_budget: {problem}", file=sys.stderr)
    return 1 if out.problems else 0


if __name__ == "__main__":
    sys.exit(main())
