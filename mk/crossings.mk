# Corner crossings, hysteresis and settling, outside CI

JOBS ?= 3
CROSSINGS_DIR ?= build/crossings
CROSSINGS_CONFIG := $(CROSSINGS_DIR)/tacmir.toml
CROSSINGS_CORNERS := ss_hot,ff_hot_low,ff_cold_high,sf,fs,ss_cold_passives_low
SETTLING_CORNERS ?= tt,ss_cold,ss_hot
OVERDRIVE_CORNERS ?= tt,ss_cold,ff_hot

.PHONY: crossings hysteresis settling overdrive crossings-config

crossings-config:
	$(PYTHON) -m tacmir.crossings config $(CROSSINGS_CONFIG)

# Block benches and hysteresis at each crossing, hysteresis at typical, delay at ss_cold to compare
crossings: build crossings-config
	$(PYTHON) -m tacmir.crossings run --config $(CROSSINGS_CONFIG) --folder $(CROSSINGS_DIR)/runs \
		--corners $(CROSSINGS_CORNERS) --benches adc,delay,hysteresis,trim,stability --extra tt.hysteresis,ss_cold.delay --jobs $(JOBS)
	$(PYTHON) -m tacmir.crossings report --folder $(CROSSINGS_DIR)/runs --out doc/crossings.rst \
		--command "make crossings"

# The hysteresis sweep alone, at typical and each crossing
hysteresis: crossings-config
	$(PYTHON) -m tacmir.crossings run --config $(CROSSINGS_CONFIG) --folder $(CROSSINGS_DIR)/hysteresis \
		--corners tt,$(CROSSINGS_CORNERS) --benches hysteresis --jobs $(JOBS)
	$(PYTHON) -m tacmir.crossings hysteresis --folder $(CROSSINGS_DIR)/hysteresis --corners tt,$(CROSSINGS_CORNERS)

# Full-scale step time against column capacitance
settling: crossings-config
	$(PYTHON) -m tacmir.crossings run --config $(CROSSINGS_CONFIG) --folder $(CROSSINGS_DIR)/settling \
		--corners $(SETTLING_CORNERS) --benches settling --jobs $(JOBS)
	$(PYTHON) -m tacmir.settling table --folder $(CROSSINGS_DIR)/settling --corners $(SETTLING_CORNERS) \
		--out doc/settling.rst --command "make settling"

# Comparator delay against overdrive
overdrive: crossings-config
	$(PYTHON) -m tacmir.crossings run --config $(CROSSINGS_CONFIG) --folder $(CROSSINGS_DIR)/overdrive \
		--corners $(OVERDRIVE_CORNERS) --benches overdrive --jobs $(JOBS)
	$(PYTHON) -m tacmir.overdrive table --folder $(CROSSINGS_DIR)/overdrive --corners $(OVERDRIVE_CORNERS) \
		--out doc/overdrive.rst --command "make overdrive"
