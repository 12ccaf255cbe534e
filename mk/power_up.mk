# Trim search after power-up

.PHONY: power-up

# Run eight at a time unless JOBS is given, because each run takes about 2 GB
POWER_UP_JOBS = $(if $(filter command line environment,$(origin JOBS)),$(JOBS),8)
POWER_UP_BENCHES := power_up_dim_at_reset power_up_dim_at_reset_fast power_up_dim_30ms \
  power_up_dim_60ms power_up_dim_100ms power_up_bright_at_reset power_up_bright_200ms

# Run the searches raised at each time after power-up through signoff; the
# record is in doc/power_up.rst
power-up: netlists layout extracted logic
	signoff sim sweeps/power_up.toml $(POWER_UP_BENCHES) -j $(POWER_UP_JOBS) --out $(BUILD)/power_up
