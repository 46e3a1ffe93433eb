# eurypa build and sign-off

export PATH := $(CURDIR)/.venv/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PYTHONDONTWRITEBYTECODE := 1

CORNER ?= tt
CELLS ?=
JOBS ?= 2
CROSSINGS := slow_cold_high,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives
PUMP_VOLTS ?= 0.3
PUMP_PHASES ?= 0,45,90,135,180,225,270,315
BENCHES := compression smallsig det det_hold det_drawn bias startup pump modes idle band
LAYOUT := build/layout/eurypa_core.gds
DRAW := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: main test venv pytest layout core-png signoff pending det-curve plots characteristics cpu-time tester-limits crossings linearizer-sources ideal-pump clean $(BENCHES)

# typical-corner chain and its results table
# A missed row is an entry of the table; a row that no run measured fails the target.
main: venv $(LAYOUT)
	signoff sim signoff/eurypa.toml $(BENCHES) --corner tt --samples 0 --out build/main || \
	  echo "signoff sim reports missed or unmeasured rows; the table says which"
	@cat build/main/spec/table.md
	python3 -m bench.unmeasured build/main/spec/table.md

# everything that CI runs
test: pytest $(LAYOUT) signoff pending

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

pytest: venv
	python3 -m pytest -q

# the drawn core cells, into build/layout: make layout CELLS=eurypa_pair,eurypa_varactor
layout:
	$(DRAW) -rd cells=$(CELLS) -r layout/core.py

# the whole core, drawn once for the benches that simulate it
$(LAYOUT): layout/core.py
	$(DRAW) -rd cells= -r layout/core.py

# the picture of the drawn core in doc/, generated from the floorplan
core-png:
	$(DRAW) -rd cells=$(CELLS) -rd png=doc/core.png -r layout/core.py

signoff: venv $(LAYOUT)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# one bench at one corner: make compression CORNER=ss_hot
$(BENCHES): venv $(LAYOUT)
	signoff sim signoff/eurypa.toml $@ --corner $(CORNER) --samples 0 --out build/sim-$@

# DET fixed curve, made once from a typical schematic run and committed
det-curve: venv $(LAYOUT)
	python3 -m bench.det_curve

# each block's shortest bench at the crossings of the supply, temperature and process ranges, outside CI
crossings: venv layout
	signoff sim bench/crossings.toml cell_pair cell_varactor cell_switch cell_bias cell_detector smallsig bias \
	  startup idle --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings || \
	  echo "signoff sim reports missed or unmeasured rows; the table says which"
	signoff sim bench/crossings.toml compression --corner slow_cold_high,fast_hot_low --samples 0 -j $(JOBS) \
	  --out build/crossings-compression || echo "signoff sim reports missed or unmeasured rows; the table says which"
	@cat build/crossings/spec/table.md build/crossings-compression/spec/table.md

# the linearizer's 2f0 sources at typical, outside CI
linearizer-sources: venv
	signoff sim bench/linearizer/linearizer.toml sources --corner tt --at pump_en=1,0 -j $(JOBS) --out build/linearizer-sources

# the ideal-pump bound of the linearizer at typical, outside CI: make ideal-pump PUMP_VOLTS=0.1,0.2 PUMP_PHASES=90
ideal-pump: venv
	signoff sim bench/linearizer/linearizer.toml ideal_pump --corner tt --at pump_volts=$(PUMP_VOLTS) \
	  --at pump_phase=$(PUMP_PHASES) -j $(JOBS) --out build/ideal-pump

# datasheet plots in doc/ and the characteristics table from a sign-off run folder: make plots RUN=build/ci-9ba7582
RUN ?= build/signoff/eurypa

plots: venv
	python3 -m doc.plots $(RUN)

characteristics: venv
	python3 -m doc.characteristics $(RUN)

# CPU time of each bench in a sign-off folder, for the CPU-time note
cpu-time: venv
	python3 -m doc.cpu_time $(RUN)

# production test limits from a sign-off folder's det and compression runs
tester-limits: venv
	python3 -m doc.tester_limits $(RUN)

# control logic: Icarus bench and reset test, and the stock OpenROAD flow into build/flow
.PHONY: logic flow ctrl-netlist
signoff: flow

logic: venv
	signoff sim signoff/eurypa.toml logic --corner tt --out build/sim-logic

flow:
	flow/run.sh

# copy the routed cells into ip/ctrl.sp after a change to the RTL or the flow
ctrl-netlist: flow
	cp build/flow/ctrl.sp ip/ctrl.sp

clean:
	rm -rf build

# complex-envelope model at one corner: make model CORNER=ss_hot
.PHONY: model evm
MODEL_RUN ?= build/sim-model

model: venv $(LAYOUT)
	signoff sim signoff/eurypa.toml model --corner $(CORNER) --samples 0 --out $(MODEL_RUN)

# EVM of a 64-QAM 802.11ad OFDM signal through the typical model, outside CI
evm: venv
	@test -f $(MODEL_RUN)/spec/model/tt/model.json || $(MAKE) model CORNER=tt
	python3 -m model.evm $(MODEL_RUN)/spec/model/tt/model.json
