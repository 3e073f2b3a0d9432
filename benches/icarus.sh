#!/bin/sh
# Sequencer logic bench on Icarus Verilog: NAME TESTBENCH, prints failures
set -e
name=$1; tb=$2
[ -n "$name" ] && [ -f "$tb" ] || { echo "usage: icarus.sh NAME TESTBENCH" >&2; exit 1; }
cd "$(dirname "$0")/.."
if [ -n "$SIGNOFF_DIR" ]; then dir=$SIGNOFF_DIR; else dir=$(mktemp -d); trap 'rm -rf "$dir"' EXIT; fi
mkdir -p "$dir"
if ! iverilog -g2012 -Wall -o "$dir/$name.vvp" rtl/pufcyc_seq.sv "$tb" >"$dir/${name}_build.log" 2>&1; then
  cat "$dir/${name}_build.log" >&2; echo "$name: build failed" >&2; exit 1
fi
if ! vvp -n "$dir/$name.vvp" >"$dir/$name.log" 2>&1; then
  cat "$dir/$name.log"; echo "$name: simulator failed" >&2; exit 1
fi
cat "$dir/$name.log"
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$dir/$name.log")" != 1 ]; then
  echo "$name: no single failures line" >&2; exit 1
fi
