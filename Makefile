# nilstar: netlists, layouts and sign-off of the default design
PYTHON ?= python3
DESIGN ?= design/dac10.yaml
SIGNOFF ?= signoff

.PHONY: all build netlists test pytest signoff clean

all: build

build:
	$(PYTHON) -m nilstar build $(DESIGN) --out build --work build/sweeps

# refresh the committed netlists from a build
netlists: build
	cp build/netlist/*.spice netlist/

pytest:
	$(PYTHON) -m pytest -q

signoff: build
	$(SIGNOFF) run signoff/dac10.toml

test: pytest signoff

clean:
	rm -rf build
