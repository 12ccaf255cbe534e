# Slice and bias generator layouts, their LVS netlists and the slice picture

LAYOUT_BUILD := $(BUILD)/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_PROPS := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
PYTHON_EXE ?= python3

.PHONY: layout layout-check layout-png extracted

# Draw the slice and the bias generator in every build, since their sign-off reads the drawings
all: layout

layout: $(LAYOUT_BUILD)/slice8.gds $(LAYOUT_BUILD)/pixel_lvs.spice \
  $(LAYOUT_BUILD)/vfgen.gds $(LAYOUT_BUILD)/vfgen_lvs.spice

# Draw the slice with Magic and the kit's device generators
$(LAYOUT_BUILD)/slice8.gds: layout/slice8.tcl layout/route.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "magic: drawing slice8, log in $(LAYOUT_BUILD)/magic.log"
	@magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/slice8.tcl \
	  > $(LAYOUT_BUILD)/magic.log 2>&1 < /dev/null; \
	  if ! grep -q '^slice8: .* um2$$' $(LAYOUT_BUILD)/magic.log || ! test -s $@; then \
	    grep -B20 -A12 'Error' $(LAYOUT_BUILD)/magic.log | grep -v '^Diagnostic'; \
	    rm -f $@; echo "magic did not draw slice8"; exit 1; fi
	@grep '^layout:\|^pixel:\|^slice8:' $(LAYOUT_BUILD)/magic.log

# Write the pixel netlist for LVS without the estimated wire loads, which
# the drawn slice replaces with its own wiring
$(LAYOUT_BUILD)/pixel_lvs.spice: $(BUILD)/schematic/pixel.spice
	@mkdir -p $(@D)
	awk '/^[Cc]w[0-9]+ / { dropped++; next } { print } \
	  END { if (!dropped) { print "no wire loads found in $<" > "/dev/stderr"; exit 1 } }' $< > $@.tmp
	mv $@.tmp $@

# Draw the bias generator the same way
$(LAYOUT_BUILD)/vfgen.gds: layout/vfgen.tcl layout/route.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "magic: drawing vfgen, log in $(LAYOUT_BUILD)/vfgen.log"
	@magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/vfgen.tcl \
	  > $(LAYOUT_BUILD)/vfgen.log 2>&1 < /dev/null; \
	  if ! grep -q '^vfgen: .* um2$$' $(LAYOUT_BUILD)/vfgen.log || ! test -s $@; then \
	    grep -B20 -A12 'Error' $(LAYOUT_BUILD)/vfgen.log | grep -v '^Diagnostic'; \
	    rm -f $@; echo "magic did not draw vfgen"; exit 1; fi
	@grep '^layout:\|^vfgen:' $(LAYOUT_BUILD)/vfgen.log

# Write the bias generator netlist for LVS without its estimated wire loads
$(LAYOUT_BUILD)/vfgen_lvs.spice: $(BUILD)/schematic/vfgen.spice
	@mkdir -p $(@D)
	awk '/^[Cc]w[0-9]+ / { dropped++; next } { print } \
	  END { if (!dropped) { print "no wire loads found in $<" > "/dev/stderr"; exit 1 } }' $< > $@.tmp
	mv $@.tmp $@

# Merge the extracted slice and bias generator into one device a group
#
# Magic writes every finger and array unit as its own transistor, 936 in
# the slice against the 360 of its schematic. Units that share all
# four terminals and their size become one device with mult and m, as the
# schematic writes them, and every wiring capacitor stays.
EXTRACTED_BUILD := $(BUILD)/extracted
all: extracted
extracted: $(EXTRACTED_BUILD)/slice8_merged.spice $(EXTRACTED_BUILD)/vfgen_merged.spice

$(EXTRACTED_BUILD)/slice8.spice $(EXTRACTED_BUILD)/vfgen.spice &: $(LAYOUT_BUILD)/slice8.gds \
  $(LAYOUT_BUILD)/pixel_lvs.spice $(LAYOUT_BUILD)/vfgen.gds $(LAYOUT_BUILD)/vfgen_lvs.spice \
  spice/slice8.spice signoff/slice8.toml
	signoff extract signoff/slice8.toml slice8 vfgen

$(EXTRACTED_BUILD)/%_merged.spice: $(EXTRACTED_BUILD)/%.spice scripts/merge_units.tcl
	tclsh scripts/merge_units.tcl $< $@

# Run DRC, LVS and the extraction on the slice and the bias generator
layout-check: layout
	signoff run signoff/slice8.toml --only drc,lvs,pex

# Render the drawn slice for the user guide
layout-png: doc/slice8_layout.png

doc/slice8_layout.png: $(LAYOUT_BUILD)/slice8.gds
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; \
	  view = lay.LayoutView(); \
	  view.set_config("background-color", "#ffffff"); \
	  view.set_config("grid-visible", "false"); \
	  view.load_layout(sys.argv[1], True); \
	  view.load_layer_props(sys.argv[2]); \
	  view.max_hier(); view.zoom_fit(); \
	  view.save_image(sys.argv[3], 1800, 300)' $< $(LAYOUT_PROPS) $@
	@test -s $@ || { echo "klayout wrote no $@"; exit 1; }
