#!/usr/bin/env bash
# flow/run.sh: rtl/sawxo_trim.sv through the stock OpenROAD-flow-scripts
# flow ($FLOW_HOME, platform ihp-sg13g2; flow/config.mk), then its report:
# per Liberty corner (slow, fast) the worst setup and hold slack of the
# routed design (OpenSTA on 6_final.odb with the flow's extraction and the
# 5 % derate), the detailed router's DRC count and the antenna violations.
# Prints violations, setup_slack_ns and hold_slack_ns (the worst over both
# corners) through scripts/flow_report.py.
# Works in $FLOW_WORK if set, else $SIGNOFF_DIR/flow under signoff, else
# build/flow; the flow's folders there are emptied first.
# Exits non-zero when the flow or a report fails. Two threads (NUM_CORES).
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts)}"
if [ -n "${FLOW_WORK:-}" ]; then WORK=$FLOW_WORK
elif [ -n "${SIGNOFF_DIR:-}" ]; then WORK=$SIGNOFF_DIR/flow
else WORK=$ROOT/build/flow; fi
WORK=$(mkdir -p "$WORK" && cd "$WORK" && pwd)
# only what the flow and this script write there
rm -rf "$WORK"/logs "$WORK"/objects "$WORK"/reports "$WORK"/results "$WORK"/flow.log "$WORK"/report_*.log
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
RESULTS=$WORK/results/ihp-sg13g2/sawxo_trim/base
REPORTS=$WORK/reports/ihp-sg13g2/sawxo_trim/base

echo "flow: make -C \$FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=$WORK finish (log $WORK/flow.log)"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     NUM_CORES=2 finish > "$WORK/flow.log" 2>&1; then
  tail -n 30 "$WORK/flow.log" >&2
  echo "flow/run.sh: the flow failed (log $WORK/flow.log)" >&2
  exit 1
fi

for corner in slow fast; do
  case $corner in
    slow) libs=$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! SAWXO_ODB=$RESULTS/6_final.odb SAWXO_SPEF=$RESULTS/6_final.spef \
       SAWXO_SDC=$ROOT/flow/constraint.sdc SAWXO_CORNER=$corner SAWXO_LIBS=$libs \
       openroad -no_init -no_splash -threads 2 -exit "$ROOT/flow/report.tcl" \
       > "$WORK/report_$corner.log" 2>&1; then
    tail -n 20 "$WORK/report_$corner.log" >&2
    echo "flow/run.sh: the $corner report failed (log $WORK/report_$corner.log)" >&2
    exit 1
  fi
done

python3 "$ROOT/scripts/flow_report.py" --drc "$REPORTS/5_route_drc.rpt" \
  "$WORK/report_slow.log" "$WORK/report_fast.log"
