# Bairn front end

PYTHON ?= python3
VENV := build/venv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Every sign-off configuration; the limits files are included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim test pytest signoff layout extracted mismatch ratings plots model clean

all: test

# Install the Python packages into a local environment
deps: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Compile the rectifier's Verilog-A model
model: build/model/bairn_rectifier.osdi

build/model/bairn_rectifier.osdi: model/bairn_rectifier.va
	mkdir -p $(@D)
	openvaf $< -o $@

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
	python3 -m bairn.simview

# Rectifier mismatch, outside CI: pce_m10 at the typical corner over ten
# fixed-seed samples (about 100 CPU minutes); results in doc/failures/rectifier.rst
mismatch: deps
	signoff sim signoff/bairn.toml pce_m10 --corner tt --samples 10 -j $(or $(JOBS),4) --out build/mismatch

# Absolute maximum ratings, outside CI: the clamp bench above 0 dBm at each
# corner, for the thin-oxide stress (about 130 CPU minutes); results in
# doc/datasheet.rst
ratings: deps model
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/bairn.toml clamp_0dbm --corner $$corner --at dbm=3,6,10 \
	        -j $(or $(JOBS),3) --out build/ratings/$$corner || exit 1; \
	done

# Datasheet curves from the last sign-off run, and the layout picture
plots: deps
	python3 doc/plots.py build/signoff/bairn/spec doc
	$(PYTHON_EXE) layout/render.py build/layout/rectifier_core.gds doc/rectifier_core.png

# Run the tests and the whole sign-off
test: pytest signoff

pytest: deps model
	python3 -m pytest -q

signoff: deps layout extracted model
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build
