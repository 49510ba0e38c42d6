# Logic build (cosim libraries, Icarus test)

RTL_SOURCES := rtl/flowcal_logic.sv rtl/flowcal_recip.sv
VLNGGEN     ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM_LIBS  := build/cosim/flowcal_conv.so build/cosim/flowcal_wake.so
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: cosim logic-test logic-bench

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

# Icarus bench, one run per parameter set, and the reset test. The product set runs as the
# configuration's logic bench (logic-bench), so make test runs the other two.
LOGIC_CONFIGS := transistor wake
logic_params_product    := -P flowcal_logic_tb.PASSES=3 -P flowcal_logic_tb.DISCARD=32 -P flowcal_logic_tb.AVERAGE=32
logic_params_transistor := -P flowcal_logic_tb.PASSES=1 -P flowcal_logic_tb.DISCARD=0 -P flowcal_logic_tb.AVERAGE=1
logic_params_wake       := -P flowcal_logic_tb.PASSES=0 -P flowcal_logic_tb.DISCARD=0 -P flowcal_logic_tb.AVERAGE=1
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array
LOGIC_BENCH_SOURCES := dv/flowcal_logic_tb.sv model/flowcal_stage.sv $(RTL_SOURCES)
RESET_TEST_SOURCES  := dv/flowcal_reset_tb.sv $(RTL_SOURCES)

build/dv/%.vvp: $(LOGIC_BENCH_SOURCES) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) $(logic_params_$*) -o $@ $(LOGIC_BENCH_SOURCES)

build/dv/reset.vvp: $(RESET_TEST_SOURCES) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -o $@ $(RESET_TEST_SOURCES)

logic-test: $(patsubst %,build/dv/%.vvp,$(LOGIC_CONFIGS)) build/dv/reset.vvp
	@status=0; \
	for config in $(LOGIC_CONFIGS); do \
	  echo "logic-test: $$config"; \
	  $(VVP) -n build/dv/$$config.vvp | tee build/dv/$$config.log || status=1; \
	  grep -q '^failures = 0$$' build/dv/$$config.log || status=1; \
	done; \
	echo "logic-test: reset"; \
	$(VVP) -n build/dv/reset.vvp | tee build/dv/reset.log || status=1; \
	grep -q '^unknown_outputs = 0$$' build/dv/reset.log || status=1; \
	if [ $$status -ne 0 ]; then echo "logic-test: FAIL"; exit 1; fi; \
	echo "logic-test: PASS"

# The configuration's logic bench: the product bench and the reset test, built and run in
# LOGIC_OUT. A run that ends early prints no figure and fails the make.
LOGIC_OUT ?= build/dv/bench

logic-bench:
	@mkdir -p $(LOGIC_OUT)
	$(IVERILOG) $(IVERILOG_FLAGS) $(logic_params_product) -o $(LOGIC_OUT)/product.vvp $(LOGIC_BENCH_SOURCES)
	$(IVERILOG) $(IVERILOG_FLAGS) -o $(LOGIC_OUT)/reset.vvp $(RESET_TEST_SOURCES)
	$(VVP) -n $(LOGIC_OUT)/product.vvp
	$(VVP) -n $(LOGIC_OUT)/reset.vvp
