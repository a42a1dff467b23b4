#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# decimator.sh             Decimator through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME does not hold OpenROAD-flow-scripts"
    exit 1
fi

# The whole flow runs from synthesis to the final report. DRC and LVS of the
# flow are not part of it.
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }
