# Tacmir d_cosim library

COSIM_DIR ?= build/cosim
COSIM_LIB ?= $(COSIM_DIR)/tacmir_cosim.so
COSIM_TOP ?= tacmir_cosim
COSIM_RTL ?= $(sort $(wildcard rtl/*.sv))
NGSPICE ?= ngspice
NGSPICE_SHIM ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)

# Take the power-up low on rst_n as a falling edge, so that the outputs show
# the calibration start state from time zero instead of from the first clock.
COSIM_VFLAGS ?= --x-initial-edge

COSIM_STAGE := $(COSIM_DIR)/vlnggen

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# The stock shim reads output bits with (1 << i), which drops every bit above
# 31 of the 44-bit output vector. Stage a copy with 64-bit masks in src/,
# which vlnggen finds first because sourcepath begins with the working folder.
# vlnggen names the library after a .v source; given only .sv files it writes
# a bare .so, which is renamed below.
$(COSIM_LIB): $(COSIM_RTL) mk/cosim.mk
	@echo "cosim: staging the d_cosim shim from $(NGSPICE_SHIM)"
	@test -f $(NGSPICE_SHIM)/verilator_shim.cpp || { echo "cosim: no verilator_shim.cpp under $(NGSPICE_SHIM)"; exit 1; }
	rm -rf $(COSIM_STAGE)
	mkdir -p $(COSIM_STAGE)/src
	cp -r $(NGSPICE_SHIM)/ngspice $(NGSPICE_SHIM)/verilator_main.cpp $(COSIM_STAGE)/src/
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SHIM)/verilator_shim.cpp > $(COSIM_STAGE)/src/verilator_shim.cpp
	@if grep -q '(1 << ' $(COSIM_STAGE)/src/verilator_shim.cpp; then echo "cosim: shim still has 32-bit masks"; exit 1; fi
	@echo "cosim: verilating $(COSIM_TOP) from $(words $(COSIM_RTL)) files"
	cd $(COSIM_STAGE) && $(NGSPICE) vlnggen -- $(COSIM_VFLAGS) --top-module $(COSIM_TOP) $(abspath $(COSIM_RTL)) < /dev/null > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	@test -f $(COSIM_STAGE)/.so || { tail -n 30 $(COSIM_STAGE)/vlnggen.log; echo "cosim: vlnggen built no library"; exit 1; }
	mv $(COSIM_STAGE)/.so $(COSIM_LIB)
	@echo "cosim: built $(COSIM_LIB)"

cosim-clean:
	rm -rf $(COSIM_DIR)
