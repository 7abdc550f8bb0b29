# RUNS OUTSIDE CI
# Each writes its own folder under build/runs and prints its figures. Results are recorded in
# doc/design_notes.md by hand, failures too.
CROSSINGS := ff_85C_3v0_wcs ff_85C_3v0 fs_85C_3v0 ss_m40C_3v0_bcs ff_85C_3v6_wcs
CROSSING_BENCHES ?= headroom pd droop pd_drift gain inject rgc shaper servo

.PHONY: transistor-inl crossings

transistor-inl: all
	signoff sim runs/transistor_inl.toml transistor_inl --corner tt_27C_3v3 --out build/runs/transistor_inl

crossings: all
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim runs/crossings.toml $$bench --corner $$corner --out build/runs/crossings/$$bench-$$corner \
	        | grep "^$$bench " || status=1; \
	done; done; exit $$status
