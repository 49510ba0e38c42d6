# flowcal_adc build, benches and checks

CONFIG   := signoff/flowcal_adc.toml
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CORNER   ?= typ
MODE     ?= fast

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCHEMATICS))

.PHONY: all netlist cosim typ wake cal sndr test logic-test check clean

all: netlist cosim

# Leaf netlists
netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt' $@ || { echo "netlist of $< has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $< has missing symbols"; rm -f $@; exit 1; }

include rtl/rtl.mk

# Main jobs
typ: all
	signoff sim $(CONFIG) convert --corner typ
	@cat build/signoff/flowcal_adc.sim.convert/spec/convert/typ/post.log

wake: all
	@test "$(MODE)" = fast || { echo "wake: only MODE=fast is benched"; exit 1; }
	signoff sim $(CONFIG) wake --corner $(CORNER)
	@cat build/signoff/flowcal_adc.sim.wake/spec/wake/$(CORNER)/post.log

# Tests and sign-off
test: all logic-test
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
