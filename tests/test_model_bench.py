import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_bench.py"

spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
measure = sys.modules["measure"]

STEP = 1e-9
F0 = 5e6


def record(duration=40e-6, parts=((F0, 1.0, 0.3),), offset=0.01):
    time = np.arange(0, duration, STEP)
    signal = offset + sum(level * np.sin(2 * np.pi * frequency * time + phase) for frequency, level, phase in parts)
    return time, signal


# spectrum of a record

def test_third_harmonic_known_level():
    time, signal = record(parts=((F0, 0.16, 0.3), (3 * F0, 0.16 * 10 ** (-52 / 20), 1.1),
                                 (5 * F0, 0.16 * 10 ** (-75 / 20), 2.0)))
    f0, levels = model_bench.harmonics_dbc(time, signal)
    assert f0 == pytest.approx(F0, rel=1e-6)
    assert levels[3] == pytest.approx(-52, abs=0.1)
    assert levels[5] == pytest.approx(-75, abs=0.1)


def test_third_harmonic_off_the_grid_frequency():
    f0 = 4.9871e6
    time, signal = record(parts=((f0, 0.2, 0.0), (3 * f0, 0.2 * 10 ** (-40 / 20), 0.7)))
    found, levels = model_bench.harmonics_dbc(time, signal)
    assert found == pytest.approx(f0, rel=1e-5)
    assert levels[3] == pytest.approx(-40, abs=0.1)


def test_sidebands_unequal_in_both_orders():
    tone, offset = 4.1e6, 10e6
    for lower, upper in ((-48.0, -61.0), (-61.0, -48.0)):
        time, signal = record(parts=((tone, 0.05, 0.2), (offset - tone, 0.05 * 10 ** (lower / 20), 1.0),
                                     (tone + offset, 0.05 * 10 ** (upper / 20), 2.0)))
        found = model_bench.sidebands_dbc(time, signal, tone, offset)
        assert found[0] == pytest.approx(lower, abs=0.1)
        assert found[1] == pytest.approx(upper, abs=0.1)


def test_record_must_be_uniform_long_and_finite():
    time, signal = record()
    with pytest.raises(measure.MeasureError):
        model_bench.amplitudes_at(time[:32], signal[:32], [F0])
    bent = time.copy()
    bent[100:] += 0.3e-9
    with pytest.raises(measure.MeasureError):
        model_bench.amplitudes_at(bent, signal, [F0])
    broken = signal.copy()
    broken[5] = np.nan
    with pytest.raises(measure.MeasureError):
        model_bench.amplitudes_at(time, broken, [F0])
    with pytest.raises(measure.MeasureError):
        model_bench.harmonics_dbc(time, np.full_like(time, 0.2))


# linearised loops from the model's parameters

R = 20e3
C1 = 60e-12
C2 = 4e-12
ZERO = 1 / (R * C1)
CROSSOVER = 4 * ZERO
PM = math.degrees(math.atan(4) - math.atan(0.25))


def linear_tables(kvco):
    vc = np.linspace(0.5, 1.5, 11)
    return {"vi_vtn": (vc, vc, np.ones_like(vc)), "unit_fu": (vc, kvco * vc, np.full_like(vc, kvco))}


def loop_params(r_narrow):
    # PD gain as the model holds it: the multiplier's transconductance at 325 mVpp
    pd_slope = 4e-6
    params = {"lpf_c1": C1, "lpf_c2": C2, "lpf_r_wide": R, "lpf_r_narrow": r_narrow, "lpf_leak_wide": 0.0,
              "lpf_leak_narrow": 0.0, "vi_tau1": 1e-15, "vi_tau2": 1e-15, "unit_cm_gain": 1.0}
    for gear in ("wide", "narrow"):
        params.update({f"pd_gain_{gear}": pd_slope * math.pi / 0.325, f"pd_tau1_{gear}": 1e-15,
                       f"pd_tau2_{gear}": 1e-15})
    kvco = CROSSOVER**2 * (C1 + C2) / 4 / pd_slope / (2 * math.pi)
    return params, kvco


