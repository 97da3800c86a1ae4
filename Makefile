SHELL := /bin/bash
VENV := .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_RUN := build/signoff/bugalo.sim.loop/spec/loop/tt
DCO_RUNS := $(addprefix build/signoff/bugalo/spec/dco/,tt ss ff)
MODEL_RECORD := build/signoff/bugalo/spec/model/ss/model.json
N ?= 10

.PHONY: all setup build generated loop tuning-curves phase-noise jitter-transfer crossings prescaler prescaler-ceiling equivalence ring-loads isf-check noise-check test pytest signoff clean

all: build

setup:
	bash .ci/setup

include rtl/cosim.mk

build: cosim generated

generated:
	$(PYTHON) circuits/gen_band_dac.py --check

loop: build
	@echo "loop bench at tt and N = $(N): dco staircases, calibration logic, then the transistor run beside the block benches, the preset and settling runs (about 15 minutes)"
	-BUGALO_RATIO=$(N) signoff sim signoff/bugalo.toml loop --corner tt
	@echo "writing doc/plots/lock_transient.png from the settling run"
	$(PYTHON) -m bugalo.plots lock $(LOOP_RUN) doc/plots/lock_transient.png

tuning-curves:
	@echo "writing doc/plots/tuning_curves.png from the dco bench's records in the last signoff run"
	$(PYTHON) -m bugalo.plots tuning $(DCO_RUNS) doc/plots/tuning_curves.png --run "signoff run"

phase-noise:
	@echo "writing doc/plots/phase_noise.png from the model bench's record at ss in the last signoff run"
	$(PYTHON) -m bugalo.plots phase-noise $(MODEL_RECORD) doc/plots/phase_noise.png

jitter-transfer:
	@echo "writing doc/plots/jitter_transfer.png from the model bench's record at ss in the last signoff run"
	$(PYTHON) -m bugalo.plots jitter-transfer $(MODEL_RECORD) doc/plots/jitter_transfer.png

crossings: generated
	@echo "block benches at the crossings, two ngspice processes at a time (about 12 minutes)"
	$(PYTHON) -m bugalo.crossings --folder build/crossings --page doc/crossings.rst

prescaler: generated
	@echo "prescaler count at the top code's frequency plus 10 % and the park, at every corner and crossing, three ngspice processes at a time"
	$(PYTHON) -m bugalo.prescaler_bench --folder build/prescaler

prescaler-ceiling: generated
	@echo "prescaler count from 1.0 to 6.0 GHz in 0.1 GHz steps at every corner and crossing, three ngspice processes at a time"
	$(PYTHON) -m bugalo.prescaler_bench --folder build/prescaler --sweep 1.0 6.0 0.1

equivalence: build
	@echo "full and grouped array decks side by side at tt, ss and ff, two ngspice processes at a time (about 32 minutes)"
	$(PYTHON) -m bugalo.equivalence --folder build/equivalence --page doc/equivalence.rst

ring-loads: build
	@echo "ring and dco decks with the divider and prescaler on ck against their pins' charge, every corner, two ngspice processes at a time (about 45 minutes)"
	$(PYTHON) -m bugalo.ring_loads --folder build/ring_loads --page doc/ring_loads.rst

noise-check: build
	@echo "ring transient at ss with seeded noise in the ring nodes against the impulse sensitivity, two ngspice processes at a time (about 25 minutes)"
	$(PYTHON) -m bugalo.noise_check --folder build/noise_check --page doc/noise_check.rst

isf-check: build
	@echo "ring impulse sensitivity at ss with two kick charges and two max steps, two ngspice processes at a time (about 7 minutes)"
	$(PYTHON) -m bugalo.ring_noise --folder build/isf_check --page doc/isf_check.rst

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# pytest runs beside the sign-off run, each target's output held until it ends
test: build
	@$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff

clean:
	rm -rf build
