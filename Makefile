# The project's Python is a virtual environment that make builds from requirements.txt, unless PYTHON names another.
VENV_STAMP := .venv/installed
PYTHON ?= .venv/bin/python
PYTHON_DEP := $(if $(filter .venv/bin/python,$(PYTHON)),$(VENV_STAMP))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_025C_1v80

.PHONY: all test signoff pending check lane-tt review clean

all: $(PYTHON_DEP) build/channel.spice build/layout/sumnode.gds

$(VENV_STAMP): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

build/channel.spice build/channel.s2p: model/channel.py | $(PYTHON_DEP)
	mkdir -p build
	$(PYTHON) -m model.channel --spice build/channel.spice --touchstone build/channel.s2p

# SUMMING NODE LAYOUT
# Devices come from Magic's sky130 generator, so Magic must be on PATH.
LAYOUT_SOURCES = $(wildcard layout/*.py)

build/layout/sumnode.gds: $(LAYOUT_SOURCES) | $(PYTHON_DEP)
	$(PYTHON) -m layout.sumnode

.PHONY: layout layout-png
layout: build/layout/sumnode.gds

layout-png: build/layout/sumnode.gds
	$(PYTHON) -m layout.sumnode --png

test: all
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed whole when all have ended.
signoff: all
	@mkdir -p build/signoff-logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-logs/$$(basename $$config .toml).log; done; \
	exit $$status

# DATASHEET
# RUN names another whole run's build/signoff, for example that of a clean clone. The eyes, training trace and
# bathtub are drawn from the same run, on one core (about a minute). PARTIAL=1 shows a configuration without a
# report as not measured in place of failing.
.PHONY: figures datasheet
figures: $(PYTHON_DEP)
	OMP_NUM_THREADS=1 $(PYTHON) scripts/figures.py $(or $(RUN),build/signoff) --out doc/figures

datasheet: figures
	$(PYTHON) scripts/datasheet.py $(or $(RUN),build/signoff) $(if $(PARTIAL),--partial) --out doc/datasheet.md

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
	mkdir -p build/lane_tt
	$(PYTHON) scripts/plot_eye.py build/signoff/lane.sim.lane/spec/lane/tt_025C_1v80 build/lane_tt/eye_tt.png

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

# SUMMING NODE OPERATING POINTS
# The extracted netlist renumbers the devices, so these runs read the schematic. Each corner's output is kept
# in build/sumnode_op/, and any failed run fails the target.
SUMNODE_OP_CORNERS = tt_025C_1v80 ss_125C_1v71 ss_n40C_1v71 ff_n40C_1v89

.PHONY: sumnode-op
sumnode-op:
	mkdir -p build/sumnode_op
	@status=0; for corner in $(SUMNODE_OP_CORNERS); do \
	  echo "signoff sim signoff/lane.toml sumnode_op --schematic --corner $$corner"; \
	  signoff sim signoff/lane.toml sumnode_op --schematic --corner $$corner --out build/sumnode_op/$$corner \
	    > build/sumnode_op/sumnode_op.$$corner.txt 2>&1 || { echo "failed: $$corner"; status=1; }; \
	done; exit $$status

# OFFSET SEARCH THROUGH THE LANE PATH
# Once, without mismatch: the trim search through dfe_select's forced selection and the demultiplexers
# (DR-2, DR-3). About an hour of one ngspice process.
.PHONY: offset-path
offset-path: all
	mkdir -p doc/review
	signoff sim signoff/lane.toml offset_path --corner tt_025C_1v80 -j 1 --out build/offset_path \
	  > doc/review/offset_path.tt_025C_1v80.txt 2>&1

# ZQ MISMATCH
# Twenty mismatch samples of the ZQ search with the termination, and of the comparator's trip point, one ngspice at
# a time. Each record holds signoff's summary and then every sample's figures.
ZQ_MISMATCH_RUNS = termination@tt_025C_1v80 termination@ss_n40C_1v71 zq_offset@tt_025C_1v80 zq_offset@ss_n40C_1v71

.PHONY: zq-mismatch
zq-mismatch: all
	mkdir -p doc/review
	@for run in $(ZQ_MISMATCH_RUNS); do \
	  bench=$${run%@*}; corner=$${run#*@}; out=build/signoff/zq_mismatch.$$bench.$$corner; \
	  record=doc/review/$$bench.mismatch.$$corner.txt; \
	  echo "signoff sim -j 1 --samples 20 signoff/lane.toml $$bench --corner $$corner"; \
	  signoff sim -j 1 --samples 20 --out $$out signoff/lane.toml $$bench --corner $$corner > $$record 2>&1 || echo "failed: $$run"; \
	  for sample in $$out/spec/$$bench/$${corner}_sample_*; do \
	    echo "$${sample##*/}: $$(grep -E '^(zq_code|replica_ohm|termination_half_ohm|resistance_ohm|return_loss_db|offset_mv) =' $$sample/command.log | tr '\n' ' ')"; \
	  done | sort -V >> $$record; \
	done

