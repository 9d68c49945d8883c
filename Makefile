# nilstar: netlists, layouts and sign-off of both designs
PYTHON ?= python3
DESIGN ?= design/dac10.yaml
# the resize example, built into build/$(SECOND)
SECOND ?= dac10_1ua
SIGNOFF ?= signoff

VENV := build/venv
INSTALLED := $(VENV)/installed.stamp
# one build for make, pytest and the sign-off; it is made again only when a source changes
BUILT := build/built.stamp
SOURCES := $(shell find nilstar benches layout design -type f -not -path '*/__pycache__/*') \
	$(wildcard signoff/*.limits.toml) $(wildcard $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice)

# HOME may be empty, so every cache goes under build/
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export OMP_NUM_THREADS := 1

.PHONY: all build netlists test pytest signoff clean

all: build

# editable, because the laygo2 technology loads from the source tree
$(INSTALLED): pyproject.toml
	test -x $(VENV)/bin/pip || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

$(BUILT): $(INSTALLED) $(SOURCES)
	$(VENV)/bin/python -m nilstar build $(DESIGN) --out build --work build/sweeps
	$(VENV)/bin/python -m nilstar build design/$(SECOND).yaml --out build/$(SECOND) --work build/sweeps
	touch $@

build: $(BUILT)

# refresh the committed netlists from a build
netlists: build
	cp build/netlist/*.spice netlist/
	mkdir -p netlist/$(SECOND)
	cp build/$(SECOND)/netlist/*.spice netlist/$(SECOND)/

# pytest reads the build and its simulation folder
pytest: build
	$(VENV)/bin/python -m pytest -q --durations=20

signoff: build
	$(SIGNOFF) run signoff/dac10.toml

test: pytest signoff

clean:
	rm -rf build
