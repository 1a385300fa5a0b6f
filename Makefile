# Botbuf build and checks

VENV ?= build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python
export PYTHON_EXE

.PHONY: all venv mode layout picture plots records logic flow unit signoff pending test sim bench crossings clean

all: mode

# Python environment
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# Mode and trim decoder, placed and routed: build/gds/botbuf_ctrl.gds and spice/botbuf_ctrl.spice
# The stamp reruns the flow only when the RTL, the flow or the converter changes.
CTRL_SOURCES := rtl/botbuf_ctrl.sv flow/build.sh $(wildcard flow/botbuf_ctrl/*) scripts/ctrl_spice.py
mode: build/flow/mode.done
build/flow/mode.done: $(CTRL_SOURCES)
	flow/build.sh
	touch $@

# Layout: the blocks, then the amplifier and the macro in build/gds, and the macro's LEF in build/lef
layout: mode
	$(PYTHON_EXE) layout/botbuf_core.py
	$(PYTHON_EXE) layout/botbuf_top.py
	python3 scripts/macro_lef.py build/gds/botbuf.gds build/lef/botbuf.lef

# Picture of the drawn macro for the README
picture: layout
	$(PYTHON_EXE) scripts/render_layout.py build/gds/botbuf.gds doc/layout.png

# Datasheet curves in doc/plots, from their own runs in build/plots
plots: venv mode layout
	$(PYTHON) scripts/plot_datasheet.py

# Model records in doc/model_records.txt: settling against load, gain error across the input
records: venv mode layout
	$(PYTHON) scripts/model_records.py

# Mode and trim decoder testbench in Icarus
logic:
	tests/logic/run.sh

# Slack and violations of the routed mode and trim decoder
flow: mode
	flow/run.sh

# Measurement and model tests
unit: venv
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration
signoff: mode layout
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

test: unit signoff pending

# Whole buffer's function bench at one corner
sim: mode layout
	signoff sim signoff/botbuf.toml function --corner $(CORNER) --out build/sim

# One bench at one corner: make bench BENCH=settle CORNER=ss_cold
bench: mode layout
	signoff sim signoff/botbuf.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)

# Crossing corners, outside CI; the figures land in doc/crossings.txt
CROSSINGS := ff_lowv_hot sf_cold sf_hot fs_cold fs_hot ss_lowrc_cold ss_lowrc_hot ff_highrc_cold ff_highrc_hot
CROSSING_BENCHES ?= op startup loopgain dcgain settle
crossings: mode layout
	scripts/crossings.sh "$(CROSSING_BENCHES)" "$(CROSSINGS)" > doc/crossings.txt
	cat doc/crossings.txt

clean:
	rm -rf build spec
