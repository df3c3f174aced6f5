#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# the stock flow's makefile builds one step at a time: under a parent make -j its jobserver runs
# steps side by side and it stops on a missing rule for 2_1_floorplan.sdc, so it gets no jobserver
unset MAKEFLAGS MFLAGS
exec make -j1 -C "$FLOW_HOME" \
	DESIGN_CONFIG="$PWD/flow/config.mk" \
	WORK_HOME="$PWD/build/flow" \
	NUM_CORES=2 \
	"$@"
