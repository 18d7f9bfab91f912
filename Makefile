# Amarail: typical-corner table, tests, sign-off and the longer runs kept out of CI

# a pipe into tee must not hide a failed run
SHELL = /bin/bash
.SHELLFLAGS = -o pipefail -c

BENCHES = balance openloop loop thd offset idd noise follow step startup short tscan sequencer flow gm model gates
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG = signoff/amarail.toml
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all table test pytest gds rules signoff crossings offset300 headroom testmode sequencer flow model-long curves

all: table

benches/tscan.sp: benches/tscan_deck.py
	python3 benches/tscan_deck.py

# the tscan bench runs the sequencer in ngspice through d_cosim
build/cosim/tscan_sequencer.vvp: benches/tscan_sequencer.sv rtl/test_sequencer.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

FLOW_BLOCK = build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

gds: build/gds/input_stage.gds

flow: $(FLOW_BLOCK)

# the routed sequencer from the stock ORFS flow
$(FLOW_BLOCK): rtl/test_sequencer.sv flow/run.sh flow/config.mk flow/constraint.sdc \
		flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl
	flow/run.sh

doc/sequencer_layout.png: $(FLOW_BLOCK) flow/plot_layout.py
	python3 flow/plot_layout.py

# the sequencer's Icarus benches alone, without signoff
sequencer:
	bash benches/sequencer.sh

build/gds/input_stage.gds: layout/input_stage.py
	$(KLAYOUT) -r layout/input_stage.py

table: benches/tscan.sp build/cosim/tscan_sequencer.vvp flow gds
	@set -e; for bench in $(BENCHES); do \
		echo "== $$bench, tt"; \
		signoff sim $(CONFIG) $$bench --corner tt; \
	done

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

rules: gds
	python3 layout/rules.py build/gds/input_stage.gds --cell input_stage

signoff: benches/tscan.sp build/cosim/tscan_sequencer.vvp gds flow
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest rules signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Outside CI; the results are kept in runs/ and doc/crossings.md
crossings: benches/tscan.sp build/cosim/tscan_sequencer.vvp gds
	benches/crossings.sh

offset300: gds
	@mkdir -p runs/offset
	signoff sim $(CONFIG) offset --corner tt --samples 300 --out build/offset300 | tee runs/offset/tt_300.txt

# Outside CI, with the table kept in runs/headroom. Each run gets a fresh
# folder, because signoff refuses one that holds files it did not write.
HEADROOM_CORNERS = tt ss_cold ff_hot sf fs
HEADROOM_BENCHES = headroom_open headroom_follower

headroom: gds
	@mkdir -p build/headroom
	@for bench in $(HEADROOM_BENCHES); do for corner in $(HEADROOM_CORNERS); do \
		echo $$corner $$bench; done; done | xargs -n 2 -P 3 sh -c \
		'rm -rf build/headroom/$$0.$$1; \
		signoff sim crossings/amarail.toml $$1 --corner $$0 --out build/headroom/$$0.$$1 \
			> build/headroom/$$0.$$1.txt 2>&1; status=$$?; \
		grep "^$$1 $$0:" build/headroom/$$0.$$1.txt || echo "$$1 $$0: failed, see build/headroom/$$0.$$1.txt"; \
		exit $$status'
	python3 benches/headroom_table.py table build/headroom runs/headroom --corners "$(HEADROOM_CORNERS)"

# Outside CI, with what each run printed kept in runs/testmode. signoff lists
# at most 30 figures, so the deck's own lines follow from its log.
TESTMODE_CORNERS = tt ss_cold ff_hot sf fs

testmode: gds
	@mkdir -p build/testmode runs/testmode
	@printf '%s\n' $(TESTMODE_CORNERS) | xargs -n 1 -P 3 sh -c \
		'rm -rf build/testmode/$$0; \
		signoff sim crossings/amarail.toml testmode_idd --corner $$0 --out build/testmode/$$0 \
			> runs/testmode/$$0.txt 2>&1; status=$$?; \
		grep -h "^testmode_" build/testmode/$$0/spec/testmode_idd/$$0/run.log >> runs/testmode/$$0.txt; \
		grep "^testmode_idd $$0:" runs/testmode/$$0.txt || echo "testmode_idd $$0: failed, see runs/testmode/$$0.txt"; \
		exit $$status'

# Outside CI; the results are kept in runs/model
model-long: gds
	python3 model/long_runs.py --config $(CONFIG) --scratch build/model --out runs/model

# the datasheet's curves, from the records that make test leaves in build/signoff
curves:
	python3 doc/plot_curves.py
