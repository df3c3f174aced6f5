#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

run=ihp-sg13g2/lna_wake/base
export FLOW_RESULTS=build/flow/results/$run
export FLOW_REPORTS=build/flow/reports/$run
export FLOW_LOGS=build/flow/logs/$run
logs=${SIGNOFF_DIR:-build/flow/readout}
mkdir -p "$logs"

# one openroad session per script and corner, so that no corner's delays reach another's
readout() {
	local log=$logs/$1.log
	if ! openroad -exit -no_init -threads 1 "flow/$2" > "$log" 2>&1; then
		tail -n 20 "$log" >&2
		echo "flow/$2 failed, see $log" >&2
		exit 1
	fi
	grep -E "$3" "$log"
}

for corner in slow fast; do
	FLOW_CORNER=$corner readout "timing_$corner" timing.tcl "^(worst |slack_${corner}_ns = )"
done
readout violations violations.tcl "^(drc violations|violations = )"
