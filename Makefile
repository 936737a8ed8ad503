# nepconveyorfilter build and test

SIGNOFF ?= signoff
PYTHON ?= python3
MAGIC ?= magic
KLAYOUT ?= klayout
OPENVAF ?= openvaf
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := response supply wake sleep selftest loop system thd noise fullscale

.PHONY: all build layout layout-plot wiring sim logic logic-reset flow test unit signoff crossings crossings-signoff sweep records plots model-plots clean

all: build

# logic for the transistor runs and the conveyor model
build: build/control.vvp build/conveyor.osdi

build/control.vvp: rtl/control.sv rtl/control_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s control_cosim -o $@ rtl/control_cosim.sv rtl/control.sv

build/conveyor.osdi: model/conveyor.va
	mkdir -p build
	$(OPENVAF) model/conveyor.va -o $@

# drawn conveyor B, sized from the schematic decks
layout: build/layout/conveyor_b.gds

build/layout/conveyor_b.gds: layout/conveyor_b.tcl circuits/conveyor_b.spice circuits/follower.spice circuits/zmirror.spice
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/conveyor_b.tcl

# picture of the drawn conveyor for the documents
layout-plot: doc/conveyor_b.png

doc/conveyor_b.png: build/layout/conveyor_b.gds scripts/plot_layout.py
	$(KLAYOUT) -zz -rd gds=build/layout/conveyor_b.gds -rd png=$@ -r scripts/plot_layout.py

# datasheet plots from the typical-corner runs of the response and wake benches
# Set PLOT_RUNS to a folder of earlier runs (such as build/plots) to plot without simulating.
PLOT_RUNS ?=
PLOT_FROM := $(if $(PLOT_RUNS),$(PLOT_RUNS),build/plots)

plots: $(if $(PLOT_RUNS),,build layout)
ifeq ($(PLOT_RUNS),)
	@for bench in response wake; do \
	  echo "== $$bench (tt)"; \
	  $(SIGNOFF) sim signoff/nepconveyorfilter.toml $$bench --corner tt --samples 0 -j 1 --out build/plots/$$bench || exit 1; \
	done
endif
	$(PYTHON) scripts/plot_datasheet.py response $(PLOT_FROM)/response/spec/response/tt doc/response.png
	$(PYTHON) scripts/plot_datasheet.py wake $(PLOT_FROM)/wake/spec/wake/tt doc/wake.png

# datasheet plots from the model records
SELFTEST_RECORD ?= records/selftest_code.csv
THD_RECORD ?= records/thd.csv

model-plots:
	$(PYTHON) scripts/plot_datasheet.py selftest $(SELFTEST_RECORD) doc/selftest_code.png
	$(PYTHON) scripts/plot_datasheet.py thd $(THD_RECORD) doc/thd.png

# wiring capacitance of the drawn conveyor's signal nets
wiring: layout
	$(SIGNOFF) extract signoff/conveyor_b.toml conveyor_b
	$(PYTHON) scripts/wiring_table.py build/extracted/conveyor_b.spice

# every bench of the whole IP at the typical corner
sim: build layout
	@for bench in $(BENCHES); do \
	  echo "== $$bench (tt)"; \
	  $(SIGNOFF) sim signoff/nepconveyorfilter.toml $$bench --corner tt || exit 1; \
	done

# control logic: testbench, reset test, and the stock flow on NUM_CORES cores (1 if unset)
logic:
	$(PYTHON) scripts/logic_bench.py

logic-reset:
	$(PYTHON) scripts/logic_reset.py

flow:
	$(PYTHON) scripts/flow_bench.py

# project tests, then sign-off on every configuration
test: build layout unit signoff

unit: build
	$(PYTHON) -m pytest -v tests

signoff: build layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# block benches at the crossings of the specification's ranges, outside CI
REVISION ?= $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!crossings/results.md' ':!sweep/results.md' || echo '-modified')

CROSSINGS_JOBS ?= 2
CROSSINGS_ONLY ?=

crossings: build layout
	$(PYTHON) scripts/crossings.py --revision $(REVISION) --jobs $(CROSSINGS_JOBS) $(if $(CROSSINGS_ONLY),--only $(CROSSINGS_ONLY))

# response, loop and wake benches at all 40 corners of the ranges, outside CI
# The corners come from scripts/sweep_corners.py, which writes sweep/sweep.toml.
SWEEP_JOBS ?= 3

sweep: build layout
	$(PYTHON) scripts/sweep_corners.py
	$(PYTHON) scripts/crossings.py sweep --revision $(REVISION) --jobs $(SWEEP_JOBS)

# sign-off of the rows at the crossings, outside CI
crossings-signoff: build layout
	$(SIGNOFF) run crossings/signoff.toml

# model records at one corner, outside CI
# The transistor thd and selftest benches run beside the model bench, one core each, and the
# short fullscale bench after the thd bench, so that the records name the runs of their
# transistor figures. A run whose rows miss (the pending full-scale rows) ends with status 1 and
# still holds its figures, so the runs go on and model_records.py fails on any figure missing.
CORNER ?= tt
RECORDS_JOBS ?= 3

records: build layout
	$(SIGNOFF) sim signoff/nepconveyorfilter.toml model --corner $(CORNER) -j 1 --out build/records/$(CORNER) & \
	model=$$!; \
	$(SIGNOFF) sim signoff/nepconveyorfilter.toml thd --corner $(CORNER) -j 1 --out build/records/thd_$(CORNER) & \
	thd=$$!; \
	$(SIGNOFF) sim signoff/nepconveyorfilter.toml selftest --corner $(CORNER) --at test_in_offset=0.1 -j 1 \
		--out build/records/selftest_$(CORNER) & \
	selftest=$$!; \
	wait $$thd; echo "records: thd run ended with status $$?"; \
	$(SIGNOFF) sim signoff/nepconveyorfilter.toml fullscale --corner $(CORNER) -j 1 \
		--out build/records/fullscale_$(CORNER); \
	echo "records: fullscale run ended with status $$?"; \
	wait $$model; echo "records: model run ended with status $$?"; \
	wait $$selftest; echo "records: selftest run ended with status $$?"
	$(PYTHON) scripts/model_records.py --run build/records/$(CORNER)/spec/model/$(CORNER) --corner $(CORNER) \
		--thd-run build/records/thd_$(CORNER) --fullscale-run build/records/fullscale_$(CORNER) \
		--selftest-run build/records/selftest_$(CORNER) \
		--revision $(REVISION) --jobs $(RECORDS_JOBS)
