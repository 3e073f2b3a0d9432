#!/bin/sh
# Sequencer through the OpenROAD flow: sg13g2_stdcell, RTL to routed GDS, DRC, timing
# Flow files in flow/seq/; work under $SIGNOFF_DIR, else build/seq_flow. Two threads.
set -eu
ROOT=$(pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=${SIGNOFF_DIR:-$ROOT/build/seq_flow}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
RUN="$WORK/results/ihp-sg13g2/pufcyc_seq/base"
REP="$WORK/reports/ihp-sg13g2/pufcyc_seq/base"
LOGS="$WORK/logs/ihp-sg13g2/pufcyc_seq/base"
LIB="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
DRC="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc"
PY=${PYTHON_EXE:-python3}
export TMPDIR=/tmp                  # yosys-abc hangs with a long TMPDIR

fail() { echo "seq_flow: $*" >&2; exit 1; }

# tools
for t in openroad yosys klayout make; do command -v $t >/dev/null || fail "$t is not on PATH"; done
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow at $FLOW_HOME"
[ -f "$DRC/run_drc.py" ] || fail "no KLayout DRC deck at $DRC"
$PY -c "import klayout.db" 2>/dev/null || fail "$PY has no klayout module"

# a fresh run: nothing of an earlier one is read
rm -rf "$WORK/results" "$WORK/logs" "$WORK/reports" "$WORK/objects" "$WORK/drc" "$WORK/density" \
    "$WORK/check_setup.txt" "$WORK/sta.log"
t0=$(date +%s)
( cd "$WORK" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$ROOT/flow/seq/config.mk" WORK_HOME="$WORK" NUM_CORES=2 \
    finish ) > "$WORK/flow.log" 2>&1 || { tail -n 30 "$WORK/flow.log" >&2; fail "flow failed (log: $WORK/flow.log)"; }
echo "flow: synthesis to final GDS in $(( $(date +%s) - t0 )) s"
for f in 6_final.gds 6_final.odb 6_final.spef; do [ -s "$RUN/$f" ] || fail "no $RUN/$f"; done

# detailed route: violations and antenna nets the router left (metrics of step 5_2)
route=$(python3 - "$LOGS/5_2_route.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
print(int(m["detailedroute__route__drc_errors"]), int(m["detailedroute__antenna__violating__nets"]))
PY
) || fail "no detailed-route counts in $LOGS/5_2_route.json"
set -- $route
echo "detailed route: $1 violations, $2 antenna nets"
[ "$1" = 0 ] && [ "$2" = 0 ] || fail "detailed route left $1 violations, $2 antenna nets ($REP/5_route_drc.rpt)"

# final GDS: the kit's KLayout deck (main, antenna and extra rules), then its density rules apart
t1=$(date +%s)
$PY "$DRC/run_drc.py" --path="$RUN/6_final.gds" --topcell=pufcyc_seq --run_dir="$WORK/drc" \
    --mp=1 --antenna --no_density > "$WORK/drc.log" 2>&1 || true
$PY "$DRC/run_drc.py" --path="$RUN/6_final.gds" --topcell=pufcyc_seq --run_dir="$WORK/density" \
    --mp=1 --density_only --density_thr=1 > "$WORK/density.log" 2>&1 || true
for done in "tables 'main' completed" "Completed running Antenna" "Completed running Sg13g2_maximal"; do
    cat "$WORK"/drc/*.log | grep -q "$done" || fail "DRC did not finish: no \"$done\" in $WORK/drc"
done
cat "$WORK"/density/*.log | grep -q "Completed running Density" || fail "density rules did not finish ($WORK/density)"
drc=$(python3 - "$WORK/drc/6_final_pufcyc_seq_full.lyrdb" "$WORK/density/6_final_pufcyc_seq_density.lyrdb" <<'PY'
import sys, xml.etree.ElementTree as ET
def count(db):
    root, n = ET.parse(db).getroot(), {}
    for it in root.find("items").findall("item"):
        rule = it.findtext("category").strip("'")
        n[rule] = n.get(rule, 0) + 1
    return len(root.find("categories").findall("category")), n
rules, counted = count(sys.argv[1])
_, density = count(sys.argv[2])
print(f"drc: {rules} rules of the kit's deck checked", file=sys.stderr)
for rule, k in sorted(counted.items()):
    print(f"drc: {rule}: {k}", file=sys.stderr)
print("drc: density rules, not counted (they bind the whole die after its fill, not a block): "
      + (", ".join(f"{r} {k}" for r, k in sorted(density.items())) or "none"), file=sys.stderr)
print(sum(counted.values()))
PY
) || fail "DRC report missing or unreadable ($WORK/drc, $WORK/density)"
echo "drc: kit deck in $(( $(date +%s) - t1 )) s"

# timing of the final layout: capacitance x1.12 at slow, x0.88 at fast (signoff's IHP spread)
sed '0,/^\*C_UNIT 1 PF/s//*C_UNIT 1.12 PF/' "$RUN/6_final.spef" > "$WORK/slow.spef"
sed '0,/^\*C_UNIT 1 PF/s//*C_UNIT 0.88 PF/' "$RUN/6_final.spef" > "$WORK/fast.spef"
grep -q '^\*C_UNIT 1.12 PF' "$WORK/slow.spef" || fail "no *C_UNIT 1 PF in $RUN/6_final.spef"
SEQ_RESULTS="$RUN" SEQ_SDC="$ROOT/flow/seq/constraint.sdc" SEQ_CHECK="$WORK/check_setup.txt" \
SEQ_SPEF_SLOW="$WORK/slow.spef" SEQ_SPEF_FAST="$WORK/fast.spef" \
SEQ_SLOW_LIB="$LIB/sg13g2_stdcell_slow_1p08V_125C.lib" SEQ_FAST_LIB="$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    openroad -exit -no_init -threads 2 "$ROOT/flow/seq/sta.tcl" > "$WORK/sta.log" 2>&1 \
    || { tail -n 30 "$WORK/sta.log" >&2; fail "STA failed (log: $WORK/sta.log)"; }
grep '^corner ' "$WORK/sta.log" || fail "no slack per corner in $WORK/sta.log"
setup=$(awk '$1 == "worst_setup" {print $2}' "$WORK/sta.log")
hold=$(awk '$1 == "worst_hold" {print $2}' "$WORK/sta.log")
drv=$(awk '$1 == "drv_violations" {print $2}' "$WORK/sta.log")
unann=$(awk '$1 == "unannotated_loaded_drivers" {print $2}' "$WORK/sta.log")
for v in "$setup" "$hold" "$drv" "$unann"; do
    case $v in ''|*[!0-9.e+-]*) fail "a figure is missing from $WORK/sta.log";; esac
done
echo "slew, capacitance and fanout violations: $drv; nets without parasitics: $unann"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drc_violations = $drc"
echo "wall time: $(( $(date +%s) - t0 )) s"

# an incomplete constraint set, a net without parasitics or an electrical limit fails the run
[ -f "$WORK/check_setup.txt" ] || fail "no $WORK/check_setup.txt"
[ ! -s "$WORK/check_setup.txt" ] || { cat "$WORK/check_setup.txt" >&2; fail "check_setup is not clean"; }
[ "$unann" = 0 ] || fail "$unann nets without parasitics ($WORK/sta.log)"
[ "$drv" = 0 ] || fail "$drv slew, capacitance or fanout violations ($WORK/sta.log)"
