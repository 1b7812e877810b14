#!/usr/bin/env bash
# Stock ORFS flow of pufra_cal on sky130hd, then its slack and routing figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: no ORFS under FLOW_HOME='${FLOW_HOME:-}'" >&2
  exit 1
fi
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Yosys's abc can hang where TMPDIR is long, so keep it short.
export TMPDIR=/tmp

# flow
rm -rf "$orfs"
mkdir -p "$orfs"
started=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
    FLOW_VARIANT=base NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - started )) s, log in $work/flow.log"

# figures
python3 "$root/flow/flow_report.py" \
  "$orfs/reports/sky130hd/pufra_cal/base" "$orfs/logs/sky130hd/pufra_cal/base"
