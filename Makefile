# Akeril build and test

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/schematic/%.spice,$(SCHEMATICS))

.PHONY: all netlists test signoff system cases clean
all: netlists logic

# Netlist each leaf cell as a subcircuit
netlists: $(NETLISTS)

$(BUILD)/schematic/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

-include mk/*.mk

# Tcl unit tests, then the whole sign-off of every configuration in signoff/
JOBS ?= $(shell nproc)
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	tclsh tests/all.tcl
	$(MAKE) stim-short
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; \
	  for config in $(CONFIGURATIONS); do \
	    signoff run -j $(JOBS) $$config || status=1; \
	  done; \
	  exit $$status

# Whole IP at the typical corner, with its edge maps and pulse figures
system: all
	signoff sim signoff/akeril.toml system --corner tt

# Design-review cases at the three corners, results in build/cases
CASES := pixel_mirror pixel_trip pixel_leak pixel_ratio trim_leak
cases: $(CASES)
$(CASES): netlists
	tclsh scripts/case.tcl $@
.PHONY: $(CASES)

# Threshold codes and lambda of the bar in both ranges at the three corners
pixel_window: netlists
	tclsh scripts/window.tcl
.PHONY: pixel_window

# Release time of a dim pixel against its distance below the code, beside the settle
pixel_release: netlists
	tclsh scripts/release.tcl
.PHONY: pixel_release

clean:
	rm -rf $(BUILD)
