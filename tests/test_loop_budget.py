import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "loop_budget.py"

spec = importlib.util.spec_from_file_location("loop_budget", SCRIPT)
loop_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_budget)

FREQ = np.logspace(3, 8, 501)
S = 2j * np.pi * FREQ

# type-2 loop with the crossover at the filter's peak phase: zero at wz, pole at 16 wz,
# so fc = 4 fz and PM = atan(4) - atan(1/4) = 61.93 degrees
R = 20e3
C1 = 60e-12
C2 = 4e-12
C_TOTAL = C1 + C2
ZERO = 1 / (R * C1)
CROSSOVER = 4 * ZERO
PM = math.degrees(math.atan(4) - math.atan(0.25))
PD_GAIN = -4e-6
KVCO = CROSSOVER**2 * C_TOTAL / 4 / abs(PD_GAIN) / (2 * math.pi)


def filter_impedance(s):
    return (1 + s * R * C1) / (s * C_TOTAL * (1 + s * R * C1 * C2 / C_TOTAL))


def unity_by_bisection(gain):
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(2j * math.pi * middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def test_type2_loop_known_answer():
    loop = loop_budget.frequency_loop(FREQ, PD_GAIN, filter_impedance(S), np.full_like(S, 0.3),
                                      np.full_like(S, -2e-6), KVCO)
    fc, pm = loop_budget.crossover(FREQ, loop)
    assert fc == pytest.approx(CROSSOVER / (2 * math.pi), rel=5e-3)
    assert pm == pytest.approx(PM, abs=0.3)


def test_outer_pole_costs_its_phase():
    pole = 2 * math.pi * 3e6
    loop = loop_budget.frequency_loop(FREQ, PD_GAIN, filter_impedance(S), 0.3 / (1 + S / pole),
                                      np.ones_like(S), KVCO)
    fc, pm = loop_budget.crossover(FREQ, loop)

    def gain(s):
        return abs(PD_GAIN) * filter_impedance(s) / (1 + s / pole) * 2 * math.pi * KVCO / s

    expected = unity_by_bisection(gain)
    w = 2 * math.pi * expected
    expected_pm = math.degrees(math.atan(w / ZERO) - math.atan(w / (16 * ZERO)) - math.atan(w / pole))
    assert fc == pytest.approx(expected, rel=5e-3)
    assert pm == pytest.approx(expected_pm, abs=0.3)


def test_amplitude_loop_sign_and_margin():
    capacitance = 50e-12
    zero = 2 * math.pi * 20e3
    qamp = -(1 + S / zero) / (S * capacitance)
    det_gain, sigma = 2.6e-6, 3.5e7

    def gain(s):
        return det_gain * 0.325 * sigma * (1 + s / zero) / (s * s * capacitance)

    expected = unity_by_bisection(gain)
    fc, pm = loop_budget.crossover(FREQ, loop_budget.amplitude_loop(FREQ, det_gain, 0.325, qamp, sigma))
    assert fc == pytest.approx(expected, rel=5e-3)
    assert pm == pytest.approx(math.degrees(math.atan(2 * math.pi * expected / zero)), abs=0.3)

    # the same loop with its sign turned is positive feedback and gives no margin
    with pytest.raises(loop_budget.BudgetError):
        loop_budget.crossover(FREQ, loop_budget.amplitude_loop(FREQ, det_gain, 0.325, -qamp, sigma))


def test_no_crossover_fails():
    with pytest.raises(loop_budget.BudgetError):
        loop_budget.crossover(FREQ, 0.5 / (1 + S / 1e6))


def test_hermite_crossing():
    x = np.linspace(0, 1, 6)
    assert loop_budget.hermite_crossing(x, x**3, 3 * x**2, 0.5) == pytest.approx(0.5 ** (1 / 3), abs=1e-3)
    with pytest.raises(loop_budget.BudgetError):
        loop_budget.hermite_crossing(x, x**3, 3 * x**2, 1.5)


def test_filter_fit():
    leak = 1 / 20e6
    leak_found, total, resistance, c2 = loop_budget.filter_fit(FREQ, 1 / (leak + 1 / filter_impedance(S)))
    assert leak_found == pytest.approx(leak, rel=0.1)
    assert total == pytest.approx(C_TOTAL, rel=0.01)
    assert resistance == pytest.approx(R, rel=0.03)
    assert c2 == pytest.approx(C2, rel=0.03)


def test_missing_and_garbled_data_fail(tmp_path):
    with pytest.raises(loop_budget.BudgetError):
        loop_budget.read_complex(tmp_path / "absent.dat", "z_re", "z_im")

    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency z_re z_im\n 1e3 1.0 -2.0\n 2e3 nan -1.0\n 3e3 0.5 -0.5\n 4e3 0.4 -0.3\n")
    with pytest.raises(loop_budget.BudgetError):
        loop_budget.read_complex(garbled, "z_re", "z_im")

    renamed = tmp_path / "renamed.dat"
    renamed.write_text(" frequency a b\n 1e3 1 2\n 2e3 1 2\n 3e3 1 2\n")
    with pytest.raises(loop_budget.BudgetError):
        loop_budget.read_complex(renamed, "z_re", "z_im")

    with pytest.raises(loop_budget.BudgetError):
        loop_budget.rows("budget_pd 0 -4e-6 4e-6\n", "budget_pd", 5, "pd")
    with pytest.raises(loop_budget.BudgetError):
        loop_budget.rows("no figures here\n", "budget_pd", 5, "pd")


def signoff_environment(monkeypatch, folder, vdd="1.8"):
    folder.mkdir()
    (folder / "header.spice").write_text("* corner\n")
    (folder / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path / "run")
    monkeypatch.setenv("NGSPICE", "false")
    code = loop_budget.main([])
    out, err = capsys.readouterr()
    assert code != 0
    assert out == ""
    assert "ngspice failed" in err
    assert (tmp_path / "run" / "sweep_0.sp").is_file()


def test_missing_or_garbled_environment_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path / "run", vdd="1.8V")
    monkeypatch.setenv("NGSPICE", "true")
    assert loop_budget.main([]) != 0
    assert "SIGNOFF_VDD" in capsys.readouterr().err

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    assert loop_budget.main([]) != 0
    assert "absent.spice" in capsys.readouterr().err

    monkeypatch.delenv("SIGNOFF_DIR")
    assert loop_budget.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert not list((tmp_path / "run").glob("*.log"))


def test_table_of_run_folders(tmp_path, capsys):
    for corner, margin in (("tt", "0.0474528"), ("ff_cold", "-0.0155352")):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(f"vc_margin_low_v = {margin}\nloop_budget: note\n")
    assert loop_budget.main(["--table", str(tmp_path / "tt"), str(tmp_path / "ff_cold")]) == 0
    head, row = capsys.readouterr().out.splitlines()
    assert head.split() == ["figure", "plan", "tt", "ff_cold"]
    assert row.split() == ["vc_margin_low_v", ">=", "0.15", "0.0474528", "-0.0155352"]

    assert loop_budget.main(["--table", str(tmp_path / "tt"), str(tmp_path / "ss_hot")]) != 0
