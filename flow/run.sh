#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$flow_dir/../build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}

[ -f "$flow_home/Makefile" ] || { echo "no ORFS Makefile in $flow_home" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set" >&2; exit 1; }
command -v openroad >/dev/null || { echo "openroad is not on PATH" >&2; exit 1; }

# fresh run
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work"/timing_*.rpt
mkdir -p "$work"

# the flow writes scratch files into its working folder, so make runs in the
# output folder with the stock Makefile named by path
cd "$work"
orfs=(make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$flow_dir/config.mk"
  WORK_HOME="$work" NUM_CORES=1)

# route and the kit's minimal DRC deck
"${orfs[@]}" finish
"${orfs[@]}" drc

# timing, one corner loaded at a time
results=$("${orfs[@]}" -s print-RESULTS_DIR | sed 's/^RESULTS_DIR: //')
for corner in $("${orfs[@]}" -s print-CORNERS | sed 's/^CORNERS: //'); do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" -s "print-$variable" | sed "s/^$variable: //")
  FLOW_RESULTS=$results TIMING_CORNER=$corner TIMING_LIBERTY=$liberty \
    openroad -no_splash -exit "$flow_dir/timing.tcl" > "$work/timing_$corner.rpt"
done
