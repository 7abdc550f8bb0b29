PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := rgc_core div_mirror servo_ota shaper peak_detector injector level_shifter bias discriminator
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlists test signoff check typical clean
all: netlists sequencer layouts

# NETLISTS
netlists: $(NETLISTS)

# xschem keeps its settings under $HOME/.xschem, so it gets a home inside build/ and an
# empty or read-only HOME never makes it write outside the project.
XSCHEM_HOME := $(CURDIR)/build/xschem-home

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	sed -i 's/^\*\*\(\.subckt\|\.ends\)/\1/' $@
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

include $(sort $(wildcard mk/*.mk))

# TESTS AND SIGN-OFF
deps:
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy scipy pytest

test: deps all
	python3 -m pytest -q tests

# The configurations run side by side, the drawn blocks' at a lower priority. The
# whole-channel transients of easel.toml are the critical path, and signoff starts
# runs in the order of the rows, which puts them after about 75 shorter runs. With
# as many workers as easel.toml has runs (about 100), every run starts at once and
# the channel transients share the cores from the start; easel.toml runs its command
# benches at a lower priority than its decks. Each log is printed whole when all
# have ended.
SIGNOFF_WORKERS := 100

signoff: all
	@mkdir -p build/signoff-logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    case $$config in signoff/easel.toml) options="-j $(SIGNOFF_WORKERS)"; priority=0 ;; *) options=""; priority=10 ;; esac; \
	    nice -n $$priority signoff run $$options $$config > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

check: test signoff

typical: deps all
	@echo "make typical: one whole-channel transient at tt_27C_3v3 (the channel bench, 72.5 us with"
	@echo "the sequencer as transistors); it takes 10 to 20 minutes on one core, depending on the"
	@echo "machine's load, and prints its figures at the end."
	signoff sim signoff/easel.toml channel --corner tt_27C_3v3

clean:
	rm -rf build
