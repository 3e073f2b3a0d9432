#!/usr/bin/env bash
# Pufcyc set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages, Icarus Verilog too
need=()
for pkg in make g++ python3 iverilog; do
  command -v "$pkg" >/dev/null 2>&1 || need+=("$pkg")
done
if [ "${#need[@]}" -gt 0 ]; then
  command -v apt-get >/dev/null 2>&1 || { echo "setup: missing ${need[*]} and no apt-get"; exit 1; }
  pkgs=()
  for p in "${need[@]}"; do
    case "$p" in g++) pkgs+=(g++) ;; python3) pkgs+=(python3 python3-venv) ;; *) pkgs+=("$p") ;; esac
  done
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${pkgs[@]}"
fi
# the machine's own EDA tools (ngspice 45 with d_cosim, Verilator, Magic, signoff): missing is an error
for tool in ngspice verilator magic signoff openroad yosys klayout; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH"; exit 1; }
done
# the OpenROAD flow (seq_flow) and KLayout's Python module
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow_home/Makefile" ] && [ -d "$flow_home/platforms/ihp-sg13g2" ] || { echo "setup: no OpenROAD flow at $flow_home"; exit 1; }
"${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null || { echo "setup: ${PYTHON_EXE:-python3} has no klayout module"; exit 1; }

export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1
# build/venv from requirements.txt
if [ ! -x build/venv/bin/python ]; then
  python3 -m venv build/venv || {
    command -v apt-get >/dev/null 2>&1 && apt-get update -qq &&
      DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv && python3 -m venv build/venv; }
fi
build/venv/bin/python -m pip install -q -r requirements.txt
touch build/venv/.ok
