SHELL := /bin/bash
VENV := .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_RUN := build/signoff/bugalo.sim.loop/spec/loop/tt

.PHONY: all setup build generated loop test pytest signoff clean

all: build

setup:
	bash .ci/setup

include rtl/cosim.mk

build: cosim generated

generated:
	$(PYTHON) circuits/gen_band_dac.py --check

loop: build
	signoff sim signoff/bugalo.toml loop --corner tt
	$(PYTHON) -m bugalo.plots lock $(LOOP_RUN) doc/plots/lock_transient.png

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
