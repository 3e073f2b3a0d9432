#!/bin/sh
# Pufcyc layout rule figures: LU.b and spaces beside wide lines
set -e
PY=${PYTHON_EXE:-python3}
# GDS from `make layout`; a missing or unreadable one fails the bench
"$PY" scripts/layout_rules.py build/gds/pufcyc_caps.gds --tag caps
"$PY" scripts/layout_rules.py build/gds/pufcyc_opamp.gds --tag opamp
for b in cmpn cmpp switches ladder bias clkgen; do
  "$PY" scripts/layout_rules.py build/gds/pufcyc_$b.gds --tag $b
done
