#!/bin/sh
# Sequencer reset test: Icarus Verilog, prints failures
set -e
cd "$(dirname "$0")/.."
if [ -n "$SIGNOFF_DIR" ]; then dir=$SIGNOFF_DIR; else dir=$(mktemp -d); trap 'rm -rf "$dir"' EXIT; fi
mkdir -p "$dir"
if ! iverilog -g2012 -Wall -o "$dir/seq_reset.vvp" rtl/pufcyc_seq.sv tb/pufcyc_seq_reset_tb.sv >"$dir/seq_reset_build.log" 2>&1; then
  cat "$dir/seq_reset_build.log" >&2; echo "seq_reset: build failed" >&2; exit 1
fi
if ! vvp -n "$dir/seq_reset.vvp" >"$dir/seq_reset.log" 2>&1; then
  cat "$dir/seq_reset.log"; echo "seq_reset: simulator failed" >&2; exit 1
fi
cat "$dir/seq_reset.log"
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$dir/seq_reset.log")" != 1 ]; then
  echo "seq_reset: no single failures line" >&2; exit 1
fi
