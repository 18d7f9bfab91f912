# Amarail: typical-corner table, tests, sign-off and the longer runs kept out of CI

# a pipe into tee must not hide a failed run
SHELL = /bin/bash
.SHELLFLAGS = -o pipefail -c

BENCHES = balance openloop loop thd offset idd noise follow step startup tscan
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG = signoff/amarail.toml
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all table test pytest gds rules signoff crossings offset300

all: table

benches/tscan.sp: benches/tscan_deck.py
	python3 benches/tscan_deck.py

gds: build/gds/input_stage.gds

build/gds/input_stage.gds: layout/input_stage.py
	$(KLAYOUT) -r layout/input_stage.py

table: benches/tscan.sp
	@set -e; for bench in $(BENCHES); do \
		echo "== $$bench, tt"; \
		signoff sim $(CONFIG) $$bench --corner tt; \
	done

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

rules: gds
	python3 layout/rules.py build/gds/input_stage.gds --cell input_stage

signoff: benches/tscan.sp gds
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest rules signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Outside CI; the results are kept in runs/ and doc/crossings.md
crossings: benches/tscan.sp gds
	benches/crossings.sh

offset300: gds
	@mkdir -p runs/offset
	signoff sim $(CONFIG) offset --corner tt --samples 300 --out build/offset300 | tee runs/offset/tt_300.txt
