PYTHON ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_025C_1v80

.PHONY: all test signoff pending check lane-tt review clean

all: build/channel.spice

build/channel.spice build/channel.s2p: model/channel.py
	mkdir -p build
	$(PYTHON) -m model.channel --spice build/channel.spice --touchstone build/channel.s2p

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build

# LANE AT ONE CORNER, AND ITS EYE
LANE_RUN = build/signoff/lane.sim.lane/spec/lane/$(CORNER)

lane-tt: all
	signoff sim signoff/lane.toml lane --corner tt_025C_1v80
	$(PYTHON) scripts/plot_eye.py build/signoff/lane.sim.lane/spec/lane/tt_025C_1v80 doc/figures/eye_tt.png

# REVIEW RUNS
# Each run of the design review prints its figures into doc/review/, failures too.
REVIEW_RUNS = sumnode_dr1@ss_125C_1v71 sumnode_dr1@ss_n40C_1v71 slicer_timing@ss_125C_1v71 \
	slicer_timing@ss_n40C_1v71 sumnode_dr4@tt_025C_1v80 sumnode_dr5@ss_125C_1v71 \
	strobe_rx_dr7@ff_n40C_1v89 strobe_rx_dr7@ss_125C_1v71 strobe_rx_dr7@ss_n40C_1v71 \
	dfe_select_timing@ss_125C_1v71 dfe_select_dr10@ss_125C_1v71 model@tt_025C_1v80

review: all
	mkdir -p doc/review
	@for run in $(REVIEW_RUNS); do \
	  bench=$${run%@*}; corner=$${run#*@}; \
	  echo "signoff sim signoff/lane.toml $$bench --corner $$corner"; \
	  signoff sim signoff/lane.toml $$bench --corner $$corner > doc/review/$$bench.$$corner.txt 2>&1 || echo "failed: $$run"; \
	done
