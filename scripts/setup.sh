#!/usr/bin/env bash
# System packages and the Python environment that the benches and CI use
set -euo pipefail
cd "$(dirname "$0")/.."

# SYSTEM PACKAGES
missing=()
command -v make >/dev/null || missing+=(make)
python3 -m venv --help >/dev/null 2>&1 || missing+=(python3-venv)
command -v verilator >/dev/null || missing+=(verilator)
command -v iverilog >/dev/null || missing+=(iverilog)
command -v g++ >/dev/null || missing+=(g++)
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq && apt-get install -y -qq "${missing[@]}"
fi
for tool in ngspice signoff verilator iverilog openroad yosys magic netgen klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# PYTHON PACKAGES
python3 -m venv --system-site-packages build/venv
build/venv/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
