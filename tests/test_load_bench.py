import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import parse_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "load_bench.py"

spec = importlib.util.spec_from_file_location("load_bench", SCRIPT)
load_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load_bench)

OMEGA = 2 * math.pi * load_bench.FREQ

# per-side capacitance of each element in fF, all different so that a swapped node shows
ELEMENTS = {
    ("m1", "u2"): 22.0, ("m1", "pd"): 19.0, ("m1", "det"): 105.0, ("m1", "comp"): 31.0, ("m1", "short"): 2.0,
    ("m2", "u1"): 22.5, ("m2", "short"): 2.0, ("m2", "det"): 103.0, ("m2", "caps"): 49.0,
    ("s1", "u4"): 25.0, ("s1", "det"): 104.0, ("s1", "caps"): 50.0, ("s1", "short"): 2.0,
    ("s2", "det"): 106.0, ("s2", "u3"): 22.0, ("s2", "u4"): 57.0, ("s2", "short"): 2.0, ("s2", "load"): 73.0,
}
DRIVER_FF = 40.0
CONDUCTANCE_US = 1.5

# the phase detector reads 4 fF apart in the two clock states
CLOCK_STEP = {"low": -2.0, "high": 2.0}

FAKE_NGSPICE = """#!{python}
import os, sys
print(open(os.environ["FAKE_" + sys.argv[-1][:-3].upper()]).read())
"""


def admittance(farads, siemens=0.0):
    return complex(siemens, OMEGA * farads)


def element_y(node, name, state):
    farads = ELEMENTS[(node, name)] + (CLOCK_STEP[state] if name == "pd" else 0.0)
    y = admittance(farads * 1e-15, CONDUCTANCE_US * 1e-6 if name == "det" else 0.0)
    if (node, name) == load_bench.DRIVER_IN_LOAD:
        y += admittance(DRIVER_FF * 1e-15)
    return y


def ac_log(drop=None):
    lines = []
    for pair, members in load_bench.ac_pairs().items():
        for state in load_bench.CLOCK_LEVELS:
            if pair == "driver":
                y = admittance(DRIVER_FF * 1e-15)
            else:
                y = sum((element_y(node, name, state) for node, name in members), 0j)
            lines.append(f"{pair}_clk_{state}_re = {y.real:.9e}")
            lines.append(f"{pair}_clk_{state}_im = {y.imag:.9e}")
    return "\n".join(line for line in lines if not (drop and line.startswith(drop)))


def swing_log():
    scale = 2 / (load_bench.SWING_PP / 2 * load_bench.SWING_SPAN / load_bench.FREQ)
    quadrature = OMEGA * ELEMENTS[load_bench.SWING] * 1e-15 / scale
    pair = load_bench.swing_pair()
    return f"{pair}_in_phase = 0\n{pair}_quadrature = {quadrature:.9e}"


def run_bench(tmp_path, ac_text):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    (tmp_path / "loads.txt").write_text(ac_text)
    (tmp_path / "comparator.txt").write_text(swing_log())
    work = tmp_path / "work"
    work.mkdir()
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(work),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_VDD="1.8", FAKE_LOADS=str(tmp_path / "loads.txt"),
               FAKE_COMPARATOR=str(tmp_path / "comparator.txt"))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    return result.returncode, parse_figures(result.stdout), result.stderr


def node_total(node):
    return sum(farads for (where, _), farads in ELEMENTS.items() if where == node)


def test_node_loads_and_differences(tmp_path):
    code, figures, stderr = run_bench(tmp_path, ac_log())
    assert code == 0, stderr
    for node in ("m1", "m2", "s1", "s2"):
        assert figures[f"c_{node}_ff"] == pytest.approx(node_total(node), abs=0.01)
    assert figures["m2_m1_ff"] == pytest.approx(node_total("m2") - node_total("m1"), abs=0.01)
    assert figures["s1_m1_ff"] == pytest.approx(node_total("s1") - node_total("m1"), abs=0.01)
    assert figures["s2_m2_ff"] == pytest.approx(node_total("s2") - node_total("m2"), abs=0.01)


def test_driver_removed_and_clock_states_averaged(tmp_path):
    code, figures, stderr = run_bench(tmp_path, ac_log())
    assert code == 0, stderr
    assert figures["c_s2_u4_ff"] == pytest.approx(ELEMENTS[("s2", "u4")], abs=0.01)
    assert figures["c_m1_pd_ff"] == pytest.approx(ELEMENTS[("m1", "pd")], abs=0.01)
    assert figures["c_m1_comp_ff"] == pytest.approx(ELEMENTS[("m1", "comp")], abs=0.01)
    assert figures["g_m1_us"] == pytest.approx(CONDUCTANCE_US, abs=1e-3)
    assert figures["g_m2_us"] == pytest.approx(CONDUCTANCE_US, abs=1e-3)


def test_missing_value_fails(tmp_path):
    code, figures, stderr = run_bench(tmp_path, ac_log(drop="all_m2_clk_high_im"))
    assert code == 1
    assert "all_m2_clk_high_im" in stderr
    assert "m2_m1_ff" not in figures