def test_second_order_loop_textbook_margin():
    params, kvco = loop_params(R)
    found = model_bench.frequency_margins(params, linear_tables(kvco), 1.0)
    assert found["kvco_mhz_per_v"] == pytest.approx(kvco / 1e6, rel=1e-6)
    for gear in ("wide", "narrow"):
        assert found[f"pll_{gear}_fc_khz"] == pytest.approx(CROSSOVER / (2 * math.pi) / 1e3, rel=5e-3)
        assert found[f"pll_{gear}_pm_deg"] == pytest.approx(PM, abs=0.3)


def test_common_mode_gain_scales_the_vco_gain():
    params, kvco = loop_params(R)
    params["unit_cm_gain"] = 0.5
    found = model_bench.frequency_margins(params, linear_tables(2 * kvco), 1.0)
    assert found["kvco_mhz_per_v"] == pytest.approx(kvco / 1e6, rel=1e-6)
    assert found["pll_wide_pm_deg"] == pytest.approx(PM, abs=0.3)


def test_shorted_zero_gives_no_margin_in_either_gear():
    params, kvco = loop_params(R)
    for shorted, kept in (("wide", "narrow"), ("narrow", "wide")):
        params["lpf_r_wide"] = params["lpf_r_narrow"] = R
        params[f"lpf_r_{shorted}"] = 10.0
        found = model_bench.frequency_margins(params, linear_tables(kvco), 1.0)
        assert abs(found[f"pll_{shorted}_pm_deg"]) < 2
        assert found[f"pll_{kept}_pm_deg"] == pytest.approx(PM, abs=0.3)
        assert model_bench.lower_gear(found) == found[f"pll_{shorted}_pm_deg"]


def test_amplitude_loop_textbook_margin():
    # integrator C with its zero at a quarter of the crossover: PM = atan(4)
    c_int, zero = 50e-12, 2 * math.pi * 20e3
    gain, fu, slope = 1.0, 5e6, 60.0
    dsigma = 2 * math.pi * fu * math.radians(slope)
    kappa = 3e-5
    det_gain = kappa * 0.325 / 4
    crossover = 4 * zero
    # pick the qamp's gain so that the crossover lands at 4 times the zero
    gain = crossover**2 * c_int / (det_gain * 0.325 * dsigma * math.sqrt(1 + 16))
    params = {"det_kappa": kappa, "qamp_gain": gain, "qamp_c": c_int, "qamp_r": 1 / (zero * c_int),
              "qamp_leak": 0.0, "qamp_tau1": 1e-15, "qamp_tau2": 1e-15}
    vc = np.linspace(0.5, 1.5, 11)
    lead, knee_width = -4.0, model_bench.KNEE_WIDTH
    knee = 0.6 - knee_width * math.log(math.expm1(-lead / (slope * knee_width)))
    tables = {"vi_vtn": (vc, vc, np.ones_like(vc)), "unit_fu": (vc, np.full_like(vc, fu), np.zeros_like(vc)),
              "unit_lag0": (vc, np.full_like(vc, lead), np.zeros_like(vc)),
              "unit_lag_slope": (vc, np.full_like(vc, slope), np.zeros_like(vc)),
              "unit_knee": (vc, np.full_like(vc, knee), np.zeros_like(vc))}
    lag, lag_slope = model_bench.unit_lag(tables, 1.0, 0.6)
    assert lag == pytest.approx(0, abs=1e-9)
    assert lag_slope == pytest.approx(slope, rel=2e-3)
    found = model_bench.amplitude_margin(params, tables, 1.0, 0.6)
    assert found["amp_fc_khz"] == pytest.approx(crossover / (2 * math.pi) / 1e3, rel=1e-2)
    assert found["amp_pm_deg"] == pytest.approx(math.degrees(math.atan(4)), abs=0.5)


# fits

FREQ = np.logspace(3, 8, 101)


def test_two_poles_recovered():
    values = 0.8 * model_bench.two_poles(FREQ, 60e-9, 6e-9)
    first, second = model_bench.fit_two_poles(FREQ, values)
    assert first == pytest.approx(60e-9, rel=0.02)
    assert second == pytest.approx(6e-9, rel=0.05)


