#!/bin/bash
# Sequencer bench: the self-checking testbench and the reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-}
if [[ -z "$work" ]]; then
	work=$(mktemp -d)
fi
mkdir -p "$work"

command -v iverilog >/dev/null || { echo "sequencer.sh: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "sequencer.sh: vvp not found" >&2; exit 1; }

# compile
iverilog -g2012 -o "$work/sequencer_tb.vvp" -s sequencer_tb \
	rtl/test_sequencer.sv benches/sequencer_model.sv benches/sequencer_tb.sv
iverilog -g2012 -o "$work/sequencer_reset_tb.vvp" -s sequencer_reset_tb \
	rtl/test_sequencer.sv benches/sequencer_reset_tb.sv

# run
run() {
	local name=$1
	if ! vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1; then
		tail -n 20 "$work/$name.log" >&2
		echo "sequencer.sh: $name did not finish" >&2
		exit 1
	fi
}
run sequencer_tb
run sequencer_reset_tb

# Each figure must appear exactly once as a whole line, so a crash, a
# truncated log or a garbled number never reads as zero.
figure() {
	local name=$1 log=$2 lines
	lines=$(grep -E "^$name = " "$log" || true)
	if [[ $(grep -c . <<<"$lines") -ne 1 || ! $lines =~ ^$name\ =\ [0-9]+$ ]]; then
		echo "sequencer.sh: no single '$name = N' line in $log" >&2
		exit 1
	fi
	echo "$lines"
}
failures=$(figure failures "$work/sequencer_tb.log")
unknown=$(figure unknown_outputs "$work/sequencer_reset_tb.log")

# the first findings of each run, for the record
grep -E "^(mismatch|protocol|directed|coverage) " "$work/sequencer_tb.log" | head -n 10 >&2 || true
grep -E "^unknown output " "$work/sequencer_reset_tb.log" | head -n 10 >&2 || true

echo "$failures"
echo "$unknown"
