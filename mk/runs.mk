# RUNS OUTSIDE CI
# Each writes its own folder under build/runs and prints its figures. Results are recorded in
# doc/design_notes.md by hand, failures too.
CROSSINGS := ff_85C_3v0_wcs ff_85C_3v0 fs_85C_3v0 ss_m40C_3v0_bcs ff_85C_3v6_wcs
CROSSING_BENCHES ?= headroom pd droop pd_drift gain inject rgc shaper servo

SELF_TRIGGER_CORNERS := tt_27C_3v3 ss_m40C_3v0 ff_85C_3v6
SELF_TRIGGER_OUT ?= build/runs/self_trigger_curves
SELF_TRIGGER_PLOTS ?= doc/plots

.PHONY: transistor-inl crossings self-trigger-curves self-trigger-runs discriminator-runs

transistor-inl: all
	signoff sim runs/transistor_inl.toml transistor_inl --corner tt_27C_3v3 --out build/runs/transistor_inl

crossings: all
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim runs/crossings.toml $$bench --corner $$corner --out build/runs/crossings/$$bench-$$corner \
	        | grep "^$$bench " || status=1; \
	done; done; exit $$status

# One corner at a time, so that no more than two decks run at once.
self-trigger-curves: all
	@for corner in $(SELF_TRIGGER_CORNERS); do \
	    signoff sim runs/self_trigger_curves.toml self_trigger_curves --corner $$corner \
	        --out $(SELF_TRIGGER_OUT)/$$corner || exit 1; \
	    cat $(SELF_TRIGGER_OUT)/$$corner/spec/self_trigger_curves/$$corner/self_trigger_curves.txt || exit 1; \
	done
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore matplotlib
	python3 scripts/datasheet_plots.py --self-trigger-curves $(SELF_TRIGGER_OUT) $(SELF_TRIGGER_PLOTS) \
	    --name "$(SELF_TRIGGER_OUT)"

# The self-triggered benches beyond CI's budget, side by side, one thread each: bench
# self_trigger at the corners besides tt, an event late in ARMED at ff, and an event after an
# overload at tt.
SELF_TRIGGER_RUNS := self_trigger:ss_m40C_3v0 self_trigger:ff_85C_3v6 self_trigger:sf_m40C_3v6 \
    self_trigger_late:ff_85C_3v6 self_trigger_overload:tt_27C_3v3

self-trigger-runs: all
	@mkdir -p build/runs/self_trigger
	@for run in $(SELF_TRIGGER_RUNS); do \
	    bench=$${run%%:*}; corner=$${run##*:}; \
	    signoff sim runs/self_trigger.toml $$bench --corner $$corner --out build/runs/self_trigger/$$bench-$$corner \
	        > build/runs/self_trigger/$$bench-$$corner.log 2>&1 & \
	done; wait
	@status=0; for run in $(SELF_TRIGGER_RUNS); do \
	    bench=$${run%%:*}; corner=$${run##*:}; \
	    grep "^$$bench $$corner: held_error_pct=" build/runs/self_trigger/$$bench-$$corner.log || \
	        { echo "$$bench $$corner: no figures (build/runs/self_trigger/$$bench-$$corner.log)"; status=1; }; \
	done; exit $$status

# The kickback bench at the corners besides tt, beyond the discriminator's CI budget.
KICKBACK_CORNERS := ss_m40C_3v0 ff_85C_3v6 sf_m40C_3v6

discriminator-runs: all
	@status=0; for corner in $(KICKBACK_CORNERS); do \
	    signoff sim signoff/easel.toml kickback --corner $$corner --out build/runs/kickback/$$corner \
	        | grep "^kickback $$corner: kickback_mv=" || status=1; \
	done; exit $$status
