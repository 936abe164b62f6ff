# ORFS drop-in: ORFS's gcd on the sky130hd platform with our views added (block/orfs/config.mk).
# Included by the top Makefile (SHELL bash, pipefail).
#   make orfs-synth       ORFS synth (Yosys reads our Liberty; the kit's inverters are don't-use)
#   make orfs-floorplan   + floorplan (OpenROAD reads our LEF and Liberty; the resizer runs)
#   make orfs             the whole flow to 6_final.gds (reads our GDS: `make gds` first)
#   make orfs-check       gate on the logs and netlist of what ran: no warning names our
#                         views or cells, our cells are in the netlist, no kit inverter is
#   make orfs-clean
# ORFS_WORK (default build/orfs) holds everything ORFS writes; ORFS_CORES (default the
# block's BLOCK_THREADS, up to 4 of the machine's cores, else 2) is ORFS's NUM_CORES; ORFS_LEF, ORFS_LIB, ORFS_GDS our views (default
# the committed LEF and tt Liberty, and `make gds`'s GDS, read by the final step).
# Standalone: make -f block/orfs/orfs.mk SHELL=bash .SHELLFLAGS='-eu -o pipefail -c' TARGET

ORFS_MK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT        ?= $(abspath $(ORFS_MK_DIR)/../..)
BUILD       ?= $(ROOT)/build
FLOW_HOME   ?= /opt/orfs/flow
ORFS_WORK   ?= $(abspath $(BUILD))/orfs
ORFS_CORES  ?= $(or $(BLOCK_THREADS),2)
ORFS_LEF    ?= $(abspath $(ROOT))/views/lef/sky130_ar_sc_hd.lef
ORFS_LIB    ?= $(abspath $(ROOT))/views/lib/sky130_ar_sc_hd__tt_025C_1v80.lib
ORFS_GDS    ?= $(abspath $(BUILD))/views/sky130_ar_sc_hd.gds
ORFS_CHECK   = tclsh $(ORFS_MK_DIR)/check.tcl

# $(call orfs_run,ORFS-TARGET): ORFS's Makefile in ORFS_WORK; its output also goes to make-TARGET.log
orfs_run = mkdir -p $(ORFS_WORK) && cd $(ORFS_WORK) && \
  $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(ORFS_MK_DIR)/config.mk \
    WORK_HOME=$(ORFS_WORK) NUM_CORES=$(ORFS_CORES) \
    ARLUNE_LEF=$(ORFS_LEF) ARLUNE_LIB=$(ORFS_LIB) ARLUNE_GDS=$(ORFS_GDS) $(1) 2>&1 | tee $(ORFS_WORK)/make-$(1).log

.PHONY: orfs orfs-synth orfs-floorplan orfs-check orfs-clean

orfs-synth:
	$(call orfs_run,synth)

orfs-floorplan:
	$(call orfs_run,floorplan)

orfs:
	@test -s $(ORFS_GDS) || { echo "orfs: no GDS $(ORFS_GDS) (make gds writes it)" >&2; exit 1; }
	$(call orfs_run,finish)

# the last database of the run: 6_final.odb after `make orfs`, 2_floorplan.odb after orfs-floorplan
orfs_odb = $(lastword $(sort $(wildcard $(ORFS_WORK)/results/sky130hd/gcd/base/[0-9]_*.odb)))

orfs-check:
	@test -n "$(orfs_odb)" || { echo "orfs-check: no ORFS database under $(ORFS_WORK) (make orfs-synth first)" >&2; exit 1; }
	@test -n "$(wildcard $(ORFS_WORK)/logs/sky130hd/gcd/base/*.log)" || { echo "orfs-check: no ORFS log under $(ORFS_WORK)" >&2; exit 1; }
	cd $(ORFS_WORK) && $(MAKE) -s --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(ORFS_MK_DIR)/config.mk \
	  WORK_HOME=$(ORFS_WORK) print-DONT_USE_CELLS > $(ORFS_WORK)/dont_use.txt
	ORFS_ODB=$(orfs_odb) openroad -no_init -no_splash -exit $(ORFS_MK_DIR)/masters.tcl 2>&1 | grep '^MASTER' > $(ORFS_WORK)/masters.txt
	$(ORFS_CHECK) -masters $(ORFS_WORK)/masters.txt -dontuse $(ORFS_WORK)/dont_use.txt \
	  $(wildcard $(ORFS_WORK)/logs/sky130hd/gcd/base/*.log $(ORFS_WORK)/make-*.log) > $(ORFS_WORK)/check.txt; \
	  grep -v '^ORFS_MSG other' $(ORFS_WORK)/check.txt; grep -qx 'ORFS_FAIL 0' $(ORFS_WORK)/check.txt

orfs-clean:
	rm -rf $(ORFS_WORK)
