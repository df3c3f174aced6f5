#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

exec make -C "$FLOW_HOME" \
	DESIGN_CONFIG="$PWD/flow/config.mk" \
	WORK_HOME="$PWD/build/flow" \
	NUM_CORES=2 \
	"$@"
