# arbringswitch build and test targets
CONFIG := signoff/arbringswitch.toml
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all setup logic model cancellation model-records layout layout-image synth flow test pytest logic-test signoff top datasheet compression-sweep plots touchstone datasheet-table spread crossings crossings-calibration breakdown noise noise-transient noise-transient-sources step-convergence ring-table noise-table clean

all: logic

# Python packages for the measurements, in a venv of the project's own
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# cal_fsm's synthesized netlist for the logic current; the top bench compiles its own co-simulation image
logic: build/logic/cal_fsm_synth.v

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
	grep -A2 'Chip area' build/logic/yosys.log

# cal_fsm through the stock OpenROAD flow, timed at slow and fast (about 4 CPU-minutes)
flow:
	bash flow/run.sh build/flow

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

# datasheet plots and Touchstone files, every mode and corner, on the extracted core
# TOP_RUN can name a finished top run folder (spec/top/tt of a signoff build); without it the
# top bench runs once at tt, about 4 CPU-minutes.
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_hot
DATASHEET_JOBS ?= 2
COMPRESSION_LEVELS := 0,2,4,6,8,10,12,14,16,18,20,22,24,26,28
# the commit, marked when the circuits or benches hold uncommitted changes
REVISION = $$(git log -1 --format=%h)$$(test -z "$$(git status --porcelain -- ip benches layout rtl)" || echo " with uncommitted circuit changes")
DATASHEET_RUN = make datasheet, $$(date -u +%F), commit $(REVISION)
TOP_RUN ?=
TOP_LABEL ?= $(if $(TOP_RUN),top run $(TOP_RUN),$(DATASHEET_RUN))
DATASHEET_TOP = $(if $(TOP_RUN),$(TOP_RUN),build/datasheet-top/spec/top/tt)

datasheet: layout logic
	signoff sim $(CONFIG) sparam_tx --corner $(DATASHEET_CORNERS) -j $(DATASHEET_JOBS) --out build/datasheet-sparam_tx
	signoff sim $(CONFIG) sparam_rx --corner $(DATASHEET_CORNERS) -j $(DATASHEET_JOBS) --out build/datasheet-sparam_rx
	signoff sim $(CONFIG) switching --corner $(DATASHEET_CORNERS) -j $(DATASHEET_JOBS) --out build/datasheet-switching
	$(COMPRESSION_SWEEP)
	$(if $(TOP_RUN),,signoff sim $(CONFIG) top --corner tt --samples 0 --out build/datasheet-top)
	$(MAKE) plots touchstone TOP_RUN=$(DATASHEET_TOP) TOP_LABEL="$(TOP_LABEL)"

# transmit gain at tt from 0 to 28 dBm, one ngspice run a level
COMPRESSION_SWEEP = signoff sim benches/datasheet.toml compression_level --corner tt --at pa_dbm=$(COMPRESSION_LEVELS) \
	-j $(DATASHEET_JOBS) --out build/datasheet-compression
compression-sweep: layout
	$(COMPRESSION_SWEEP)

# plots of doc/img from the run folders that make datasheet leaves
plots:
	mkdir -p doc/img
	$(PYTHON) -m arbmeas.plots sparam_tx build/datasheet-sparam_tx/spec/sparam_tx doc/img/sparam_tx.png --footer "$(DATASHEET_RUN)"
	$(PYTHON) -m arbmeas.plots sparam_rx build/datasheet-sparam_rx/spec/sparam_rx doc/img/sparam_rx.png --footer "$(DATASHEET_RUN)"
	$(PYTHON) -m arbmeas.plots isolation_code build/datasheet-sparam_rx/spec/sparam_rx doc/img/isolation_code.png --footer "$(DATASHEET_RUN)"
	$(PYTHON) -m arbmeas.plots compression build/datasheet-compression/spec/compression_level doc/img/compression.png --footer "$(DATASHEET_RUN)"
	$(PYTHON) -m arbmeas.plots switching build/datasheet-switching/spec/switching doc/img/switching.png --footer "$(DATASHEET_RUN)"
	$(PYTHON) -m arbmeas.plots calibration $(DATASHEET_TOP) doc/img/calibration.png --footer "$(TOP_LABEL)"

# three-port files of both modes, every corner and, in receive mode, every code
touchstone:
	$(PYTHON) -m arbmeas.touchstone --tx build/datasheet-sparam_tx/spec/sparam_tx --rx build/datasheet-sparam_rx/spec/sparam_rx \
		--output build/datasheet --run "$(DATASHEET_RUN)"

# results block of doc/datasheet.md from a signoff build folder, e.g.
# make datasheet-table REPORT=build/signoff RUN="7380cab 2026-12-23"
REPORT ?= build/signoff
RUN ?=
datasheet-table:
	@test -n "$(RUN)" || { echo 'RUN="<commit> <date>" names the run of REPORT' >&2; exit 1; }
	$(PYTHON) -m arbmeas.datasheet $(REPORT) --run "$(RUN)"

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

# per-code ring table of the logic bench's yield mode: sparam_rx on the extracted core at the four
# corners and every crossing of benches/crossings.toml (about 2 CPU-minutes a corner)
RING_CORNERS := tt ss_cold ss_hot ff_hot
RING_CROSSINGS := tt_mim_high tt_mim_low ss_nominal_mim ff_nominal_mim tt_cold tt_hot ff_hot_low_supply \
	ss_cold_mim_low ss_hot_mim_low ff_hot_mim_high ff_cold
comma := ,
empty :=
space := $(empty) $(empty)
ring-table: layout
	signoff sim $(CONFIG) sparam_rx --corner $(subst $(space),$(comma),$(RING_CORNERS)) --samples 0 \
		-j $(JOBS) --out build/ring-table/corners
	signoff sim $(CROSSINGS) sparam_rx --corner $(subst $(space),$(comma),$(RING_CROSSINGS)) --samples 0 \
		-j $(JOBS) --out build/ring-table/crossings
	$(PYTHON) -m arbmeas.ring_table --output benches/logic/ring_table.txt \
		--source "make ring-table, $$(date -u +%F), commit $(REVISION)" \
		$(foreach corner,$(RING_CORNERS),$(corner)=build/ring-table/corners/spec/sparam_rx/$(corner)) \
		$(foreach corner,$(RING_CROSSINGS),$(corner)=build/ring-table/crossings/spec/sparam_rx/$(corner))

# noise of the calibration chain at the trip, estimated with .noise at the four corners, about
# 1 CPU-minute a corner
NOISE_CORNERS := tt,ss_cold,ss_hot,ff_hot
noise:
	signoff sim benches/noise.toml noise --corner $(NOISE_CORNERS) -j $(JOBS) --out build/noise

# per-corner noise table of the logic bench's yield mode and the closed-form tone check: the noise
# estimate and the no-tone check's margin over 16 samples, whose spread is the offset after the
# storage, at the four corners and every crossing (about 25 CPU-minutes)
noise-table:
	signoff sim benches/noise.toml noise --corner $(subst $(space),$(comma),$(RING_CORNERS)) \
		-j $(JOBS) --out build/noise-table/noise-corners
	signoff sim $(CROSSINGS) noise --corner $(subst $(space),$(comma),$(RING_CROSSINGS)) \
		-j $(JOBS) --out build/noise-table/noise-crossings
	signoff sim $(CONFIG) no_tone --corner $(subst $(space),$(comma),$(RING_CORNERS)) --samples 16 \
		-j $(JOBS) --out build/noise-table/no-tone-corners
	signoff sim $(CROSSINGS) no_tone --corner $(subst $(space),$(comma),$(RING_CROSSINGS)) --samples 16 \
		-j $(JOBS) --out build/noise-table/no-tone-crossings
	$(PYTHON) -m arbmeas.noise_table --output benches/logic/noise_table.txt \
		--no-tone build/noise-table/no-tone-corners/spec/no_tone --no-tone build/noise-table/no-tone-crossings/spec/no_tone \
		--source "make noise-table, $$(date -u +%F), commit $(REVISION)" \
		$(foreach corner,$(RING_CORNERS),$(corner)=build/noise-table/noise-corners/spec/noise/$(corner)) \
		$(foreach corner,$(RING_CROSSINGS),$(corner)=build/noise-table/noise-crossings/spec/noise/$(corner))

