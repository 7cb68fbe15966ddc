#!/usr/bin/env bash
# Tool set-up
set -euo pipefail

# Install missing Debian packages
packages=()
command -v make >/dev/null 2>&1 || packages+=(make)
command -v g++ >/dev/null 2>&1 || packages+=(g++)
command -v python3 >/dev/null 2>&1 || packages+=(python3 python3-pip)
command -v verilator >/dev/null 2>&1 || packages+=(verilator)
command -v iverilog >/dev/null 2>&1 || packages+=(iverilog)
if [ ${#packages[@]} -gt 0 ]; then
    echo "setup: installing ${packages[*]}"
    apt-get update -qq
    apt-get install -y -qq "${packages[@]}"
fi

# Check the EDA tools
for tool in ngspice signoff magic netgen klayout yosys openroad; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH, and the project needs it" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.tech/combined" ]; then
    echo "setup: PDK_ROOT must hold sky130A with its combined ngspice models" >&2
    exit 1
fi

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "setup: FLOW_HOME must name the OpenROAD flow's folder" >&2
    exit 1
fi

# The layout script draws with KLayout's Python module
if ! "${PYTHON_EXE:-python3}" -c "import klayout.db" >/dev/null 2>&1; then
    echo "setup: installing klayout for ${PYTHON_EXE:-python3}"
    "${PYTHON_EXE:-python3}" -m pip install --quiet klayout
fi

# Install pytest
if ! python3 -m pytest --version >/dev/null 2>&1; then
    echo "setup: installing pytest"
    python3 -m pip install --quiet pytest
fi
echo "setup: tools ready"
