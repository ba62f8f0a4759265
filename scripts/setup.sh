#!/usr/bin/env bash
# Installs what the build, the tests and the plots use. The EDA tools (ngspice, xschem,
# Icarus, the sky130 kit and signoff) come with the machine; a missing one stops here.
set -euo pipefail

missing=()
for tool in ngspice xschem iverilog vvp magic signoff make patch; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || missing+=("sky130A kit under PDK_ROOT")
if [ -e /usr/local/lib/ngspice/ivlng.vpi ] || ls /usr/local/lib/ngspice/ivlng* >/dev/null 2>&1; then :; else missing+=("ngspice ivlng.vpi"); fi
if ((${#missing[@]})); then
  echo "setup: missing ${missing[*]}" >&2
  exit 1
fi

python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
