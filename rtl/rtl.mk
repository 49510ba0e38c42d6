# Logic build (cosim libraries, Icarus test)

RTL_SOURCES := rtl/flowcal_logic.sv rtl/flowcal_recip.sv
VLNGGEN     ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM_LIBS  := build/cosim/flowcal_conv.so build/cosim/flowcal_wake.so
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: cosim logic-test

cosim: $(COSIM_LIBS)

# Library parameters: transistor runs calibrate once, the wake build starts calibrated
build/cosim/flowcal_conv.so: COSIM_PARAMS := -GPASSES=1 -GDISCARD=0 -GAVERAGE=1
build/cosim/flowcal_wake.so: COSIM_PARAMS := -GPASSES=0 -GDISCARD=0 -GAVERAGE=1

# vlnggen names the library after the first .v file, so the wrapper is copied under that name
build/cosim/%.so: rtl/flowcal_cosim.sv $(RTL_SOURCES) rtl/rtl.mk
	@echo "cosim: building $@"
	@rm -rf build/cosim/$*
	@mkdir -p build/cosim/$*
	cp rtl/flowcal_cosim.sv build/cosim/$*/$*.v
	cd build/cosim/$* && ngspice -b $(VLNGGEN) -- -sv -Wno-fatal --top-module flowcal_cosim \
	  $(COSIM_PARAMS) $(abspath $(RTL_SOURCES)) $*.v > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
	@test -f build/cosim/$*/$*.so || { tail -30 build/cosim/$*/vlnggen.log; echo "cosim: $@ not built"; exit 1; }
	mv build/cosim/$*/$*.so $@

# Icarus testbench, one run per parameter set
LOGIC_CONFIGS := product transistor wake
logic_params_product    := -P flowcal_logic_tb.PASSES=3 -P flowcal_logic_tb.DISCARD=32 -P flowcal_logic_tb.AVERAGE=32
logic_params_transistor := -P flowcal_logic_tb.PASSES=1 -P flowcal_logic_tb.DISCARD=0 -P flowcal_logic_tb.AVERAGE=1
logic_params_wake       := -P flowcal_logic_tb.PASSES=0 -P flowcal_logic_tb.DISCARD=0 -P flowcal_logic_tb.AVERAGE=1

build/dv/%.vvp: dv/flowcal_logic_tb.sv $(RTL_SOURCES) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array \
	  $(logic_params_$*) -o $@ dv/flowcal_logic_tb.sv $(RTL_SOURCES)

logic-test: $(patsubst %,build/dv/%.vvp,$(LOGIC_CONFIGS))
	@status=0; \
	for config in $(LOGIC_CONFIGS); do \
	  echo "logic-test: $$config"; \
	  $(VVP) -n build/dv/$$config.vvp | tee build/dv/$$config.log || status=1; \
	  grep -q '^PASS: ' build/dv/$$config.log || status=1; \
	done; \
	if [ $$status -ne 0 ]; then echo "logic-test: FAIL"; exit 1; fi; \
	echo "logic-test: PASS"
