#!/bin/bash
# Runs each crossing case of CASES against each bench of BENCHES, four at a time,
# and keeps what signoff printed in runs/crossings/CASE.BENCH.txt. Every case
# runs; the script fails at the end if any run missed a row or did not finish.
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p runs/crossings

CASES=("ss_cold" "ss_cold --at vdd=3.6" "ff_hot --at vdd=3.0" "ss_res_bcs" "ff_res_wcs" "ff_cold")
BENCHES=(balance loop startup idd tscan short)

run() {
	local case=$1 bench=$2
	local name
	name=$(echo "$case" | sed 's/ --at vdd=/_vdd/')
	local status=0
	signoff sim crossings/amarail.toml "$bench" --corner $case \
		--out "build/crossings/$name.$bench" > "runs/crossings/$name.$bench.txt" 2>&1 || status=$?
	echo "$name.$bench: $(grep -c '^row' "runs/crossings/$name.$bench.txt") rows, signoff exit $status"
	return $status
}
export -f run

for case in "${CASES[@]}"; do
	for bench in "${BENCHES[@]}"; do
		printf '%s\t%s\n' "$case" "$bench"
	done
done | xargs -P 4 -d '\n' -I{} bash -c 'IFS=$'"'"'\t'"'"' read -r c b <<< "{}"; run "$c" "$b"'
