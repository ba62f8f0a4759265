import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import parse_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "slave_bench.py"

spec = importlib.util.spec_from_file_location("slave_bench", SCRIPT)
slave_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slave_bench)

VDD = 1.8
LOCKED = {"lock_rise_us": 30.5, "tran_end_us": 36.5, "lock_min": VDD, "vtn_avg": 1.1335, "vqn_avg": 0.6137,
          "vcm_avg": 1.0514, "vtap_avg": 0.7307, "vtn_ripple_mv": 1.0, "vc_avg": 1.0531, "qint_avg": 0.7145,
          "vtn_op": 1.1337, "vqn_op": 0.6136, "vtn_up": 1.1437}

# stand-in for ngspice: prints the canned log and writes two Butterworth responses, the first
# with the f0 and Q given in the environment and the second with f0 raised by FAKE_UP
FAKE_NGSPICE = """#!{python}
import math, os, sys
import numpy as np
print(open(os.environ["FAKE_LOG"]).read())
if "FAKE_Q" in os.environ:
    q = float(os.environ["FAKE_Q"])
    for name, f0 in [("slave_ac.dat", float(os.environ["FAKE_F0"])),
                     ("slave_ac_up.dat", float(os.environ["FAKE_F0"]) * float(os.environ["FAKE_UP"]))]:
        freq = np.logspace(5, 8, 301)
        s = 2j * np.pi * freq
        w0 = 2 * np.pi * f0
        h = -1.42 * w0**2 / (s**2 + s * w0 / q + w0**2)
        with open(name, "w") as handle:
            handle.write(" frequency hmag hph\\n")
            for row in zip(freq, np.abs(h), np.unwrap(np.angle(h))):
                handle.write(" %.8e %.8e %.8e\\n" % row)
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


def log_text(figures, extra=""):
    return extra + "".join(f"{name} = {value:e}\n" for name, value in figures.items())


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    image = tmp_path / "lock_detect.vvp"
    image.write_text("")
    monkeypatch.setattr(slave_bench, "COSIM_IMAGE", image)

    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("FAKE_F0", "5e6")
    monkeypatch.setenv("FAKE_Q", str(1 / math.sqrt(2)))
    monkeypatch.setenv("FAKE_UP", "1.04")

    def set_log(printed, extra=""):
        (tmp_path / "slave.log").write_text(log_text(printed, extra))
        monkeypatch.setenv("FAKE_LOG", str(tmp_path / "slave.log"))

    set_log(LOCKED)
    bench.set_log = set_log
    bench.folder = folder
    return bench


def run(capsys):
    code = slave_bench.main()
    out, err = capsys.readouterr()
    return code, parse_figures(out), err


def test_known_answer(bench, capsys):
    code, figures, _ = run(capsys)

    assert code == 0
    assert figures["q"] == pytest.approx(1 / math.sqrt(2), rel=3e-3)
    assert figures["fc_err_pct"] == pytest.approx(0, abs=0.1)
    assert figures["f0_mhz"] == pytest.approx(5.0, rel=1e-3)
    # 4 % of 5 MHz for 10 mV of vtn
    assert figures["dfc_dvtn_mhz_per_v"] == pytest.approx(20.0, rel=1e-2)
    # 1 mV of ripple at 20 MHz/V on 5 MHz
    assert figures["vtn_ripple_pct"] == pytest.approx(0.4, rel=1e-2)
    assert figures["vtn_v"] == pytest.approx(1.1335)
    assert figures["vtn_held_err_mv"] == pytest.approx(0.2)
    assert figures["vqn_held_err_mv"] == pytest.approx(-0.1)
    assert figures["lock_rise_us"] == pytest.approx(30.5)


def test_settings_reach_the_deck(bench, capsys):
    code, _, _ = run(capsys)
    deck = (bench.folder / "slave.sp").read_text()

    assert code == 0
    assert "let vc_up = vc_avg + 0.01" in deck
    assert "stop when v(lock) > 1.44" in deck
    assert str(bench.folder / "cells.spice") in deck
    assert not re.findall(r"\$[A-Z_]+", deck)


def test_cutoff_error_has_its_sign(bench, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_F0", "4.8e6")
    code, figures, _ = run(capsys)

    assert code == 0
    assert figures["fc_dev_pct"] == pytest.approx(-4.0, abs=0.1)
    assert figures["fc_err_pct"] == pytest.approx(4.0, abs=0.1)


def test_lock_that_never_rises_fails(bench, capsys):
    unlocked = {name: value for name, value in LOCKED.items() if name == "lock_min"}
    bench.set_log(unlocked)
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "lock did not rise" in err


def test_controls_that_never_settle_fail(bench, capsys):
    bench.set_log({"lock_rise_us": 30.5, "unsettled_blocks": 30, "vtn_swing_mv": 12.5})
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "did not settle" in err and "12.50 mV" in err


def test_lock_lost_in_the_span_fails(bench, capsys):
    bench.set_log(dict(LOCKED, lock_min=0.2))
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "lock fell" in err


def test_cutoff_that_falls_with_vtn_fails(bench, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_UP", "0.98")
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "cutoff does not rise" in err


def test_vtn_that_falls_with_vc_fails(bench, capsys):
    bench.set_log(dict(LOCKED, vtn_up=1.1300))
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "vtn does not rise" in err


@pytest.mark.parametrize("extra", ["Error: measure vtn_avg failed\n", " meas tran vtn_pp pp v(vtn) failed!\n",
                                   "doAnalyses: TRAN:  Timestep too small; time = 2.1e-05\n"])
def test_ngspice_error_fails(bench, capsys, extra):
    bench.set_log(LOCKED, extra)
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "slave.sp" in err


def test_operating_point_that_steps_on_is_read(bench, capsys):
    bench.set_log(LOCKED, "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                          "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                          "Source stepping completed\n")
    code, figures, err = run(capsys)

    assert code == 0 and figures["q"] > 0


@pytest.mark.parametrize("extra", ["Warning: source stepping failed\nError: Transient op failed, timestep too small\n",
                                   "Warning: source stepping failed\nop simulation(s) aborted\n",
                                   "Warning: source stepping failed\nError: measure vtn_op failed\n"])
def test_operating_point_that_fails_at_its_end_fails(bench, capsys, extra):
    bench.set_log(LOCKED, extra)
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "slave.sp" in err


def test_ngspice_exit_code_fails(bench, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_EXIT", "1")
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "exited with 1" in err


def test_missing_ac_figure_fails(bench, capsys):
    bench.set_log({name: value for name, value in LOCKED.items() if name != "vtn_up"})
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "vtn_up" in err


def test_missing_ac_file_fails(bench, capsys, monkeypatch):
    monkeypatch.delenv("FAKE_Q")
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "slave_ac.dat" in err


def test_unstable_slave_fails(bench, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_Q", "-0.7")
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "not a stable lowpass" in err


def test_garbled_figure_is_not_read(bench, capsys):
    bench.set_log({name: value for name, value in LOCKED.items() if name != "vqn_avg"},
                  "vqn_avg = 6.1x7e-01\n")
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "vqn_avg" in err


def test_missing_lock_detector_image_fails(bench, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(slave_bench, "COSIM_IMAGE", tmp_path / "absent.vvp")
    code, figures, err = run(capsys)

    assert code != 0 and not figures
    assert "make cosim" in err


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)

    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
