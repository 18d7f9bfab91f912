# Amarail: typical-corner table, tests and sign-off

BENCHES = openloop loop thd offset idd noise follow step startup tscan
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG = signoff/amarail.toml

.PHONY: all table test pytest signoff

all: table

benches/tscan.sp: benches/tscan_deck.py
	python3 benches/tscan_deck.py

table: benches/tscan.sp
	@set -e; for bench in $(BENCHES); do \
		echo "== $$bench, tt"; \
		signoff sim $(CONFIG) $$bench --corner tt; \
	done

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: benches/tscan.sp
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending
