#!/usr/bin/env bash
# mirto_ctrl through the kit's stock OpenROAD flow, then sign-off timing at two corners.
#   bash flow/run.sh [WORKDIR]        (WORKDIR: $SIGNOFF_DIR under signoff, else build/flow)
# 1. OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) with the design config
#    flow/config.mk, from RTL to the routed, extracted design (make finish), one thread;
#    everything it writes goes under WORKDIR/orfs.
# 2. flow/sta.tcl on the routed design with the kit's slow Liberty (1.08 V, 125 C), then with
#    its fast Liberty (1.32 V, -40 C), one corner loaded at a time, 5% derate.
# 3. mirto.bench_flow reads the router's, the antenna check's and the two timing logs and
#    prints violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns and
#    hold_slack_fast_ns. Any failed step, missing log or unread value: exit 1, no figure.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="${1:-${SIGNOFF_DIR:-$ROOT/build/flow}}"
mkdir -p "$WORK"
WORK="$(cd "$WORK" && pwd)"
PY="$ROOT/build/venv/bin/python"

fail() { echo "flow: $*" >&2; exit 1; }
# Yosys's abc can hang with TERM unset or dumb and a long TMPDIR: a short one.
export TMPDIR=/tmp
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -x "$PY" ] || fail "no $PY (make venv)"
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME (OpenROAD-flow-scripts' flow folder) is not set or has no Makefile"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "$FLOW_HOME has no platform ihp-sg13g2"
LIBDIR="${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
[ -d "$LIBDIR" ] || fail "the kit's Liberty folder $LIBDIR is missing (PDK_ROOT)"

# 1. the stock flow, from a clean folder
rm -rf "$WORK/orfs"
echo "flow: OpenROAD-flow-scripts, mirto_ctrl, to the routed design (log $WORK/orfs.log)" >&2
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK/orfs" \
     NUM_CORES=1 finish > "$WORK/orfs.log" 2>&1; then
  tail -25 "$WORK/orfs.log" >&2
  fail "the OpenROAD flow failed ($WORK/orfs.log)"
fi
RES="$WORK/orfs/results/ihp-sg13g2/mirto_ctrl/base"
LOGS="$WORK/orfs/logs/ihp-sg13g2/mirto_ctrl/base"
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$LOGS/5_2_route.log"; do
  [ -s "$f" ] || fail "the flow wrote no $f"
done

# 2. sign-off timing, one corner at a time
for corner in slow fast; do
  case $corner in
    slow) lib="$LIBDIR/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$LIBDIR/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  echo "flow: timing at the $corner corner ($(basename "$lib"), log $WORK/sta_$corner.log)" >&2
  if ! STA_CORNER=$corner STA_LIB="$lib" STA_ODB="$RES/6_final.odb" STA_SPEF="$RES/6_final.spef" \
       STA_SDC="$ROOT/flow/mirto_ctrl.sdc" \
       openroad -exit -no_init -no_splash -threads 1 "$ROOT/flow/sta.tcl" > "$WORK/sta_$corner.log" 2>&1; then
    tail -25 "$WORK/sta_$corner.log" >&2
    fail "timing at the $corner corner failed ($WORK/sta_$corner.log)"
  fi
done

# 3. the figures
cd "$ROOT"
"$PY" -m mirto.bench_flow "$LOGS/5_2_route.log" "$WORK/sta_slow.log" "$WORK/sta_fast.log"
