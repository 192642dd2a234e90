#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Work folder from the argument, from signoff, or build/flow
if [[ $# -ge 1 ]]; then
  work=$1
elif [[ -n ${SIGNOFF_DIR:-} ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The machine is shared, so two cores at most
cores=${NUM_CORES:-2}
if (( cores > 2 )); then cores=2; fi

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$cores" \
  finish
