# Records of the row model

.PHONY: model-profiles model-mismatch model-search model-scenes

MODEL_BUILD := $(BUILD)/model
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_SAMPLES := 50
MODEL_DRAWS := 1000

# Inputs of the transistor runs, since signoff builds nothing itself
MODEL_CELLS := $(NETLISTS) $(LAYOUT_BUILD)/slice8.gds $(LAYOUT_BUILD)/vfgen.gds \
  $(EXTRACTED_BUILD)/slice8_merged.spice $(EXTRACTED_BUILD)/vfgen_merged.spice \
  signoff/akeril.toml scripts/rowbench.tcl scripts/model_profile.tcl

# Run the block simulations that set the model's parameters at each corner
model-profiles: $(MODEL_CORNERS:%=$(MODEL_BUILD)/profile/%.out)

$(MODEL_BUILD)/profile/%.out: $(MODEL_CELLS) model/akeril_pixel.va model/row50_model.spice
	@mkdir -p $(@D)
	signoff sim signoff/akeril.toml model_profile -j 1 --corner $* --out $(MODEL_BUILD)/profile/$* > $@.tmp 2>&1 \
	  || { cat $@.tmp; exit 1; }
	@cat $@.tmp
	@mv $@.tmp $@

# Run the lone pixels with the kit's mismatch at each corner
model-mismatch: $(MODEL_CORNERS:%=$(MODEL_BUILD)/mismatch/%.out)

$(MODEL_BUILD)/mismatch/%.out: $(MODEL_CELLS) sweeps/model.toml scripts/model_mismatch.tcl
	@mkdir -p $(@D)
	signoff sim sweeps/model.toml model_mismatch -j 1 --corner $* --samples $(MODEL_SAMPLES) \
	  --out $(MODEL_BUILD)/mismatch/$* > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@cat $@.tmp
	@mv $@.tmp $@

# Search the trim on the model over mismatch draws, record in doc/model_records.rst
model-search: model-profiles model-mismatch
	tclsh scripts/model_search.tcl -draws $(MODEL_DRAWS) -samples $(MODEL_SAMPLES) \
	  -profiles $(MODEL_BUILD)/profile -mismatch $(MODEL_BUILD)/mismatch -out $(MODEL_BUILD)/search

# Show bars and gaps of every width and place on the model at its nominal code
model-scenes: model-profiles
	tclsh scripts/model_scenes.tcl -profiles $(MODEL_BUILD)/profile -out $(MODEL_BUILD)/scenes
