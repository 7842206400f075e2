# arbringswitch build and test targets
CONFIG := signoff/arbringswitch.toml
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all setup logic layout layout-image synth test pytest logic-test signoff top datasheet plots clean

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
signoff: logic layout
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

clean:
	rm -rf build
