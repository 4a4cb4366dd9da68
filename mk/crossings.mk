# Corner crossings, hysteresis and settling, outside CI

JOBS ?= 3
CROSSINGS_DIR ?= build/crossings
CROSSINGS_CONFIG := $(CROSSINGS_DIR)/tacmir.toml
CROSSINGS_CORNERS := ss_hot,ff_hot_low,ff_cold_high,sf,fs,ss_cold_passives_low
SETTLING_CORNERS ?= tt,ss_cold,ss_hot
OVERDRIVE_CORNERS ?= tt,ss_cold,ff_hot
UNTRIMMED_CORNERS ?= tt,ss_cold,ff_hot
UNTRIMMED_SAMPLES ?= 100

.PHONY: crossings hysteresis settling overdrive untrimmed crossings-config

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

# Untrimmed thresholds over mismatch samples. A corner whose signoff sim fails does not stop
# the others, and the table counts and lists every failed or missing sample before the target fails.
untrimmed: build crossings-config
	@status=0; \
	for corner in $$(echo "$(UNTRIMMED_CORNERS)" | tr , " "); do \
		rm -rf $(CROSSINGS_DIR)/untrimmed/$$corner; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) untrimmed --corner $$corner --samples $(UNTRIMMED_SAMPLES) -j $(JOBS) \
			--out $(CROSSINGS_DIR)/untrimmed/$$corner || status=1; \
	done; \
	$(PYTHON) -m tacmir.untrimmed table --folder $(CROSSINGS_DIR)/untrimmed --corners $(UNTRIMMED_CORNERS) \
		--expected $(UNTRIMMED_SAMPLES) --out doc/untrimmed.rst --command "make untrimmed" || status=1; \
	exit $$status
