# Bairn front end

PYTHON ?= python3
VENV := build/venv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps sim test pytest signoff layout clean

all: test

# Install the Python packages into a local environment
deps: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Draw the rectifier core
layout: build/layout/rectifier_core.gds

build/layout/rectifier_core.gds: layout/rectifier_core.tcl layout/resistor_layers.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rectifier_core.tcl

# Run the whole front end at the typical corner
sim: deps
	signoff sim signoff/bairn.toml frontend --corner tt

# Run the tests and the whole sign-off
test: pytest signoff

pytest: deps
	python3 -m pytest -q

signoff: deps layout
	status=0; \
	signoff run signoff/bairn.toml || status=1; \
	signoff run signoff/rectifier_core.toml || status=1; \
	exit $$status

clean:
	rm -rf build
