import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import parse_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "measure.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

VDD = 1.8
FREF = 5e6
AMP = 0.1625
GAIN = 1.42


def write_wrdata(path, columns):
    names = list(columns)
    header = " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%15.8e",
               header=header, comments=" ")
    return path


def run(capsys, *argv):
    code = measure.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, parse_figures(out), err


# waveform builders

def steps(time, base, changes):
    value = np.full_like(time, base)
    for start, level in changes:
        value = np.where(time >= start, level, value)
    return value


def lock_wave(time, edges):
    """Lock flag from (time, +1 rising or -1 falling) edges with 1 ns ramps."""
    wave = np.zeros_like(time)
    for start, sign in edges:
        wave += sign * VDD * np.clip((time - start) / 1e-9, 0, 1)
    return wave


def tuner_record(path, freq_changes=(), base_freq=FREF, amp_changes=(), lock_edges=((8e-6, 1),),
                 stop=30e-6, step=2e-9):
    time = np.arange(0, stop + step / 2, step)
    freq = steps(time, base_freq, freq_changes)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum((freq[1:] + freq[:-1]) / 2 * step)])
    m1 = steps(time, AMP, amp_changes) * np.sin(phase)
    return write_wrdata(path / "tuner.txt", {"time": time, "m1": m1, "lock": lock_wave(time, lock_edges)})


def tuner(capsys, path, *options):
    return run(capsys, "tuner", path, "--fref", FREF, "--vdd", VDD, *options)


# tuner figures

def test_frequency_step_settles_within_one_cycle(capsys, tmp_path):
    step_time = 10e-6
    record = tuner_record(tmp_path, freq_changes=[(step_time, 5.0e6)], base_freq=4.6e6, lock_edges=[(12e-6, 1)])
    code, figures, _ = tuner(capsys, record)

    assert code == 0
    assert figures["settled"] == 1
    assert step_time - 1 / 4.6e6 <= figures["freq_settle_us"] * 1e-6 <= step_time + 1 / FREF
    assert figures["settle_us"] == figures["freq_settle_us"]
    assert figures["f_end_mhz"] == pytest.approx(5.0, rel=5e-4)
    assert figures["amp_mvpp"] == pytest.approx(2 * AMP * 1e3, rel=0.01)
    assert figures["locked"] == 1
    assert figures["lock_rise_us"] == pytest.approx(12.0005, abs=1e-3)


def test_frequency_outside_at_the_end_never_settles(capsys, tmp_path):
    record = tuner_record(tmp_path, base_freq=4.6e6, stop=25e-6)
    code, figures, _ = tuner(capsys, record)

    assert code == 0
    assert figures["settled"] == 0
    assert figures["freq_settle_us"] == pytest.approx(25.0)
    assert "settle_us" not in figures
    assert figures["f_end_mhz"] == pytest.approx(4.6, rel=5e-4)


@pytest.mark.parametrize("early, late", [(5.3e6, 4.97e6), (4.97e6, 5.3e6)])
def test_settle_time_follows_the_last_excursion(capsys, tmp_path, early, late):
    changes = [(6e-6, early), (8e-6, FREF), (14e-6, late), (16e-6, FREF)]
    code, figures, _ = tuner(capsys, tuner_record(tmp_path, freq_changes=changes))

    assert code == 0
    assert figures["settled"] == 1
    assert 16e-6 - 0.2e-6 <= figures["freq_settle_us"] * 1e-6 <= 16e-6 + 1 / FREF
    assert figures["f_end_mhz"] == pytest.approx(5.0, rel=5e-4)


def one_cycle(start, deviation):
    """A single cycle off the reference, from a rising edge of m1 at start."""
    freq = FREF * (1 + deviation)
    return [(start, freq), (start + 1 / freq, FREF)]


def test_one_cycle_off_sets_the_settle_time(capsys, tmp_path):
    # 1.2 % for one cycle is 0.15 % in an 8-cycle average
    start = 100 / FREF
    record = tuner_record(tmp_path, freq_changes=one_cycle(start, 0.012), lock_edges=[(5e-6, 1)])
    code, figures, _ = tuner(capsys, record)

    assert code == 0
    assert figures["settled"] == 1
    assert figures["settle_us"] * 1e-6 == pytest.approx(start + 1 / (FREF * 1.012), abs=5e-9)


@pytest.mark.parametrize("first, second", [(-0.021, 0.011), (0.011, -0.021)])
def test_gear_step_is_the_largest_cycle_error_after_lock(capsys, tmp_path, first, second):
    lock_rise = 60 / FREF
    changes = one_cycle(65 / FREF, first) + one_cycle(75 / FREF, second)
    record = tuner_record(tmp_path, freq_changes=changes, lock_edges=[(lock_rise, 1)])
    code, figures, _ = tuner(capsys, record)

    assert code == 0
    assert figures["gear_step_pct"] == pytest.approx(2.1, rel=0.02)


@pytest.mark.parametrize("cycle", [55, 87])
def test_gear_step_counts_only_the_span_after_lock(capsys, tmp_path, cycle):
    # lock rises at cycle 60 and the span ends 25 cycles later
    record = tuner_record(tmp_path, freq_changes=one_cycle(cycle / FREF, 0.03), lock_edges=[(60 / FREF, 1)])
    code, figures, _ = tuner(capsys, record)

    assert code == 0
    assert figures["gear_step_pct"] < 0.01


@pytest.mark.parametrize("stop, message", [(20e-6, "no cycle of m1"), (30e-6, "no 8-cycle window of m1")])
def test_no_cycle_after_lock_is_an_error(capsys, tmp_path, stop, message):
    # the oscillation dies as lock rises, so the spans after it hold no cycle to judge; the
    # shorter run ends before the swing span and reaches only the gear change's
    record = tuner_record(tmp_path, amp_changes=[(60 / FREF, 0.0)], lock_edges=[(60 / FREF, 1)], stop=stop)
    code, figures, err = tuner(capsys, record)

    assert code != 0
    assert not figures
    assert message in err


def test_gear_step_needs_the_whole_span(capsys, tmp_path):
    record = tuner_record(tmp_path, lock_edges=[(27e-6, 1)], stop=30e-6)
    code, figures, _ = tuner(capsys, record)

    assert code == 0
    assert figures["locked"] == 1
    assert "gear_step_pct" not in figures


def fm_record(path, deviation, rate, lock_rise, stop):
    step = 2e-9
    time = np.arange(0, stop + step / 2, step)
    freq = FREF * (1 + deviation * np.sin(2 * np.pi * rate * time))
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum((freq[1:] + freq[:-1]) / 2 * step)])
    return write_wrdata(path / "tuner.txt", {"time": time, "m1": AMP * np.sin(phase),
                                             "lock": lock_wave(time, [(lock_rise, 1)])})


@pytest.mark.parametrize("deviation", [0.002, 0.02])
def test_frequency_swing_after_lock(capsys, tmp_path, deviation):
    # a slow swing passes the 8-cycle average almost whole
    code, figures, _ = tuner(capsys, fm_record(tmp_path, deviation, 100e3, 4e-6, 20e-6))

    assert code == 0
    assert figures["freq_pp_pct"] == pytest.approx(2 * deviation * 100, rel=0.05)


def test_frequency_swing_needs_the_whole_span(capsys, tmp_path):
    code, figures, _ = tuner(capsys, fm_record(tmp_path, 0.002, 100e3, 8e-6, 20e-6))

    assert code == 0
    assert "freq_pp_pct" not in figures


