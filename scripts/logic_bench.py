#!/usr/bin/env python3
"""Logic bench: the lock detector's self-checking testbench in Verilator and its reset test in Icarus."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_run  # noqa: E402
from bench_run import BenchError  # noqa: E402

RTL = ROOT / "rtl" / "lock_detect.sv"
BENCH = ROOT / "tb" / "lock_detect_tb.sv"
RESET_TEST = ROOT / "tb" / "lock_detect_reset_tb.sv"


def read_count(text, name, verdict):
    """The count printed as 'name = N' in a simulation log, checked against its one verdict line
    ('VERDICT PASS' for a count of zero, 'VERDICT FAIL' otherwise)."""
    counts = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} lines of '{name} = N' where one was expected")
    if not re.fullmatch(r"\d+", counts[0].strip()):
        raise BenchError(f"'{name} = {counts[0]}' is not a count")
    count = int(counts[0])

    verdicts = re.findall(rf"^{verdict} (PASS|FAIL)$", text, re.MULTILINE)
    if len(verdicts) != 1:
        raise BenchError(f"{len(verdicts)} lines of '{verdict} PASS' or '{verdict} FAIL' where one was expected")
    if (verdicts[0] == "PASS") != (count == 0):
        raise BenchError(f"'{verdict} {verdicts[0]}' disagrees with {name} = {count}")
    return count


def run_logged(command, log, cwd):
    """Runs command with its output in log; a non-zero exit is a BenchError."""
    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    print(f"{Path(command[0]).name}: {time.monotonic() - started:.1f} s wall, {cpu:.1f} s cpu", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for source in (RTL, BENCH, RESET_TEST):
        if not source.is_file():
            raise BenchError(f"no {source}")

    # verilator bench
    objects = folder / "verilator"
    run_logged(["verilator", "--binary", "--timing", "--sched-zero-delay", "-j", "2", "--top-module", "lock_detect_tb",
                "-Mdir", objects, "-o", "lock_detect_tb", BENCH, RTL], folder / "verilator.log", folder)
    text = run_logged([objects / "lock_detect_tb"], folder / "lock_detect_tb.log", folder)
    failures = read_count(text, "failures", "BENCH")

    # icarus reset test
    image = folder / "lock_detect_reset.vvp"
    run_logged(["iverilog", "-g2012", "-o", image, RESET_TEST, RTL], folder / "iverilog.log", folder)
    text = run_logged(["vvp", "-n", image], folder / "lock_detect_reset.log", folder)
    unknown_outputs = read_count(text, "unknown_outputs", "RESET")

    return {"failures": failures, "unknown_outputs": unknown_outputs}


def main():
    parser = argparse.ArgumentParser(description="Run the lock detector's testbench and reset test.")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR, else build/tb)")
    options = parser.parse_args()
    folder = options.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "tb"))
    return bench_run.main("logic_bench.py", run, lambda: (folder.resolve(),))


if __name__ == "__main__":
    sys.exit(main())
