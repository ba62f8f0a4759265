import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
BenchError = logic_bench.BenchError

BENCH_PASS = "case count 64 phase 0: lock rose at reference edge 138\nfailures = 0\nBENCH PASS\n"
BENCH_FAIL = ("FAIL count 66 phase 0: expected no lock, lock rose at reference edge 135\n"
              "failures = 3\nBENCH FAIL\n- Verilog $finish\n")
RESET_PASS = "checks = 353\nunknown_outputs = 0\nRESET PASS\n"

# stand-ins for the simulators: verilator writes a binary that prints FAKE_BENCH, vvp prints
# FAKE_RESET, and each exits with its FAKE_*_EXIT
FAKE_VERILATOR = """#!/bin/sh
objects=; out=
while [ $# -gt 0 ]; do
  case "$1" in -Mdir) objects=$2; shift ;; -o) out=$2; shift ;; esac
  shift
done
mkdir -p "$objects"
printf '#!/bin/sh\\nprintf "%%s" "$FAKE_BENCH"\\nexit ${FAKE_BENCH_EXIT:-0}\\n' > "$objects/$out"
chmod +x "$objects/$out"
exit ${FAKE_BUILD_EXIT:-0}
"""
FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do [ "$1" = -o ] && touch "$2"; shift; done
"""
FAKE_VVP = """#!/bin/sh
printf "%s" "$FAKE_RESET"
exit ${FAKE_RESET_EXIT:-0}
"""


def test_count_known_answers():
    assert logic_bench.read_count(BENCH_PASS, "failures", "BENCH") == 0
    assert logic_bench.read_count(BENCH_FAIL, "failures", "BENCH") == 3
    assert logic_bench.read_count("unknown_outputs = 1\nRESET FAIL\n", "unknown_outputs", "RESET") == 1


@pytest.mark.parametrize("text", [
    "BENCH PASS\n",
    "failures = 0\n",
    "",
    "failures = x\nBENCH FAIL\n",
    "failures = -1\nBENCH FAIL\n",
    "failures = 2.5\nBENCH FAIL\n",
    "failures = 0\nfailures = 0\nBENCH PASS\n",
    "failures = 0\nBENCH PASS\nBENCH PASS\n",
    "failures = 2\nBENCH PASS\n",
    "failures = 0\nBENCH FAIL\n",
    "failures = 0\nBENCH PASSED\n",
])
def test_count_missing_or_garbled(text):
    with pytest.raises(BenchError):
        logic_bench.read_count(text, "failures", "BENCH")


@pytest.fixture
def tools(tmp_path, monkeypatch):
    folder = tmp_path / "tools"
    folder.mkdir()
    for name, text in [("verilator", FAKE_VERILATOR), ("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)]:
        (folder / name).write_text(text)
        (folder / name).chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_BENCH", BENCH_FAIL)
    monkeypatch.setenv("FAKE_RESET", RESET_PASS)
    return tmp_path / "run"


def test_run_reads_both_simulations(tools):
    assert logic_bench.run(tools) == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("variable, value", [
    ("FAKE_BUILD_EXIT", "1"),
    ("FAKE_BENCH_EXIT", "134"),
    ("FAKE_RESET_EXIT", "1"),
    ("FAKE_BENCH", "case count 64 phase 0: lock rose at reference edge 138\n"),
    ("FAKE_RESET", "checks = 353\n"),
])
def test_run_fails_on_a_broken_simulation(tools, monkeypatch, variable, value):
    monkeypatch.setenv(variable, value)
    with pytest.raises(BenchError):
        logic_bench.run(tools)


def test_script_prints_figures_or_fails(tools):
    environment = dict(os.environ)
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tools)], capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["failures = 3", "unknown_outputs = 0"]

    environment["FAKE_RESET"] = "unknown_outputs = z\nRESET FAIL\n"
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tools)], capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 1
    assert result.stdout == ""


# flow figures
flow_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "scripts" / "flow_bench.py")
flow_bench = importlib.util.module_from_spec(flow_spec)
flow_spec.loader.exec_module(flow_bench)
FlowError = flow_bench.FlowError

SLACK_LOG = "Startpoint: lock$_DFFE_PN0P_\n{first}\n{second}\n"
POWER_LOG = "vcd           790\nunannotated     0\nTotal  1.80e-05  4.89e-06  1.31e-09  2.29e-05 100.0%\ntotal_power_w 2.29e-05\n"


@pytest.mark.parametrize("first, second", [
    ("corner slow setup_ns 41.2295 hold_ns 1.3383", "corner fast setup_ns 46.8146 hold_ns 0.1153"),
    ("corner fast setup_ns 46.8146 hold_ns 0.1153", "corner slow setup_ns 41.2295 hold_ns 1.3383"),
])
def test_worst_slack_in_either_order(first, second):
    assert flow_bench.worst_slacks(SLACK_LOG.format(first=first, second=second)) == (41.2295, 0.1153)


def test_worst_slack_keeps_the_sign():
    text = SLACK_LOG.format(first="corner slow setup_ns -0.2500 hold_ns 0.3000",
                            second="corner fast setup_ns 2.0000 hold_ns -0.0500")
    assert flow_bench.worst_slacks(text) == (-0.25, -0.05)


@pytest.mark.parametrize("text", [
    "",
    "corner slow setup_ns 41.2 hold_ns 1.3\n",
    "corner slow setup_ns 41.2 hold_ns 1.3\ncorner slow setup_ns 40.0 hold_ns 1.0\n",
    "corner slow setup_ns 41.2 hold_ns 1.3\ncorner typical setup_ns 40.0 hold_ns 1.0\n",
    "corner slow setup_ns 41.2 hold_ns 1.3\ncorner fast setup_ns nan hold_ns 1.0\n",
    "corner slow setup_ns 41.2 hold_ns 1.3\ncorner fast setup_ns 1e+30 hold_ns 1.0\n",
    "corner slow setup_ns 41.2 hold_ns 1.3\ncorner fast setup_ns 4x hold_ns 1.0\n",
])
def test_worst_slack_missing_or_garbled(text):
    with pytest.raises(FlowError):
        flow_bench.worst_slacks(text)


def test_power_known_answer():
    assert flow_bench.total_power(POWER_LOG) == pytest.approx(2.29e-5, rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    POWER_LOG.replace("unannotated     0", "unannotated     12"),
    POWER_LOG.replace("unannotated     0\n", ""),
    POWER_LOG.replace("total_power_w 2.29e-05", "total_power_w -"),
    POWER_LOG.replace("total_power_w 2.29e-05", "total_power_w 0.0"),
    POWER_LOG.replace("total_power_w 2.29e-05\n", ""),
])
def test_power_missing_or_garbled(text):
    with pytest.raises(FlowError):
        flow_bench.total_power(text)


def write_run(folder, metrics):
    logs = folder / flow_bench.LOGS
    logs.mkdir(parents=True)
    if metrics is not None:
        (logs / "5_2_route.json").write_text(metrics)
    (folder / "slack.log").write_text(SLACK_LOG.format(first="corner slow setup_ns 41.2295 hold_ns 1.3383",
                                                       second="corner fast setup_ns 46.8146 hold_ns 0.1153"))
    (folder / "power.log").write_text(POWER_LOG)


def test_flow_figures_from_a_run(tmp_path, capsys):
    write_run(tmp_path, '{"detailedroute__route__drc_errors__iter:0": 27, "detailedroute__route__drc_errors": 3}')
    assert flow_bench.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["route_violations = 3", "setup_slack_ns = 41.230",
                                                    "hold_slack_ns = 0.115", "power_uw = 22.90"]


@pytest.mark.parametrize("metrics", [None, "", "{}", '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": -1}',
                                     '{"detailedroute__route__drc_errors__iter:0": 0}'])
def test_flow_fails_without_a_violation_count(tmp_path, capsys, metrics):
    write_run(tmp_path, metrics)
    assert flow_bench.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
