#!/bin/bash
# Sequencer figures from the routed block in build/flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
results=build/flow/results/ihp-sg13g2/sequencer/base
reports=build/flow/reports/ihp-sg13g2/sequencer/base
logs=build/flow/logs/ihp-sg13g2/sequencer/base
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib
out=${SIGNOFF_DIR:-build/flow/figures}
mkdir -p "$out"

for file in "$results/6_final.odb" "$results/6_final.v" "$results/6_final.spef" \
	"$logs/5_2_route.log" "$reports/5_route_drc.rpt"; do
	if [[ ! -f $file ]]; then
		echo "flow.sh: missing $file (make flow builds it)" >&2
		exit 1
	fi
done

export FLOW_RESULTS=$results FLOW_SDC=flow/constraint.sdc

# antennas on the final database
timeout 120 openroad -no_init -no_splash -exit benches/flow_antenna.tcl >"$out/antenna.log" 2>&1

# each Liberty corner in its own session
FLOW_LIBERTY=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib \
	timeout 120 sta -no_init -no_splash -exit benches/flow_timing.tcl >"$out/timing_slow.log" 2>&1
FLOW_LIBERTY=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib \
	timeout 120 sta -no_init -no_splash -exit benches/flow_timing.tcl >"$out/timing_fast.log" 2>&1

python3 flow/flow_figures.py \
	--route-log "$logs/5_2_route.log" \
	--drc-report "$reports/5_route_drc.rpt" \
	--antenna-log "$out/antenna.log" \
	--timing slow="$out/timing_slow.log" \
	--timing fast="$out/timing_fast.log"
