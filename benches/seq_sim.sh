#!/bin/sh
# Sequencer bench: Icarus Verilog, prints failures
set -e
cd "$(dirname "$0")/.."
if [ -n "$SIGNOFF_DIR" ]; then dir=$SIGNOFF_DIR; else dir=$(mktemp -d); trap 'rm -rf "$dir"' EXIT; fi
mkdir -p "$dir"
if ! iverilog -g2012 -Wall -o "$dir/seq_sim.vvp" rtl/pufcyc_seq.sv tb/pufcyc_seq_tb.sv >"$dir/seq_sim_build.log" 2>&1; then
  cat "$dir/seq_sim_build.log" >&2; echo "seq_sim: build failed" >&2; exit 1
fi
if ! vvp -n "$dir/seq_sim.vvp" >"$dir/seq_sim.log" 2>&1; then
  cat "$dir/seq_sim.log"; echo "seq_sim: simulator failed" >&2; exit 1
fi
cat "$dir/seq_sim.log"
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$dir/seq_sim.log")" != 1 ]; then
  echo "seq_sim: no single failures line" >&2; exit 1
fi
