# eurypa build and sign-off

export PATH := $(CURDIR)/.venv/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PYTHONDONTWRITEBYTECODE := 1

CORNER ?= tt
CELLS ?=
BENCHES := compression smallsig det startup pump modes band

.PHONY: main test venv pytest layout signoff pending det-curve plots clean $(BENCHES)

# typical-corner chain and its results table
main: venv
	signoff sim signoff/eurypa.toml $(BENCHES) --corner tt --samples 0 --out build/main || \
	  echo "signoff sim reports missed or unmeasured rows; the table says which"
	@cat build/main/spec/table.md

# everything that CI runs
test: pytest layout signoff pending

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

pytest: venv
	python3 -m pytest -q

# the drawn core cells, into build/layout: make layout CELLS=eurypa_pair,eurypa_varactor
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cells=$(CELLS) -r layout/core.py

signoff: venv layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# one bench at one corner: make compression CORNER=ss_hot
$(BENCHES): venv
	signoff sim signoff/eurypa.toml $@ --corner $(CORNER) --samples 0 --out build/sim-$@

# DET fixed curve, made once from a typical schematic run and committed
det-curve: venv
	python3 -m bench.det_curve

# datasheet plots from the last main run
plots: venv
	python3 -m doc.plots build/main

clean:
	rm -rf build
