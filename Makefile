# arbringswitch build and test targets
CONFIG := signoff/arbringswitch.toml
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all setup logic model cancellation model-records layout layout-image synth test pytest logic-test signoff top datasheet plots spread crossings crossings-calibration breakdown clean

all: logic

# Python packages for the measurements, in a venv of the project's own
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# cal_fsm for d_cosim, and its synthesized netlist for the logic current
logic: build/logic/cal_fsm.vvp build/logic/cal_fsm_synth.v

build/logic/cal_fsm.vvp: rtl/cal_fsm.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

build/logic/cal_fsm_synth.v: rtl/cal_fsm.sv synth/cal_fsm.ys
	mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -c synth/cal_fsm.ys > /dev/null

# sw_unit for ngspice's OSDI loader
model: build/model/sw_unit.osdi

build/model/sw_unit.osdi: ip/sw_unit.va
	mkdir -p build/model
	openvaf $< -o $@

# the drawn core, with KLayout's Python ($PYTHON_EXE)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/usr/bin/python3)
layout:
	$(KLAYOUT_PYTHON) layout/sw_core.py build/layout/sw_core.gds

layout-image: layout
	$(KLAYOUT_PYTHON) layout/snapshot.py build/layout/sw_core.gds doc/img/sw_core_layout.png

synth: build/logic/cal_fsm_synth.v
	$(PYTHON) -m arbmeas.logic_current

# the test command: measurement tests, the directed logic test, then sign-off
test: pytest logic-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic-test:
	bash tests/logic/run.sh

# every configuration in signoff/, the locked limits aside
signoff: logic model layout
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

# main job: the whole IP calibrating at tt, nominal draw
top: logic
	signoff sim $(CONFIG) top --corner tt --samples 0

# datasheet curves at one corner (CORNER=tt by default)
CORNER ?= tt
datasheet: logic
	signoff sim $(CONFIG) sparam_rx --corner $(CORNER)
	signoff sim $(CONFIG) sparam_tx --corner $(CORNER)
	signoff sim $(CONFIG) switching --corner $(CORNER)
	$(MAKE) plots

plots:
	mkdir -p doc/img
	$(PYTHON) -m arbmeas.plots sparam_rx build/signoff/arbringswitch.sim.sparam_rx/spec/sparam_rx/$(CORNER) doc/img/sparam_rx_$(CORNER).png --label $(CORNER)
	$(PYTHON) -m arbmeas.plots sparam_tx build/signoff/arbringswitch.sim.sparam_tx/spec/sparam_tx/$(CORNER) doc/img/sparam_tx_$(CORNER).png --label $(CORNER)
	$(PYTHON) -m arbmeas.plots switching build/signoff/arbringswitch.sim.switching/spec/switching/$(CORNER) doc/img/switching_$(CORNER).png --label $(CORNER)

# receive-mode spread over corners, single factors and crossings, a few seconds a case
CROSSINGS := benches/crossings.toml
JOBS ?= 2
MAIN_CORNERS := tt,ss_cold,ss_hot,ff_hot
EXTRA_CORNERS := tt_mim_high,tt_mim_low,ss_nominal_mim,ff_nominal_mim,tt_cold,tt_hot,ff_hot_low_supply,ss_cold_mim_low,ss_hot_mim_low,ff_hot_mim_high,ff_cold
SPREAD_DOC ?= doc/spread-table.md
SPREAD_HEADING ?= Spread table on the extracted core
spread: layout
	signoff sim $(CONFIG) sparam_rx --corner $(MAIN_CORNERS) -j $(JOBS) --out build/spread/corners
	signoff sim $(CROSSINGS) sparam_rx --corner $(EXTRA_CORNERS) -j $(JOBS) --out build/spread/extra
	$(PYTHON) -m arbmeas.spread --date $$(date -u +%F) --output $(SPREAD_DOC) --heading "$(SPREAD_HEADING)" \
		--command "make spread SPREAD_DOC=$(SPREAD_DOC)" \
		--runs $(CONFIG) build/spread/corners/spec/sparam_rx \
		--runs $(CROSSINGS) build/spread/extra/spec/sparam_rx

# RF benches at the crossings, outside CI (results in doc/crossings.md)
CROSSING_CORNERS := ss_cold_mim_low,ff_hot_low_supply,ss_hot_mim_low,ff_hot_mim_high,ff_cold
crossings: layout
	signoff sim $(CROSSINGS) sparam_rx sparam_tx compression switching --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings
	$(PYTHON) -m arbmeas.crossings build/crossings --date $$(date -u +%F) --output doc/crossings.md \
		--corners $(CROSSING_CORNERS) --command "make crossings"

# calibration blocks at the same crossings, mismatch off (results in doc/crossings-calibration.md)
crossings-calibration:
	signoff sim $(CROSSINGS) threshold no_tone --corner $(CROSSING_CORNERS) -j $(JOBS) --samples 0 --out build/crossings-calibration

# receive-loss breakdown by element at ss_hot and the code the calibration applies there
BREAKDOWN_CORNER ?= ss_hot
BREAKDOWN_CODE ?= 2
breakdown: layout
	signoff sim $(CONFIG) sparam_rx --corner $(BREAKDOWN_CORNER) --out build/breakdown
	$(PYTHON) -m arbmeas.loss_breakdown build/breakdown/spec/sparam_rx/$(BREAKDOWN_CORNER) \
		--code $(BREAKDOWN_CODE) --case $(BREAKDOWN_CORNER) --date $$(date -u +%F) \
		--command "make breakdown" --output doc/loss-breakdown.md

# records outside CI, in a configuration of their own (results in doc/cancellation.md and doc/model_records.md)
RECORDS := benches/model/records.toml
MODEL_JOBS ?= 3

# the two-path cancellation expression against the whole ring at every code and corner
cancellation: model layout
	signoff sim $(RECORDS) cancellation --corner $(MAIN_CORNERS) -j $(MODEL_JOBS) --out build/cancellation
	$(PYTHON) -m arbmeas.cancellation report build/cancellation/spec/cancellation --output doc/cancellation.md \
		--command "make cancellation" --date $$(date -u +%F) --commit $$(git describe --always --dirty)

# compression past P1dB, isolation from 2.3 to 2.6 GHz and calibration against tone level and
# frequency, about 9 CPU-minutes a corner
model-records: model layout
	signoff sim $(RECORDS) model_records --corner $(MAIN_CORNERS) -j $(MODEL_JOBS) --samples 0 --out build/model-records
	$(PYTHON) -m arbmeas.model_records report build/model-records/spec/model_records --output doc/model_records.md \
		--command "make model-records" --date $$(date -u +%F) --commit $$(git describe --always --dirty)

clean:
	rm -rf build
