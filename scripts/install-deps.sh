#!/usr/bin/env bash
# Install the packages that mesring uses
set -euo pipefail

packages="tcl tcllib make patch rsync gnuplot-nox"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    echo "installing:$missing"
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y $missing
fi

# Check the tools that the machine image provides
for tool in ngspice yosys iverilog vvp magic netgen klayout openroad gnuplot signoff tclsh; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
echo "tools: $(ngspice --version | grep -o 'ngspice-[0-9]*' | head -1), $(yosys -V)"
