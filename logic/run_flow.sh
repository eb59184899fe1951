#!/usr/bin/env bash
# Encoder through the kit's stock OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
mkdir -p "$work"
cd "$work"

# run the flow to the final report
echo "logic_flow: running the flow in $work"
TMPDIR=/tmp LOGIC_DIR="$root/logic" make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/logic/flow/config.mk" NUM_CORES=1 > flow.log 2>&1 \
  || { tail -n 30 flow.log; echo "logic_flow: the flow failed"; exit 1; }

# report the figures
PYTHONPATH="$root" python3 -m nikread.flow_metrics logs/ihp-sg13g2/encoder/base