# MODEL RUNS
# The model bench saves each corner's characterisation (characterisation.json in its run folder); make characterise
# runs it at CORNER. dr6 and sweeps run on every saved file under build/model, or on the files named in DATA.
MODEL_DATA ?= $(wildcard build/model/*/spec/model/*/characterisation.json)

.PHONY: characterise dr6 sweeps
characterise: all
	signoff sim signoff/lane.toml model --corner $(CORNER) --out build/model/$(CORNER)

dr6: all
	$(PYTHON) scripts/dr6.py $(or $(DATA),$(MODEL_DATA)) --out doc/review/dr6.md --json build/model/dr6.json

# SWEEPS_RUN names the run that made the characterisation files, for the report.
SWEEPS_RUN ?= not named
sweeps: all
	$(PYTHON) scripts/sweeps.py $(or $(DATA),$(MODEL_DATA)) --run "$(SWEEPS_RUN)" --out doc/review/sweeps.md \
	    --json build/model/sweeps.json

# LOGIC OF THE BYTE
# logic-sta places the synthesised netlist roughly and times it at ss_100C_1v60 and ff_n40C_1v95 (about five
# minutes of one OpenROAD process).
.PHONY: logic logic-synth logic-sta
logic: $(PYTHON_DEP)
	$(PYTHON) tests/logic/run_logic.py

logic-synth:
	mkdir -p build/logic/synth
	yosys -q -c rtl/synth.tcl
	grep -E "cells$$|Chip area" build/logic/synth/stat.txt

logic-sta: logic-synth
	$(PYTHON) tests/logic/sta_report.py

# flow runs the logic through the stock OpenROAD flow in build/flow and times the routed design one corner a
# session (two threads).
.PHONY: flow
flow: $(PYTHON_DEP)
	$(PYTHON) flow/flow_bench.py

# DAC MISMATCH
# Twenty mismatch samples of the tail DAC (extracted summing node) and of the threshold DACs, two ngspice processes
# at a time, about 90 CPU minutes in all, nearly all of it the tail DAC. Each record holds signoff's summary and
# then every sample's figures.
DAC_MISMATCH_RUNS = dac_mismatch_tail@tt_025C_1v80 dac_mismatch_tail@ss_n40C_1v71 \
	dac_mismatch_thr@tt_025C_1v80 dac_mismatch_thr@ss_n40C_1v71

.PHONY: dac-mismatch
dac-mismatch: all
	mkdir -p doc/review
	@status=0; for run in $(DAC_MISMATCH_RUNS); do \
	  bench=$${run%@*}; corner=$${run#*@}; out=build/signoff/dac_mismatch.$$bench.$$corner; \
	  record=doc/review/$$bench.mismatch.$$corner.txt; \
	  echo "signoff sim -j 2 --samples 20 signoff/lane.toml $$bench --corner $$corner"; \
	  signoff sim -j 2 --samples 20 --out $$out signoff/lane.toml $$bench --corner $$corner > $$record 2>&1 \
	    || { echo "failed: $$run"; status=1; }; \
	  for sample in $$out/spec/$$bench/$${corner}_sample_*; do \
	    echo "$${sample##*/}: $$(grep -E '_(dnl_lsb|dnl_code|monotonic|reversal_code|fullscale_dev_pct|zero_mv) =' \
	      $$sample/post.log | tr '\n' ' ')"; \
	  done | sort -V >> $$record; \
	done; exit $$status

# SUMMING NODE ANTENNAS
# Magic's antenna check on the drawn summing node, which signoff does not run. Fails on a violation and on a
# check that did not run or could not be read.
.PHONY: sumnode-antenna
sumnode-antenna: build/layout/sumnode.gds | $(PYTHON_DEP)
	$(PYTHON) scripts/sumnode_antenna.py
