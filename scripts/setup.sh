#!/usr/bin/env bash
# Packages the build and the tests use; quick when they are already there
set -euo pipefail

missing=()
for tool in make iverilog verilator ngspice yosys; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ "${#missing[@]}" -gt 0 ] || [ "${CI:-}" = "true" ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq make iverilog verilator g++ python3 >/dev/null
fi
for tool in make iverilog vvp verilator ngspice yosys openroad signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done

python3 -c "import numpy" 2>/dev/null || python3 -m pip install --quiet numpy
python3 -c "import pytest" 2>/dev/null || python3 -m pip install --quiet pytest
python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
