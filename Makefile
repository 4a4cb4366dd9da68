# Tacmir build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/tacmir.toml
BENCH ?= adc
CORNER ?= tt
BENCHES := adc trim drift delay stability noise

include mk/cosim.mk

.PHONY: all build test bench typical signoff clean

all: build

build: cosim

test: build
	$(PYTHON) -m pytest -v tests

# One bench at one corner, nominal devices, while designing
bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# Every bench at typical, nominal devices
typical: build
	@for bench in $(BENCHES); do \
		echo "typical: $$bench"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# The whole sign-off: every corner, the mismatch samples and the planted faults
signoff: build
	$(SIGNOFF) run $(CONFIG)

clean: cosim-clean
	rm -rf build/signoff
