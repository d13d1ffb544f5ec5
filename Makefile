# ---------------------------------------------------------------------------
# Makefile  Birdet simulation, tests and sign-off
# ---------------------------------------------------------------------------
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= function
CORNER  ?= tt
RUNS    ?= build/signoff/birdet
GDS     := build/gds/core.gds
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)
CROSSED := ss_hot_3v0,ff_hot_3v0,ff_cold_3v6,ss_cold_rc_bcs,ff_hot_rc_wcs,sf_cold_3v0,fs_cold_3v0,sf_hot_3v6,fs_hot_3v6
HOT     := ss_hot_3v0,ff_hot_3v0,ff_hot_rc_wcs,sf_hot_3v6,fs_hot_3v6

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup run sim test pytest signoff layout layout-png crossed offset-corners offset-sources plots clean

all: run

# ---- environment
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# ---- main job: conversion gain and supply current at tt
run: setup
	signoff sim signoff/birdet.toml function --corner tt

# ---- one bench at one corner: make sim BENCH=step CORNER=slow_cold
sim: setup
	signoff sim signoff/birdet.toml $(BENCH) --corner $(CORNER)

# ---- drawn core, built from its script
layout: $(GDS)

$(GDS): layout/core.py
	mkdir -p $(dir $@)
	$(KLAYOUT) layout/core.py $@

layout-png: $(GDS)
	$(KLAYOUT) layout/png.py $(GDS) doc/img/core_layout.png

# ---- measurement tests, then every sign-off configuration whole
test: pytest layout signoff

pytest: setup
	$(PYTHON) -m pytest -q

signoff: setup layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# ---- records outside CI: crossed corners, offset at the extremes and by source
crossed: setup layout
	signoff sim corners/crossed.toml loop startup headroom --schematic --corner $(CROSSED) -j 3 --out build/crossed/short
	signoff sim corners/crossed.toml staircase --schematic --corner $(HOT) -j 3 --out build/crossed/staircase

offset-corners: setup layout
	signoff sim signoff/birdet.toml offset --corner slow_cold,fast_hot --samples 30 -j 8 --out build/offset_corners
	signoff sim signoff/birdet.toml offset --schematic --corner slow_cold,fast_hot --samples 30 -j 8 --out build/offset_corners_schematic

offset-sources: setup
	$(PYTHON) corners/offset_sources.py --work build/offset_sources

# ---- datasheet plots from the raw files of a run: make plots RUNS="folders"
plots: setup
	$(PYTHON) doc/plots.py $(RUNS)

clean:
	rm -rf build $(VENV)
