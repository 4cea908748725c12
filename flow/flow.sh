#!/usr/bin/env bash
# ==============================================================================
# flow.sh               mdll_ctrl through ORFS asap7, then slow and fast STA
# ==============================================================================
# flow/flow.sh [WORK]   (WORK defaults to build/flow; emptied first, locked while the flow runs)
set -euo pipefail

FLOW_DIR=$(cd "$(dirname "$0")" && pwd)
WORK=$(realpath -m "${1:-$FLOW_DIR/../build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set (ORFS flow directory)}"
: "${NUM_CORES:=2}"
export NUM_CORES

mkdir -p "$(dirname "$WORK")"
exec 9>"$WORK.lock"
flock -n 9 || { echo "flow.sh: $WORK is in use by another run ($WORK.lock)" >&2; exit 1; }
rm -rf "$WORK"
mkdir -p "$WORK"

ORFS=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$FLOW_DIR/config.mk" FLOW_DIR="$FLOW_DIR"
      WORK_HOME="$WORK")
# the run, for the plot's title and the notes: the commit, and whether flow/ or rtl/ differ from it
src=$(git -C "$FLOW_DIR" rev-parse --short HEAD 2>/dev/null || echo "a tree outside git")
if [ "$src" != "a tree outside git" ] && ! git -C "$FLOW_DIR/.." diff --quiet HEAD -- flow rtl; then
  src="$src with local changes in flow/ or rtl/"
fi
printf 'flow/flow.sh on %s, %s\n' "$src" "$(date -u +'%Y-%m-%d %H:%M UTC')" > "$WORK/run.txt"
"${ORFS[@]}" finish

# slow and fast Liberty as the flow's CORNERS listed them
vars=$("${ORFS[@]}" print-SLOW_LIB_FILES print-FAST_LIB_FILES)
export SLOW_LIBS=$(sed -n 's/^SLOW_LIB_FILES: //p' <<<"$vars")
export FAST_LIBS=$(sed -n 's/^FAST_LIB_FILES: //p' <<<"$vars")
[ -n "$SLOW_LIBS" ] && [ -n "$FAST_LIBS" ] || { echo "flow.sh: no slow or fast Liberty" >&2; exit 1; }

export RESULTS="$WORK/results/asap7/mdll_ctrl/base"
export REPORT="$WORK/reports/asap7/mdll_ctrl/base/7_corners.rpt"
openroad -no_init -exit "$FLOW_DIR/sta_corners.tcl" > "$WORK/logs/asap7/mdll_ctrl/base/7_corners.log"
cat "$REPORT"
