# Tacmir Verilog-A model of the analog core

OPENVAF ?= openvaf
MODEL_DIR ?= build/model
MODEL_SOURCE := model/tacmir_core_model.va
MODEL_OSDI := $(MODEL_DIR)/tacmir_core_model.osdi

.PHONY: model model-clean

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_SOURCE) mk/model.mk
	@command -v $(OPENVAF) >/dev/null || { echo "model: $(OPENVAF) not found"; exit 1; }
	mkdir -p $(MODEL_DIR)
	$(OPENVAF) $(MODEL_SOURCE) -o $@
	@test -f $@ || { echo "model: $(OPENVAF) wrote no library"; exit 1; }

model-clean:
	rm -rf $(MODEL_DIR)

# Long records of the model outside CI: 100 mismatch samples of the model bench at tt, then a
# fine ramp and a long sine on each sample's model. The report is written even when samples fail.
JOBS ?= 3
MODEL_SAMPLES ?= 100
MODEL_LINEARITY_DIR ?= build/model_linearity

.PHONY: model-linearity

model-linearity: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples $(MODEL_SAMPLES) -j $(JOBS) --out $(MODEL_LINEARITY_DIR) \
		> $(MODEL_LINEARITY_DIR).log 2>&1; status=$$?; \
	tail -n 5 $(MODEL_LINEARITY_DIR).log; \
	$(PYTHON) -m tacmir.model_linearity --folder $(MODEL_LINEARITY_DIR) --expected $(MODEL_SAMPLES) --jobs $(JOBS) \
		--out doc/model_linearity.rst --command "make model-linearity" && exit $$status

# The same records at the two extreme corners, on fewer samples each
MODEL_CORNER_SAMPLES ?= 50
MODEL_CORNERS ?= ss_cold ff_hot

.PHONY: model-linearity-corners

model-linearity-corners: build
	status=0; for corner in $(MODEL_CORNERS); do \
		out=$(MODEL_LINEARITY_DIR)_$$corner; \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples $(MODEL_CORNER_SAMPLES) -j $(JOBS) --out $$out \
			> $$out.log 2>&1 || status=1; \
		tail -n 5 $$out.log; \
		$(PYTHON) -m tacmir.model_linearity --folder $$out --expected $(MODEL_CORNER_SAMPLES) --jobs $(JOBS) \
			--corner $$corner --out doc/model_linearity_$$corner.rst --command "make model-linearity-corners" || status=1; \
	done; exit $$status
