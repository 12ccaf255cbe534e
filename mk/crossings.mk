# Row benches at the range crossings

.PHONY: crossings

# Run two at a time unless JOBS is given, because the Makefile's own default
# is every core
CROSSINGS_JOBS = $(if $(filter command line environment,$(origin JOBS)),$(JOBS),2)
CROSSINGS ?=

# Run row_bright and row_dim at each crossing through signoff, results in
# doc/crossings.rst. signoff builds nothing, so the layouts and the merged
# extractions come first.
crossings: netlists layout extracted
	tclsh scripts/crossings.tcl -jobs $(CROSSINGS_JOBS) $(CROSSINGS)
