#!/usr/bin/env bash
# Project environment set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# Check the machine's tools
command -v signoff >/dev/null || { echo "setup: missing tool signoff"; exit 1; }
if ! command -v ngspice >/dev/null; then
  echo "setup: installing ngspice"
  apt-get update -q
  apt-get install -y -q ngspice
fi
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2"; exit 1; }
if ! command -v iverilog >/dev/null || ! command -v vvp >/dev/null; then
  echo "setup: installing iverilog"
  apt-get update -q
  apt-get install -y -q iverilog
fi
# The model compiler, the layout, synthesis and the stock flow are machine tools with no Debian package of the needed version
for tool in klayout openvaf yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: missing tool $tool"; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "setup: FLOW_HOME has no platform ihp-sg13g2"; exit 1; }
[ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c "import klayout.db" || { echo "setup: PYTHON_EXE has no klayout module"; exit 1; }

# Install Debian packages
if ! python3 -c "import ensurepip, venv" 2>/dev/null; then
  echo "setup: installing python3-venv"
  apt-get update -q
  apt-get install -y -q python3-venv
fi

# Install Python packages in the project venv
echo "setup: Python packages into .venv"
python3 -m venv .venv
.venv/bin/python -m pip install -q --upgrade pip
.venv/bin/python -m pip install -q -r requirements.txt
