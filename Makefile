# nepconveyorfilter build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := response supply wake sleep selftest loop system thd

.PHONY: all build sim test unit signoff crossings clean

all: build

# logic for the transistor runs
build: build/control.vvp

build/control.vvp: rtl/control.sv rtl/control_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s control_cosim -o $@ rtl/control_cosim.sv rtl/control.sv

# every bench of the whole IP at the typical corner
sim: build
	@for bench in $(BENCHES); do \
	  echo "== $$bench (tt)"; \
	  $(SIGNOFF) sim signoff/nepconveyorfilter.toml $$bench --corner tt || exit 1; \
	done

# project tests, then sign-off on every configuration
test: build unit signoff

unit: build
	$(PYTHON) -m pytest -v tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# block benches at the crossings of the specification's ranges, outside CI
REVISION ?= $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!crossings/results.md' || echo '-modified')

CROSSINGS_JOBS ?= 2

crossings: build
	$(PYTHON) scripts/crossings.py --revision $(REVISION) --jobs $(CROSSINGS_JOBS)
