# Datasheet plots

DATASHEET_BUILD := $(BUILD)/datasheet
DATASHEET_PLOTS := doc/plots
DATASHEET_CORNER := tt
# Supply of that corner, whose half is the EDGE level
DATASHEET_VDD := 1.8
GNUPLOT ?= gnuplot

# Run the DAC on two draws and plot the first (seed 1), because signoff
# sim takes no fewer than two samples
DATASHEET_RUN_dac_linearity := --samples 2 -j 2

.PHONY: datasheet-plots datasheet-runs

datasheet-plots: $(DATASHEET_PLOTS)/edge_maps.png $(DATASHEET_PLOTS)/stim_pulse.png \
  $(DATASHEET_PLOTS)/dac_linearity.png $(DATASHEET_PLOTS)/model_profile.png

datasheet-runs: $(DATASHEET_BUILD)/system/commit $(DATASHEET_BUILD)/stim_pulse/commit \
  $(DATASHEET_BUILD)/dac_linearity/commit $(DATASHEET_BUILD)/model_profile/commit

# Run one bench at the typical corner and note the commit it started on
#
# A run is kept until build/datasheet is removed, because the system bench
# takes 8 to 12 CPU minutes. The build is order-only for the same reason.
$(DATASHEET_BUILD)/%/commit: | netlists layout extracted logic
	@mkdir -p $(DATASHEET_BUILD)
	git describe --always --dirty --abbrev=7 > $(DATASHEET_BUILD)/$*.commit
	@echo "datasheet: running $* at $(DATASHEET_CORNER), log in $(DATASHEET_BUILD)/$*.txt"
	signoff sim signoff/akeril.toml $* --corner $(DATASHEET_CORNER) --out $(@D) \
	  $(or $(DATASHEET_RUN_$*),-j 1) > $(DATASHEET_BUILD)/$*.txt 2>&1 \
	  || { tail -20 $(DATASHEET_BUILD)/$*.txt; exit 1; }
	mv $(DATASHEET_BUILD)/$*.commit $@

# Label each plot with the command and commit of its run
datasheet_label = signoff sim $(1) --corner $(DATASHEET_CORNER), commit $$(cat $(DATASHEET_BUILD)/$(1)/commit)

# Edge maps of both ranges from the whole-IP bench
#
# Stop unless the run used the extracted slices, which the datasheet states
# under the plot.
DATASHEET_SYSTEM := $(DATASHEET_BUILD)/system/spec/system/$(DATASHEET_CORNER)

$(DATASHEET_PLOTS)/edge_maps.png: $(DATASHEET_BUILD)/system/commit scripts/plotdata.tcl \
  scripts/plots/edge_maps.gp
	@mkdir -p $(@D)
	grep -q '^slices: extracted' $(DATASHEET_SYSTEM)/command.log \
	  || { echo "datasheet: the system run did not use the extracted slices"; exit 1; }
	tclsh scripts/plotdata.tcl edges $(DATASHEET_SYSTEM)/bright_pattern.edges.txt \
	  $(DATASHEET_SYSTEM)/dim_pattern.edges.txt $(DATASHEET_VDD) $(DATASHEET_BUILD)/edge_maps.dat
	$(GNUPLOT) -e "data='$(DATASHEET_BUILD)/edge_maps.dat'; settings='$(DATASHEET_BUILD)/edge_maps.dat.gp'" \
	  -e "run='$(call datasheet_label,system)'; output='$@'" scripts/plots/edge_maps.gp \
	  || { rm -f $@; exit 1; }
	@test -s $@ || { echo "gnuplot wrote no $@"; exit 1; }

# Electrode current of one pulse pair
$(DATASHEET_PLOTS)/stim_pulse.png: $(DATASHEET_BUILD)/stim_pulse/commit scripts/plotdata.tcl \
  scripts/plots/stim_pulse.gp
	@mkdir -p $(@D)
	tclsh scripts/plotdata.tcl pulse \
	  $(DATASHEET_BUILD)/stim_pulse/spec/stim_pulse/$(DATASHEET_CORNER)/stim_pulse.dat \
	  $(DATASHEET_BUILD)/stim_pulse.dat
	$(GNUPLOT) -e "data='$(DATASHEET_BUILD)/stim_pulse.dat'" \
	  -e "run='$(call datasheet_label,stim_pulse)'; output='$@'" scripts/plots/stim_pulse.gp \
	  || { rm -f $@; exit 1; }
	@test -s $@ || { echo "gnuplot wrote no $@"; exit 1; }

# DAC transfer, DNL and INL of draw 1
$(DATASHEET_PLOTS)/dac_linearity.png: $(DATASHEET_BUILD)/dac_linearity/commit scripts/plotdata.tcl \
  scripts/stim.tcl scripts/plots/dac_linearity.gp
	@mkdir -p $(@D)
	tclsh scripts/plotdata.tcl dac \
	  $(DATASHEET_BUILD)/dac_linearity/spec/dac_linearity/$(DATASHEET_CORNER)_sample_1/dac_linearity.dat \
	  $(DATASHEET_BUILD)/dac_linearity.dat
	$(GNUPLOT) -e "data='$(DATASHEET_BUILD)/dac_linearity.dat'" \
	  -e "run='$(call datasheet_label,dac_linearity) (draw 1)'; output='$@'" \
	  scripts/plots/dac_linearity.gp \
	  || { rm -f $@; exit 1; }
	@test -s $@ || { echo "gnuplot wrote no $@"; exit 1; }

# Bright smoothing-node profile, transistors against the row model
$(DATASHEET_PLOTS)/model_profile.png: $(DATASHEET_BUILD)/model_profile/commit scripts/plotdata.tcl \
  scripts/plots/model_profile.gp
	@mkdir -p $(@D)
	tclsh scripts/plotdata.tcl profile \
	  $(DATASHEET_BUILD)/model_profile/spec/model_profile/$(DATASHEET_CORNER)/command.log \
	  $(DATASHEET_BUILD)/model_profile.dat
	$(GNUPLOT) -e "data='$(DATASHEET_BUILD)/model_profile.dat'" \
	  -e "run='$(call datasheet_label,model_profile)'; output='$@'" scripts/plots/model_profile.gp \
	  || { rm -f $@; exit 1; }
	@test -s $@ || { echo "gnuplot wrote no $@"; exit 1; }
