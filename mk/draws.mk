# Whole-IP bench on mismatch draws

.PHONY: system-draws

# Run four at a time unless JOBS is given, because each run takes about
# 2 GB and the Makefile's own default is every core
SYSTEM_DRAWS_JOBS = $(if $(filter command line environment,$(origin JOBS)),$(JOBS),4)

# Run the whole-IP bench on two draws at every corner through signoff,
# beside its runs without mismatch; the record is in doc/system_draws.rst
system-draws: netlists layout extracted logic
	signoff sim sweeps/draws.toml system -j $(SYSTEM_DRAWS_JOBS) --out $(BUILD)/system_draws
