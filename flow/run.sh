#!/bin/bash
# Runs the stock ORFS flow on the test sequencer into build/flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
work=$PWD/build/flow

# ORFS does not notice a changed configuration, so every run starts afresh.
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
	DESIGN_CONFIG="$PWD/flow/config.mk" \
	WORK_HOME="$work" \
	NUM_CORES="${NUM_CORES:-2}" \
	finish
