# rtl/cosim.mk: the logic as a d_cosim shared library for ngspice, built by
# ngspice's own script (ngspice vlnggen: Verilator, then g++ --shared).
# Included by the project's Makefile; also runs alone from the project's
# root:  make -f rtl/cosim.mk cosim
#
# Output: build/cosim/dll_ctrl_cosim.so (the build folder is ignored by git).
# It is rebuilt when any rtl/*.sv or this file changes. vlnggen names its
# output after its first *.v argument (with none it writes a file named
# ".so"), so the top is given as a link dll_ctrl_cosim.v to
# rtl/dll_ctrl_cosim.sv (Verilator reads *.v as SystemVerilog by default).
# vlnggen ends with status 0 even when a step fails, so the rule checks that
# the library was made.
# Compiler flags are Verilator's own (-Os) and vlnggen's -fpic: no
# -march=native.
#
# --x-initial-edge: the first evaluation sees rst_n going from X to 0, so the
# asynchronous resets act at time 0 in the cosimulation as on silicon.

COSIM_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COSIM_DIR    := $(COSIM_ROOT)/build/cosim
COSIM_LIB    := $(COSIM_DIR)/dll_ctrl_cosim.so
COSIM_SRC    := $(sort $(wildcard $(COSIM_ROOT)/rtl/*.sv))
COSIM_REST   := $(filter-out %/dll_ctrl_cosim.sv,$(COSIM_SRC))
COSIM_VFLAGS := --top-module dll_ctrl_cosim --x-initial-edge -Wall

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
