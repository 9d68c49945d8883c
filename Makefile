# nilstar: netlists, layouts and sign-off of both designs, and of any other design file
PYTHON ?= python3
DEFAULT := design/dac10.yaml
# the resize example, built into build/$(SECOND)
SECOND ?= dac10_1ua
# a design other than the default builds into build/NAME/ and commits its netlists in
# netlist/NAME/, NAME being the file's name without .yaml, which must equal its name key
DESIGN ?= $(DEFAULT)
NAME := $(basename $(notdir $(DESIGN)))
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

# pip, and venv through it, ask rustc for its version, which makes a rustup proxy write its
# settings under RUSTUP_HOME, so that goes under build/ too unless it is set
RUSTUP := RUSTUP_HOME=$${RUSTUP_HOME:-$(CURDIR)/build/rustup}

# editable, because the laygo2 technology loads from the source tree
$(INSTALLED): pyproject.toml
	test -x $(VENV)/bin/pip || $(RUSTUP) $(PYTHON) -m venv $(VENV)
	$(RUSTUP) $(VENV)/bin/pip install -q -e ".[test]"
	touch $@

$(BUILT): $(INSTALLED) $(SOURCES)
	rm -f $@
	$(VENV)/bin/python -m nilstar build $(DEFAULT) --out build --work build/sweeps
	$(VENV)/bin/python -m nilstar build design/$(SECOND).yaml --out build/$(SECOND) --work build/sweeps
	touch $@

# any other design, whose name key must be the file's own name; the build checks it before it simulates
build/$(NAME)/built.stamp: $(DESIGN) $(INSTALLED) $(SOURCES)
	rm -f $@
	$(VENV)/bin/python -m nilstar build $(DESIGN) --out build/$(NAME) --work build/sweeps --expect-name $(NAME)
	touch $@

ifeq ($(abspath $(DESIGN)),$(abspath $(DEFAULT)))
build: $(BUILT)

# refresh the committed netlists from a build
netlists: build
	cp build/netlist/*.spice netlist/
	mkdir -p netlist/$(SECOND)
	cp build/$(SECOND)/netlist/*.spice netlist/$(SECOND)/
else
build: build/$(NAME)/built.stamp

netlists: build
	mkdir -p netlist/$(NAME)
	cp build/$(NAME)/netlist/*.spice netlist/$(NAME)/
endif

# pytest reads the build of both designs and its simulation folder
pytest: $(BUILT)
	$(VENV)/bin/python -m pytest -q --durations=20

signoff: $(BUILT)
	$(SIGNOFF) run signoff/dac10.toml

test: pytest signoff

clean:
	rm -rf build