@pytest.mark.parametrize("first, second", [(0.30, 0.22), (0.22, 0.30)])
def test_overshoot_is_the_largest_span_after_release(capsys, tmp_path, first, second):
    changes = [(0.5e-6, 0.5), (2e-6, AMP), (5e-6, first), (6e-6, AMP), (12e-6, second), (13e-6, AMP)]
    record = tuner_record(tmp_path, amp_changes=changes)

    code, figures, _ = tuner(capsys, record)
    assert code == 0
    assert figures["amp_peak_mvpp"] == pytest.approx(600, rel=0.01)
    assert figures["amp_mvpp"] == pytest.approx(2 * AMP * 1e3, rel=0.01)

    code, figures, _ = tuner(capsys, record, "--release", 0)
    assert code == 0
    assert figures["amp_peak_mvpp"] == pytest.approx(1000, rel=0.01)


def test_lock_rise_is_the_last_rising_edge(capsys, tmp_path):
    record = tuner_record(tmp_path, lock_edges=[(5e-6, 1), (9e-6, -1), (12e-6, 1)])
    code, figures, _ = tuner(capsys, record)

    assert code == 0
    assert figures["locked"] == 1
    assert figures["lock_rise_us"] == pytest.approx(12.0005, abs=1e-3)
    assert "settle_us" in figures


def test_lock_lost_at_the_end_hides_settle_time(capsys, tmp_path):
    record = tuner_record(tmp_path, lock_edges=[(5e-6, 1), (20e-6, -1)])
    code, figures, _ = tuner(capsys, record)

    assert code == 0
    assert figures["settled"] == 1
    assert figures["locked"] == 0
    assert "lock_rise_us" not in figures
    assert "settle_us" not in figures


@pytest.mark.parametrize("cycles", [0, 15])
def test_oscillator_that_did_not_start_is_an_error(capsys, tmp_path, cycles):
    record = tuner_record(tmp_path, amp_changes=[(cycles / FREF, 0.0)], stop=10e-6)
    code, figures, err = tuner(capsys, record)

    assert code != 0
    assert not figures
    assert "did not start" in err


# slave figures

def lowpass(freq, f0, q, stable=True):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    damping = w0 / q if stable else -w0 / q
    return GAIN * w0**2 / (s**2 + s * damping + w0**2)


def slave_record(path, response, freq):
    return write_wrdata(path / "slave.txt", {"frequency": freq, "hmag": np.abs(response),
                                             "hph": np.unwrap(np.angle(response))})


def expected_cutoff(f0, q):
    a = 2 - 1 / q**2
    x = math.sqrt((a + math.sqrt(a * a + 4)) / 2)
    return f0 * x, -math.degrees(math.atan2(x / q, 1 - x * x))


SWEEP = np.logspace(4, 8, 401)


@pytest.mark.parametrize("f0, q", [(5e6, 1 / math.sqrt(2)), (4e6, 0.5), (6.5e6, 1.0), (5.5e6, 2.0), (3e6, 5.0)])
def test_second_order_lowpass(capsys, tmp_path, f0, q):
    record = slave_record(tmp_path, lowpass(SWEEP, f0, q), SWEEP)
    code, figures, _ = run(capsys, "slave", record)
    fc, phase_fc = expected_cutoff(f0, q)

    assert code == 0
    assert figures["gain_dc"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-3)
    assert figures["fc_dev_pct"] == pytest.approx((fc / 5e6 - 1) * 100, abs=0.1)
    assert figures["fc_err_pct"] == pytest.approx(abs(fc / 5e6 - 1) * 100, abs=0.1)
    assert figures["f0_mhz"] == pytest.approx(f0 / 1e6, rel=1e-3)
    assert figures["phase_fc_deg"] == pytest.approx(phase_fc, abs=0.2)
    assert figures["q"] == pytest.approx(q, rel=3e-3)


@pytest.mark.parametrize("offset", [math.pi, -2 * math.pi, 3 * math.pi])
def test_phase_offset_at_low_frequency(capsys, tmp_path, offset):
    response = lowpass(SWEEP, 4.5e6, 0.8)
    record = write_wrdata(tmp_path / "slave.txt", {"frequency": SWEEP, "hmag": np.abs(response),
                                                   "hph": np.unwrap(np.angle(response)) + offset})
    code, figures, _ = run(capsys, "slave", record, "--fnom", 4.5e6)

    assert code == 0
    assert figures["f0_mhz"] == pytest.approx(4.5, rel=1e-3)
    assert figures["q"] == pytest.approx(0.8, rel=3e-3)
    assert figures["fc_dev_pct"] > 0