# transient with seeded noise at the detectors against the noise estimate at tt (doc/noise-transient.md)
# noise-transient-sources reruns the estimate and the silent search and rewrites the sources' sizes
# (about 4 CPU-minutes); noise-transient fires the noisy runs on them and fits offset and sigma
# (about 27 CPU-minutes, 20 minutes on two workers).
NOISE_TRANSIENT := benches/noise_transient.toml
NOISE_TRANSIENT_SOURCES := benches/noise_transient_sources.sp
noise-transient-sources:
	signoff sim benches/noise.toml noise --corner tt -j 1 --out build/ntr-noise
	signoff sim $(NOISE_TRANSIENT) noise_transient --corner tt_silent,tt_silent_half -j 2 --out build/ntr-silent
	$(PYTHON) -m arbmeas.noise_transient sources --noise build/ntr-noise/spec/noise/tt \
		--silent build/ntr-silent/spec/noise_transient/tt_silent --output $(NOISE_TRANSIENT_SOURCES) \
		--source "make noise-transient-sources, $$(date -u +%F), commit $(REVISION)"

noise-transient:
	signoff sim $(NOISE_TRANSIENT) noise_transient --corner tt_noisy,tt_noisy_half -j 2 --out build/ntr-noisy
	$(PYTHON) -m arbmeas.noise_transient fit --silent build/ntr-silent/spec/noise_transient/tt_silent \
		--silent-half build/ntr-silent/spec/noise_transient/tt_silent_half \
		--noisy build/ntr-noisy/spec/noise_transient/tt_noisy \
		--noisy-half build/ntr-noisy/spec/noise_transient/tt_noisy_half

# every carrier transient at its step and at half of it at tt, the top also at a quarter, and the
# ring's rejection at fixed steps (about 35 CPU-minutes, doc/step-convergence.md)
CONVERGENCE := build/convergence
CONVERGENCE_TOML := benches/convergence.toml
CONVERGENCE_RUNS := top-kept top-half top-quarter threshold-kept threshold-half compression-kept \
	compression-half switching-kept switching-half no_tone-kept no_tone-half ring
CONVERGENCE_JOBS ?= 4
top-kept_SIM := $(CONFIG) top
top-half_SIM := $(CONFIG) top
top-half_ENV := TOP_STEP=24e-12
top-quarter_SIM := $(CONFIG) top
top-quarter_ENV := TOP_STEP=12e-12
threshold-kept_SIM := $(CONFIG) threshold
threshold-half_SIM := $(CONVERGENCE_TOML) threshold_half
compression-kept_SIM := $(CONFIG) compression
compression-half_SIM := $(CONVERGENCE_TOML) compression_half
switching-kept_SIM := $(CONFIG) switching
switching-half_SIM := $(CONVERGENCE_TOML) switching_half
no_tone-kept_SIM := $(CONVERGENCE_TOML) no_tone_nominal
no_tone-half_SIM := $(CONVERGENCE_TOML) no_tone_half
ring_SIM := $(CONVERGENCE_TOML) ring_step
RUN_DIR = $(CONVERGENCE)/$(1)/spec/$(2)/tt

step-convergence: layout logic
	rm -rf $(CONVERGENCE)
	$(PYTHON) -m arbmeas.convergence decks $(CONVERGENCE)/decks
	$(MAKE) -j $(CONVERGENCE_JOBS) $(foreach run,$(CONVERGENCE_RUNS),$(CONVERGENCE)/$(run).cpu)
	$(PYTHON) -m arbmeas.convergence report \
		top $(call RUN_DIR,top-kept,top) $(call RUN_DIR,top-half,top) command.log \
		top $(call RUN_DIR,top-kept,top) $(call RUN_DIR,top-quarter,top) command.log \
		threshold $(call RUN_DIR,threshold-kept,threshold) $(call RUN_DIR,threshold-half,threshold_half) post.log \
		compression $(call RUN_DIR,compression-kept,compression) $(call RUN_DIR,compression-half,compression_half) post.log \
		switching $(call RUN_DIR,switching-kept,switching) $(call RUN_DIR,switching-half,switching_half) post.log \
		no_tone $(call RUN_DIR,no_tone-kept,no_tone_nominal) $(call RUN_DIR,no_tone-half,no_tone_half) post.log
	cat $(call RUN_DIR,ring,ring_step)/post.log
	for run in $(CONVERGENCE_RUNS); do echo "$$run: $$(cat $(CONVERGENCE)/$$run.cpu) CPU-seconds"; done

$(CONVERGENCE)/%.cpu:
	$($*_ENV) $(PYTHON) -m arbmeas.convergence timed $@ signoff sim $($*_SIM) --corner tt --samples 0 --out $(CONVERGENCE)/$*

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
