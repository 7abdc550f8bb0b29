PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := rgc_core div_mirror servo_ota shaper peak_detector injector level_shifter bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlists test signoff check typical clean
all: netlists sequencer

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	sed -i 's/^\*\*\(\.subckt\|\.ends\)/\1/' $@
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

include mk/sequencer.mk

# TESTS AND SIGN-OFF
deps:
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy scipy pytest

test: deps all
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

typical: deps all
	signoff sim signoff/easel.toml channel --corner tt_27C_3v3

clean:
	rm -rf build
