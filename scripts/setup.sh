#!/usr/bin/env bash
# Installs what the build, the tests and the plots use. The EDA tools (ngspice, xschem,
# Icarus, Verilator, Magic, OpenROAD, the sky130 kit and signoff) come with the machine; a
# missing one stops here. The Python packages go into a virtual environment under build/,
# because a system Python may refuse installs of its own (PEP 668).
set -euo pipefail
cd "$(dirname "$0")/.."

missing=()
for tool in ngspice xschem iverilog vvp verilator magic openroad yosys signoff make patch; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || missing+=("sky130A kit under PDK_ROOT")
if [ -e /usr/local/lib/ngspice/ivlng.vpi ] || ls /usr/local/lib/ngspice/ivlng* >/dev/null 2>&1; then :; else missing+=("ngspice ivlng.vpi"); fi
if ((${#missing[@]})); then
  echo "setup: missing ${missing[*]}" >&2
  exit 1
fi

venv=build/venv
if [ ! -x "$venv/bin/python3" ]; then
  python3 -m venv "$venv"
fi
"$venv/bin/python3" -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
