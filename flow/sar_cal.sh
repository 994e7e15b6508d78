#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
FLOW_DIR=$ROOT/flow
if [ -n "${SIGNOFF_DIR:-}" ]; then
  WORK=$SIGNOFF_DIR/flow
else
  WORK=$ROOT/build/flow
fi

fail() {
  echo "sar_cal.sh: $1" >&2
  if [ -n "${2:-}" ] && [ -f "$2" ]; then
    tail -n 30 "$2" >&2
  fi
  exit 1
}

for variable in FLOW_HOME PDK_ROOT; do
  [ -n "${!variable:-}" ] || fail "$variable is not set"
done
for tool in make openroad yosys iverilog vvp python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

# WORK FOLDER
# Yosys, KLayout and the report's image step write under HOME, TMPDIR and the
# runtime folder, so all three are kept inside the run.
rm -rf "$WORK"
mkdir -p "$WORK/home" "$WORK/tmp" "$WORK/runtime"
chmod 700 "$WORK/runtime"
export HOME=$WORK/home

# Yosys's ABC hangs when the TMPDIR name is long, as it is under a sign-off run folder, so
# TMPDIR is a short link in /tmp to the run's own folder.
TMP_LINK=$(mktemp -u /tmp/sar_cal.XXXXXX)
ln -s "$WORK/tmp" "$TMP_LINK"
trap 'rm -f "$TMP_LINK"' EXIT
export TMPDIR=$TMP_LINK
export XDG_RUNTIME_DIR=$WORK/runtime

ORFS_WORK=$WORK/orfs
RESULTS=$ORFS_WORK/results/sky130hd/sar_cal/base
LOGS=$ORFS_WORK/logs/sky130hd/sar_cal/base
LIBRARY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
RC_RULES=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# STOCK FLOW
# The flow runs on one thread, because global placement with the default thread
# count stalls on a loaded machine.
(cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$FLOW_DIR/config.mk" \
  WORK_HOME="$ORFS_WORK" NUM_CORES=1) > "$WORK/flow.log" 2>&1 \
  || fail "stock flow failed, see $WORK/flow.log" "$WORK/flow.log"
for file in 6_final.odb 6_final.sdc 6_final.v; do
  [ -s "$RESULTS/$file" ] || fail "flow left no $file"
done

NETLIST=$WORK/sar_cal_final.v
cp "$RESULTS/6_final.v" "$NETLIST"
echo "netlist: $NETLIST"

# TIMING AT EACH CORNER
declare -A LIBERTY=([slow]=sky130_fd_sc_hd__ss_100C_1v60 [fast]=sky130_fd_sc_hd__ff_n40C_1v95)
declare -A RC=([slow]=max [fast]=min)
for corner in slow fast; do
  CORNER=$corner LIBERTY=$LIBRARY/${LIBERTY[$corner]}.lib ODB=$RESULTS/6_final.odb \
    SDC=$RESULTS/6_final.sdc RC_RULES=$RC_RULES.${RC[$corner]}.calibre \
    SPEF=$WORK/sar_cal_$corner.spef SLACK_FILE=$WORK/slack_$corner.txt \
    openroad -no_init -no_splash -threads 1 -exit "$FLOW_DIR/corner_timing.tcl" > "$WORK/timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed" "$WORK/timing_$corner.log"
done

# ANTENNAS ON THE FINAL DATABASE
ODB=$RESULTS/6_final.odb ANTENNA_FILE=$WORK/antenna.txt \
  openroad -no_init -no_splash -threads 1 -exit "$FLOW_DIR/antenna_check.tcl" > "$WORK/antenna.log" 2>&1 \
  || fail "antenna check failed" "$WORK/antenna.log"

# GATE-LEVEL SEARCH
# The SAR bench's cases around the model, with the routed netlist in place of the RTL and
# the model's coefficients from its bench at tt.
python3 "$ROOT/benches/sar_bench.py" --netlist "$NETLIST" \
  --coefficients "$ROOT/tests/cases/model_tt.coef" --folder "$WORK" > "$WORK/gate.log" 2>&1 \
  || fail "gate-level SAR bench failed" "$WORK/gate.log"
GATE_LINES=$(grep -E '^gate_(cases|failed_cases|failures) = [0-9]+$' "$WORK/gate.log" || true)
[ "$(printf '%s\n' "$GATE_LINES" | cut -d' ' -f1 | sort -u | wc -l)" = 3 ] \
  && [ "$(printf '%s\n' "$GATE_LINES" | grep -c .)" = 3 ] \
  || fail "gate-level SAR bench did not print its cases and failures once each" "$WORK/gate.log"

# FIGURES
FIGURES=$(python3 "$FLOW_DIR/flow_figures.py" \
  --route-metrics "$LOGS/5_2_route.json" --final-metrics "$LOGS/6_report.json" \
  --antenna "$WORK/antenna.txt" --antenna-log "$WORK/antenna.log" \
  "$WORK/slack_slow.txt" "$WORK/slack_fast.txt") || fail "figures could not be read"
echo "$FIGURES"
echo "$GATE_LINES"
