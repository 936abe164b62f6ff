# ORFS drop-in: ORFS's own gcd (its Verilog, SDC and settings, where they lie in
# $(FLOW_HOME)/designs) with the sky130_ar_sc_hd views added through the platform's
# ADDITIONAL_* hooks.  Run by block/orfs/orfs.mk (make orfs-synth, orfs-floorplan, orfs).
#   ARLUNE_LEF, ARLUNE_LIB  our LEF and tt Liberty (default the committed views/)
#   ARLUNE_GDS  our GDS (default build/views/sky130_ar_sc_hd.gds, from `make gds`);
#               only the final (GDS) step reads it.
ARLUNE_ORFS_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ARLUNE_ROOT     := $(abspath $(ARLUNE_ORFS_DIR)/../..)
ARLUNE_LEF      ?= $(ARLUNE_ROOT)/views/lef/sky130_ar_sc_hd.lef
ARLUNE_LIB      ?= $(ARLUNE_ROOT)/views/lib/sky130_ar_sc_hd__tt_025C_1v80.lib
ARLUNE_GDS      ?= $(ARLUNE_ROOT)/build/views/sky130_ar_sc_hd.gds

include $(FLOW_HOME)/designs/sky130hd/gcd/config.mk

export ADDITIONAL_LEFS += $(ARLUNE_LEF)
export ADDITIONAL_LIBS += $(ARLUNE_LIB)
export ADDITIONAL_GDS  += $(ARLUNE_GDS)

# The kit's inverters are don't-use, so every inverter synthesis, the resizer or
# CTS puts down is one of ours.
export DONT_USE_CELLS += sky130_fd_sc_hd__inv_* sky130_fd_sc_hd__clkinv_* sky130_fd_sc_hd__clkinvlp_* \
                          sky130_fd_sc_hd__bufinv_*
