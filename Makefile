# Tacmir build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/tacmir.toml
BENCH ?= adc
CORNER ?= tt
BENCHES := adc adc300 trim drift delay stability noise model logic flow
TYPICAL_JOBS ?= $(shell nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SLICE_GDS := build/gds/slice.gds

include mk/cosim.mk
include mk/model.mk
include mk/crossings.mk
include mk/datasheet.mk
include mk/logic.mk
include mk/flow.mk

.PHONY: all build test bench typical signoff clean

all: build

build: cosim layout model

test: build
	$(PYTHON) -m pytest -v tests

# One bench at one corner, nominal devices, while designing
bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# Every bench at typical, nominal devices, in one run that shares the cores
typical: build
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(TYPICAL_JOBS)

# The whole sign-off: every corner, the mismatch samples and the planted faults
signoff: build
	$(SIGNOFF) run $(CONFIG)

clean: cosim-clean logic-clean model-clean
	rm -rf build/signoff build/gds

# Comparator slice layout, drawn from the netlists in ip/
.PHONY: layout
layout: $(SLICE_GDS)

$(SLICE_GDS): layout/slice.py layout/slice_netlist.py ip/slice.spice ip/trim_dac.spice ip/fvf_comparator.spice
	$(KLAYOUT_PYTHON) layout/slice.py

# Picture of the slice for the README and datasheet, committed
.PHONY: layout-picture
layout-picture: $(SLICE_GDS)
	QT_QPA_PLATFORM=offscreen klayout -zz -r layout/slice_picture.py
