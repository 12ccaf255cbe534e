# Stimulator project benches

.PHONY: stim-short

# Check the SHORT discharge at every corner, as no row runs its bench
stim-short: netlists
	tclsh scripts/stim_short.tcl
