# flowcal_adc build, benches and checks

CONFIG   := signoff/flowcal_adc.toml
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CORNER   ?= typ
MODE     ?= fast

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCHEMATICS))

.PHONY: all netlist cosim typ wake cal sndr test logic-test check check-core clean layout layout-png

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
include model/model.mk
include flow/flow.mk

# MDAC core layout (Magic), written to build/layout in one run
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_LEAVES := cap_array mdac_switches ota cmfb point_load
LAYOUT_CELLS := $(LAYOUT_LEAVES) mdac_core
LAYOUT_TCL   := $(wildcard layout/*.tcl)

layout: build/layout/done $(patsubst %,build/layout/lvs/%.spice,$(LAYOUT_LEAVES))

# The OTA reads its sizes from its netlist. Device cells are named by Magic's seeded
# generator, so stale ones are cleared first. Magic's GDS of the OTA then gets the
# resistor layers that Magic leaves out.
build/layout/done: $(LAYOUT_TCL) layout/res_layers.py build/spice/ota.spice build/spice/cmfb.spice
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds
	LAYOUT_OUT=$(@D) LAYOUT_CELLS="$(LAYOUT_CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) layout/mdac_core.tcl </dev/null
	for c in ota mdac_core; do $${PYTHON_EXE:-python3} layout/res_layers.py $(@D)/$$c.gds $(@D)/$$c.gds; done
	@touch $@

# Drawn leaves are matched without their estimated wire loads
build/layout/lvs/%.spice: build/spice/%.spice
	@mkdir -p $(@D)
	grep -v -i ' cparasitic ' $< > $@

# Pictures of the drawn leaves, committed under doc/
layout-png: layout
	for c in $(LAYOUT_CELLS); do PDK_ROOT=$(PDK_ROOT) $${PYTHON_EXE:-python3} layout/render.py build/layout/$$c.gds doc/layout_$$c.png 800; done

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

# Both configurations run side by side, the core's on two cores and the models configuration
# on all but one, so the core's runs finish while the longest whole-circuit run still goes.
# Each line of output names its configuration, and the pending list is printed after both.
check: test layout
	@status=0; rm -f build/check-models.status build/check-core.status; \
	{ signoff run $(CONFIG) -j $(MODELS_JOBS) 2>&1; echo $$? > build/check-models.status; } | sed -u 's/^/[models] /' & \
	{ signoff run $(CORE_CONFIG) -j $(CHECK_CORE_JOBS) 2>&1; echo $$? > build/check-core.status; } | sed -u 's/^/[core] /'; \
	wait; \
	for run in models core; do \
	  test "$$(cat build/check-$$run.status 2>/dev/null)" = 0 || { echo "check: $$run configuration failed"; status=1; }; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

NPROC := $(shell nproc)
CHECK_CORE_JOBS ?= 2
MODELS_JOBS ?= $(shell n=$$(( $(NPROC) - 1 )); [ $$n -ge 1 ] && echo $$n || echo 1)

# The drawn core's own configuration: DRC, LVS, extraction and its rows on the extracted core
CORE_CONFIG := signoff/mdac_core.toml
CORE_JOBS ?= 8
check-core: netlist layout
	signoff run $(CORE_CONFIG) -j $(CORE_JOBS)

clean:
	rm -rf build
