# howler-rx: build, main job and tests

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl run test unit signoff logic flow plots clean gds wide-space layout-plot osdi doppler

# everything a bench needs: the co-simulated logic, the core's GDS and the compiled model
all: rtl gds osdi

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q klayout

# control logic for the co-simulated system bench
rtl: build/rtl/howler_ctrl_cosim.vvp

build/rtl/howler_ctrl_cosim.vvp: tb/howler_ctrl_cosim.sv rtl/howler_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s howler_ctrl_cosim -o $@ $^

# the whole receiver at typical: conversion gain and power
run: rtl gds osdi
	$(SIGNOFF) sim signoff/howler_rx.toml conversion --corner tt

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl gds osdi
	@for config in $(SIGNED); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: unit wide-space signoff

clean:
	rm -rf build

# self-checking bench and reset test of the control logic
logic: build/rtl/howler_ctrl_tb.vvp
	vvp -n $<

build/rtl/howler_ctrl_tb.vvp: tb/howler_ctrl_tb.sv rtl/howler_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# control logic through the stock OpenROAD flow
flow:
	bash flow/run.sh

# datasheet curves, from fresh runs of their benches: gain over the band at tt and at the slow corner
# with 125 C (recorded in doc/results), input match, IF noise, compression and the model at tt
SWEEP_RF := 59e9,60e9,61e9,62e9,63e9
CONVERSION_VALUES := build/signoff/howler_rx.sim.conversion/spec/values.csv

plots: rtl gds osdi
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(SIGNOFF) sim signoff/howler_rx.toml conversion --corner tt --at temp=27 --at rf_hz=$(SWEEP_RF)
	$(PYTHON) doc/record_sweep.py $(CONVERSION_VALUES) conversion_gain rf_hz doc/results/conversion_tt.csv
	$(SIGNOFF) sim signoff/howler_rx.toml conversion --corner slow --at temp=125 --at rf_hz=$(SWEEP_RF)
	$(PYTHON) doc/record_sweep.py $(CONVERSION_VALUES) conversion_gain rf_hz doc/results/conversion_slow_125.csv
	$(SIGNOFF) sim signoff/howler_rx.toml conversion lna_sp if_path p1db model --corner tt --at temp=27
	$(PYTHON) doc/plots.py

# core layout, built from its script
gds: build/gds/howler_core.gds

build/gds/howler_core.gds: layout/howler_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/howler_core.py $@

# the kit's wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), where signoff's DRC deck sees no
# pair of two wide lines
wide-space: build/gds/howler_core.gds
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/wide_space.py $< howler_core

# core layout picture for the docs
layout-plot: doc/core_layout.png

doc/core_layout.png: build/gds/howler_core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

# baseband model, compiled by OpenVAF
osdi: build/model/howler_bb.osdi

build/model/howler_bb.osdi: model/howler_bb.va
	mkdir -p build/model
	openvaf $< -o $@

# 1 s Doppler record on the model, with the model's parameters from its bench at tt, slow and fast
doppler: rtl gds osdi
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(SIGNOFF) sim signoff/howler_rx.toml model
	$(PYTHON) model/doppler.py build/signoff/howler_rx.sim.model/spec/model/*/model.json
