#!/usr/bin/env bash
# ============================================================================
# run.sh  Stock OpenROAD flow on ustix_logic into build/
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-4}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME does not hold the stock flow" >&2
  exit 1
fi

# Synthesis to the final report with its extraction. The GDS merge and the
# flow's own LVS are not needed for any figure, so they are not run.
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$cores" \
  "$work/logs/sky130hd/ustix_logic/base/6_report.log" "$@"
