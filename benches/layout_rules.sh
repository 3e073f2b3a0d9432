#!/bin/sh
# Layout rule figures of the drawn blocks: LU.b on every part of N+, spaces beside wide lines
# (scripts/layout_rules.py). Built by `make layout`; a missing or unreadable GDS fails the bench.
set -e
PY=${PYTHON_EXE:-python3}
"$PY" scripts/layout_rules.py build/gds/pufcyc_caps.gds --tag caps
"$PY" scripts/layout_rules.py build/gds/pufcyc_opamp.gds --tag opamp
