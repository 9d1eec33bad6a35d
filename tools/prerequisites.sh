#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# prerequisites.sh    Packages and tools that the build and tests use
# ------------------------------------------------------------------------------
set -euo pipefail
python=${1:-${PYTHON_EXE:-python3}}

# ------------------------------------------------------------ pip packages ---

"$python" -c 'import pytest' 2> /dev/null || "$python" -m pip install -q 'pytest>=8'
"$python" -c 'import xdist' 2> /dev/null || "$python" -m pip install -q 'pytest-xdist>=3'
"$python" -c 'import matplotlib' 2> /dev/null || "$python" -m pip install -q 'matplotlib>=3.7'
"$python" -c 'import klayout.db, numpy' || { echo "prerequisites: $python lacks klayout or numpy" >&2; exit 1; }

# ------------------------------------------------------------------- tools ---
# The EDA tools and the kit come with the machine image; apt has none of them.

for tool in xschem klayout ngspice openroad sta yosys iverilog tclsh signoff; do
    command -v "$tool" > /dev/null || { echo "prerequisites: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "prerequisites: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
echo "prerequisites: pytest, pytest-xdist, matplotlib, klayout, numpy and the EDA tools are present"