def test_two_poles_refuse_a_garbled_response():
    values = model_bench.two_poles(FREQ, 60e-9, 6e-9)
    values[40] = np.nan
    with pytest.raises(model_bench.FitError):
        model_bench.fit_two_poles(FREQ, values)
    with pytest.raises(model_bench.FitError):
        model_bench.fit_two_poles(FREQ, np.exp(-2j * np.pi * FREQ * 300e-9))


def test_qamp_recovered():
    freq = np.logspace(2, 8, 121)
    truth = {"c": 100e-12, "r": 35e3, "leak": 1e-7, "tau1": 90e-9, "tau2": 20e-9}
    values = model_bench.qamp_response(freq, 0.9, *truth.values())
    found = model_bench.fit_qamp(freq, values, 0.9)
    for name in ("c", "r", "leak"):
        assert found[name] == pytest.approx(truth[name], rel=0.03)
    with pytest.raises(model_bench.FitError):
        model_bench.fit_qamp(freq, -values, 0.9)
    with pytest.raises(model_bench.FitError):
        model_bench.fit_qamp(freq, values, -0.9)


def test_cubic_terms_and_sign():
    x = np.linspace(-0.25, 0.25, 101)
    linear, cubic = model_bench.fit_cubic(x, 1e-6 + 57e-6 * x + 2e-6 * x**2 - 49e-6 * x**3)
    assert linear == pytest.approx(57e-6, rel=1e-6)
    assert cubic == pytest.approx(-49e-6, rel=1e-6)
    with pytest.raises(model_bench.FitError):
        model_bench.fit_cubic(np.linspace(-0.2, 0.3, 101), x)


def test_hermite_follows_a_cubic():
    x = np.linspace(0, 2, 5)
    y = x**3 - x
    slope = 3 * x**2 - 1
    for u in (0.3, 1.1, 1.9):
        value, derivative = model_bench.hermite(x, y, slope, u)
        assert value == pytest.approx(u**3 - u, abs=1e-12)
        assert derivative == pytest.approx(3 * u**2 - 1, abs=1e-12)
    assert model_bench.hermite(x, y, slope, -1.0) == (y[0], 0.0)


# model logs

def write_trace(path, lock_low_at=None, garble=None):
    lines = ["time m1 lock vc vtn vqn qint"]
    for i in range(400):
        moment = i * 0.1e-6
        lock = 0 if lock_low_at is not None and moment >= lock_low_at else 1
        lines.append(f"{moment:.6e} {0.1 * math.sin(i):.6e} {lock} {1.02 + 0.001 * (-1) ** i:.6e} 1.1 0.6 0.7")
    if garble is not None:
        lines[garble] = "1.0e-6 0.1 1 nan 1.1 0.6 0.7"
    Path(path).write_text("\n".join(lines) + "\n")


def test_locked_vc_mean(tmp_path):
    path = tmp_path / "trace.dat"
    write_trace(path)
    assert model_bench.locked_vc(path) == pytest.approx(1.02, abs=1e-5)


def test_locked_vc_refuses_lock_low_garbled_or_missing(tmp_path):
    path = tmp_path / "trace.dat"
    write_trace(path, lock_low_at=35e-6)
    with pytest.raises(measure.MeasureError):
        model_bench.locked_vc(path)
    write_trace(path, garble=50)
    with pytest.raises(measure.MeasureError):
        model_bench.locked_vc(path)
    with pytest.raises(measure.MeasureError):
        model_bench.locked_vc(tmp_path / "none.dat")


def test_missing_model_build_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(tmp_path, "model", tmp_path / "params.txt", model=tmp_path / "model_run")


def test_locked_record_starts_after_lock(tmp_path):
    path = tmp_path / "record.dat"
    time = np.arange(0, 100e-6, 10e-9)
    lines = ["time m1 out vtn"] + [f"{moment:.6e} {math.sin(moment * 1e7):.6e} 0 1.1" for moment in time]
    path.write_text("\n".join(lines) + "\n")
    kept, _ = model_bench.locked_record(path, 30.0)
    assert kept[0] == pytest.approx(35e-6, abs=20e-9)
    with pytest.raises(measure.MeasureError):
        model_bench.locked_record(path, 70.0)
    with pytest.raises(measure.MeasureError):
        model_bench.locked_record(path, None)