def test_unstable_lowpass_gives_no_cutoff(capsys, tmp_path):
    record = slave_record(tmp_path, lowpass(SWEEP, 5e6, 0.7, stable=False), SWEEP)
    code, figures, err = run(capsys, "slave", record)

    assert code != 0
    assert not figures
    assert "not a stable lowpass" in err


def test_magnitude_above_3db_gives_no_cutoff(capsys, tmp_path):
    sweep = np.logspace(4, math.log10(5.5e6), 300)
    record = slave_record(tmp_path, lowpass(sweep, 5e6, 2.0), sweep)
    code, figures, err = run(capsys, "slave", record)

    assert code != 0
    assert not figures
    assert "not a stable lowpass" in err


def test_ngspice_rlc_case(capsys):
    resistance, inductance, capacitance = 37.70, 1e-6, 1.0994e-9
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q = math.sqrt(inductance / capacitance) / resistance
    fc, phase_fc = expected_cutoff(f0, q)
    code, figures, _ = run(capsys, "slave", CASES / "slave_rlc.txt")

    assert code == 0
    assert figures["gain_dc"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-3)
    assert figures["f0_mhz"] == pytest.approx(f0 / 1e6, rel=1e-3)
    assert figures["phase_fc_deg"] == pytest.approx(phase_fc, abs=0.2)
    assert figures["q"] == pytest.approx(q, rel=3e-3)


# input errors

def test_missing_file(capsys, tmp_path):
    code, figures, err = run(capsys, "slave", tmp_path / "absent.txt")
    assert code != 0 and not figures
    assert "cannot read" in err and "absent.txt" in err


def test_missing_column(capsys, tmp_path):
    record = write_wrdata(tmp_path / "slave.txt", {"frequency": SWEEP, "hmag": np.ones_like(SWEEP)})
    code, figures, err = run(capsys, "slave", record)
    assert code != 0 and not figures
    assert "missing column hph" in err


@pytest.mark.parametrize("garbled", [" 2.0e5  1.4e+00", " 2.0e5  1.4e+00  -x.1", " 2.0e5  nan  0.0"])
def test_garbled_line(capsys, tmp_path, garbled):
    lines = [" frequency hmag hph", " 1.0e5 1.42 0.0", garbled, " 3.0e5 1.41 -0.1", " 4.0e5 1.40 -0.2"]
    record = tmp_path / "slave.txt"
    record.write_text("\n".join(lines) + "\n")
    code, figures, err = run(capsys, "slave", record)
    assert code != 0 and not figures
    assert "line 3" in err


def test_no_header_and_too_few_points(capsys, tmp_path):
    record = tmp_path / "slave.txt"
    record.write_text(" 1.0e5 1.42 0.0\n 2.0e5 1.41 -0.1\n")
    code, _, err = run(capsys, "slave", record)
    assert code != 0 and "no header" in err

    record.write_text(" frequency hmag hph\n 1.0e5 1.42 0.0\n 2.0e5 1.41 -0.1\n")
    code, _, err = run(capsys, "slave", record)
    assert code != 0 and "too few points" in err


def test_command_line():
    good = subprocess.run([sys.executable, SCRIPT, "slave", CASES / "slave_rlc.txt"],
                          capture_output=True, text=True)
    assert good.returncode == 0
    for line in good.stdout.splitlines():
        name, value = line.split(" = ")
        assert name.isidentifier() and "e" not in value.lower()
        float(value)

    bad = subprocess.run([sys.executable, SCRIPT, "tuner", CASES / "absent.txt", "--fref", "5e6", "--vdd", "1.8"],
                         capture_output=True, text=True)
    assert bad.returncode != 0 and "cannot read" in bad.stderr
