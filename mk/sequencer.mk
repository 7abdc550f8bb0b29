SEQUENCER_BUILD   := build/sequencer
SEQUENCER_CELLDIR  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_LIBERTY  = $(SEQUENCER_CELLDIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_CELLS    = $(SEQUENCER_CELLDIR)/spice/sg13g2_stdcell.spice
SEQUENCER_PORTS   := clk,rst_n,test,start,pd_reset_ext,pd_reset,pd_hold,inj_fire,ready,self_trig,hit,hit_seen

.PHONY: sequencer test-rtl

sequencer: $(SEQUENCER_BUILD)/tm_sequencer.spice $(SEQUENCER_BUILD)/sg13g2_stdcell.spice

test-rtl:
	tests/rtl/run_tb.sh

# Neither Yosys scripts nor ngspice decks expand $(PDK_ROOT), so the Liberty
# file and the cells' SPICE are linked into the build directory.
$(SEQUENCER_BUILD)/sg13g2_stdcell_typ_1p20V_25C.lib:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(SEQUENCER_LIBERTY)" || { echo "missing $(SEQUENCER_LIBERTY)" >&2; exit 1; }
	mkdir -p $(@D)
	ln -sf $(SEQUENCER_LIBERTY) $@

$(SEQUENCER_BUILD)/sg13g2_stdcell.spice:
	@test -f "$(SEQUENCER_CELLS)" || { echo "missing $(SEQUENCER_CELLS)" >&2; exit 1; }
	mkdir -p $(@D)
	ln -sf $(SEQUENCER_CELLS) $@

$(SEQUENCER_BUILD)/tm_sequencer.json: rtl/tm_sequencer.sv scripts/synth_sequencer.ys $(SEQUENCER_BUILD)/sg13g2_stdcell_typ_1p20V_25C.lib
	yosys -q -l $(SEQUENCER_BUILD)/synth.log -s scripts/synth_sequencer.ys

# The 5 fF on every node inside the cells is a simulation aid, not a parasitic
# estimate: without it ngspice stops with "timestep too small" when the cells
# switch at -40 C (doc/design_notes.md). It slows the gates and touches no
# analog node.
$(SEQUENCER_BUILD)/tm_sequencer.spice: $(SEQUENCER_BUILD)/tm_sequencer.json scripts/spice_netlist.py mk/sequencer.mk
	python3 scripts/spice_netlist.py $< --cells $(SEQUENCER_CELLS) --top tm_sequencer \
	    --ports $(SEQUENCER_PORTS) --power vdd_logic --ground vss --inner-cap 5f \
	    --target sequencer -o $@
