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
OSDI    := build/model/birdet.osdi
FITS    := $(foreach corner,tt slow_cold fast_hot,build/model/fit/spec/model/$(corner)/model_fitted.sp)
FIT     ?= build/model/fit/spec/model/tt/model_fitted.sp
PYTHON_EXE ?= /opt/eda/bin/python3
BIRDET_JOBS ?= 7
CORE_JOBS   ?= 1
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)
CROSSED := ss_hot_3v0,ff_hot_3v0,ff_cold_3v6,ss_cold_rc_bcs,ff_hot_rc_wcs,sf_cold_3v0,fs_cold_3v0,sf_hot_3v6,fs_hot_3v6
HOT     := ss_hot_3v0,ff_hot_3v0,ff_hot_rc_wcs,sf_hot_3v6,fs_hot_3v6

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup run sim test pytest signoff layout layout-png model fit linearity polar records am-sweep crossed offset-corners offset-sources plots clean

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

# ---- envelope model, compiled by OpenVAF
model: $(OSDI)

$(OSDI): model/birdet.va
	mkdir -p $(dir $@)
	openvaf model/birdet.va -o $@

# ---- measurement tests, then every sign-off configuration whole
test: pytest layout signoff

pytest: setup
	$(PYTHON) -m pytest -q

# Both configurations run at once, each with its own share of the cores
# and its own log, and the target fails if either fails.
signoff: setup layout model
	@mkdir -p build/signoff
	@pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cores=$(CORE_JOBS); [ $$name = birdet ] && cores=$(BIRDET_JOBS); \
		echo "== signoff run $$config -j $$cores (log build/signoff/$$name.log)"; \
		signoff run $$config -j $$cores > build/signoff/$$name.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/signoff/$$name.log; \
	done; \
	exit $$status

# ---- model records outside CI: fit at each corner, linearity, polar loop
fit: $(FITS)

$(FITS) &: | setup layout model
	signoff sim signoff/birdet.toml model --corner tt,slow_cold,fast_hot -j 3 --out build/model/fit

linearity: $(FITS) | setup model
	$(PYTHON) model/linearity.py --out build/model/linearity $(FITS)

polar: $(FIT) | setup model
	$(PYTHON) model/polar.py --fit $(FIT) --out build/polar --plot doc/img/polar.png

# ---- datasheet records outside CI: supply rejection, input impedance, slew, staircase step
records: setup layout
	signoff sim records/datasheet.toml psrr --corner tt --at ripple=0.01 --out build/records/psrr_tt
	signoff sim records/datasheet.toml psrr --corner slow_cold --at ripple=0.01 --out build/records/psrr_slow_cold
	signoff sim records/datasheet.toml psrr --corner fast_hot --out build/records/psrr_fast_hot
	signoff sim records/datasheet.toml psrr --corner tt --samples 5 -j 2 --out build/records/psrr_tt_mismatch
	signoff sim records/datasheet.toml impedance --corner tt --at fc=800e6,835e6,900e6 --at amp=0.1,0.35,0.6 -j 2 --out build/records/impedance_tt
	signoff sim records/datasheet.toml impedance --corner tt --at step=25p --out build/records/impedance_tt_step25
	signoff sim records/datasheet.toml impedance --corner slow_cold --at amp=0.1,0.35,0.6 -j 2 --out build/records/impedance_slow_cold
	signoff sim records/datasheet.toml impedance --corner fast_hot --at amp=0.1,0.35,0.6 -j 2 --out build/records/impedance_fast_hot
	signoff sim records/datasheet.toml source_mismatch --corner tt --out build/records/source_mismatch_tt
	signoff sim records/datasheet.toml slew --corner tt --out build/records/slew_tt
	signoff sim records/datasheet.toml slew --corner slow_cold --out build/records/slew_slow_cold
	signoff sim records/datasheet.toml slew --corner fast_hot --out build/records/slew_fast_hot
	signoff sim signoff/birdet.toml staircase --corner fast_hot --at step=25p --out build/records/staircase_step25_fast_hot
	$(PYTHON) records/plots.py build/records/psrr_tt build/records/psrr_slow_cold build/records/psrr_fast_hot build/records/psrr_tt_mismatch

# ---- AM rate sweep outside CI: transistors at tt against the fitted model
AM_RATES := 250k:250e3 500k:500e3 1m:1e6 2m:2e6

am-sweep: $(FIT) | setup layout model
	@for rate in $(AM_RATES); do \
		signoff sim records/am_sweep.toml am_sweep --corner tt --at am_rate=$${rate#*:} --out build/records/am_sweep_$${rate%%:*} || exit 1; \
	done
	$(PYTHON) records/am_sweep.py --fit $(FIT) --runs build/records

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
