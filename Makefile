# Bairn front end

PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps sim test pytest signoff clean

all: test

# Install the Python packages into a local environment
deps: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Run the whole front end at the typical corner
sim: deps
	signoff sim signoff/bairn.toml frontend --corner tt

# Run the tests and the whole sign-off
test: pytest signoff

pytest: deps
	python3 -m pytest -q

signoff: deps
	signoff run signoff/bairn.toml

clean:
	rm -rf build
