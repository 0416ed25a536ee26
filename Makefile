# Bairn front end

PYTHON ?= python3
VENV := build/venv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Every sign-off configuration; the limits files are included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim test pytest signoff layout extracted mismatch clean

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

# Extract the drawn core and join the fingers of each device, so that an RF
# bench or a held run simulates as many transistors as the schematic has
extracted: build/extracted/rectifier_core_merged.spice

build/extracted/rectifier_core_merged.spice: build/layout/rectifier_core.gds bairn/fingers.py
	signoff extract -D extracted= signoff/rectifier_core.toml rectifier_core
	python3 -m bairn.fingers build/extracted/rectifier_core.spice $@

# Run the whole front end at the typical corner
sim: deps
	signoff sim signoff/bairn.toml frontend --corner tt

# Rectifier mismatch, outside CI: pce_m10 at the typical corner over ten
# fixed-seed samples (about 100 CPU minutes); results in doc/failures/rectifier.rst
mismatch: deps
	signoff sim signoff/bairn.toml pce_m10 --corner tt --samples 10 -j $(or $(JOBS),4) --out build/mismatch

# Run the tests and the whole sign-off
test: pytest signoff

pytest: deps
	python3 -m pytest -q

signoff: deps layout extracted
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build
