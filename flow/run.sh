#!/usr/bin/env bash
# Arran controller through the stock OpenROAD flow
set -euo pipefail
flow=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh WORK_DIR}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Run from the RTL to the final reports
export TMPDIR=/tmp
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish
