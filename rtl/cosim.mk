# vlnggen names its output after its first *.v argument, so the top goes in
# as a link dll_ctrl_cosim.v, and it exits 0 after a failed step, so the rule
# checks that the library was made. --x-initial-edge lets the asynchronous
# resets act at time 0. -DSYNTHESIS leaves the RTL's assertions out: with
# them the demo deck ran past 5 minutes instead of 7 s.

COSIM_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COSIM_DIR    := $(COSIM_ROOT)/build/cosim
COSIM_LIB    := $(COSIM_DIR)/dll_ctrl_cosim.so
COSIM_SRC    := $(sort $(wildcard $(COSIM_ROOT)/rtl/*.sv))
COSIM_REST   := $(filter-out %/dll_ctrl_cosim.sv,$(COSIM_SRC))
COSIM_VFLAGS := --top-module dll_ctrl_cosim --x-initial-edge -Wall -DSYNTHESIS

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SRC) $(COSIM_ROOT)/rtl/cosim.mk
	rm -rf $(COSIM_DIR)/work
	mkdir -p $(COSIM_DIR)/work
	ln -s $(COSIM_ROOT)/rtl/dll_ctrl_cosim.sv $(COSIM_DIR)/work/dll_ctrl_cosim.v
	cd $(COSIM_DIR)/work && ngspice vlnggen -- $(COSIM_VFLAGS) \
	  dll_ctrl_cosim.v $(COSIM_REST) > vlnggen.log 2>&1 || true
	@test -f $(COSIM_DIR)/work/dll_ctrl_cosim.so || \
	  { tail -30 $(COSIM_DIR)/work/vlnggen.log; \
	    echo "cosim: vlnggen made no library; see $(COSIM_DIR)/work/vlnggen.log"; \
	    exit 1; }
	mv $(COSIM_DIR)/work/dll_ctrl_cosim.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)
