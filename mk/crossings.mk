# Row benches at the range crossings

.PHONY: crossings

# Run two at a time unless JOBS is given, because the Makefile's own default
# is every core
CROSSINGS_JOBS = $(if $(filter command line environment,$(origin JOBS)),$(JOBS),2)
CROSSINGS ?=

# Run row_bright and row_dim at each crossing, results in doc/crossings.rst
crossings: netlists
	tclsh scripts/crossings.tcl -jobs $(CROSSINGS_JOBS) $(CROSSINGS)
