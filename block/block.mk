# Arlune block (block engineer): OpenROAD place & route of our cells (every cell of the
# table, cells.tcl) plus sign-off.
# Included by the top Makefile (SHELL bash, pipefail). One target per step, so one step
# can be rerun alone; every step writes its report and a <step>.findings file (one
# machine-readable line per finding) under build/block/.
#   make block            all steps, then block-gate (fails unless every gate passes)
#   make block-route block-gds block-drc-magic block-drc-klayout block-lvs block-sta block-census
#   make block-sdc        regenerate block/src/arlune_block.sdc from block/spec.tcl
#   make block-verilog    regenerate block/src/arlune_block.v from the cell table
#   make block-clean
# Standalone (no top Makefile): make -f block/block.mk SHELL=bash .SHELLFLAGS='-eu -o pipefail -c' block

BLOCK_MK  := $(lastword $(MAKEFILE_LIST))
ROOT      ?= $(abspath $(dir $(BLOCK_MK))/..)
PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
BUILD     ?= $(ROOT)/build

# ---- our views --------------------------------------------------------------------------
# Always our library's own views, never a substitute: the committed LEF and Liberty, and the
# GDS / LVS netlist the top Makefile builds from the reference layouts and schematics
# (`make gds`, `make lvs-spice` in views/views.mk). A missing LEF or Liberty stops the block.
BLOCK_AR_LEF    := $(ROOT)/views/lef/sky130_ar_sc_hd.lef
BLOCK_AR_LIBDIR := $(ROOT)/views/lib
BLOCK_AR_GDS    := $(BUILD)/views/sky130_ar_sc_hd.gds
BLOCK_AR_SPICE  := $(BUILD)/views/sky130_ar_sc_hd.spice
BLOCK_AR_LIBS := $(BLOCK_AR_LIBDIR)/sky130_ar_sc_hd__tt_025C_1v80.lib \
                 $(BLOCK_AR_LIBDIR)/sky130_ar_sc_hd__ss_100C_1v60.lib

# ---- kit --------------------------------------------------------------------------------
BLOCK_KIT       := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
BLOCK_KIT_TLEF  := $(BLOCK_KIT)/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_KIT_GDS   := $(BLOCK_KIT)/gds/sky130_fd_sc_hd.gds
BLOCK_KIT_SPICE := $(BLOCK_KIT)/spice/sky130_fd_sc_hd.spice
BLOCK_MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BLOCK_KLAYOUT_DECK := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc
BLOCK_NETGEN_SETUP := $(PDK_ROOT)/$(PDK)/libs.tech/netgen/$(PDK)_setup.tcl
BLOCK_RCX_RULES  = $(PDK_ROOT)/$(PDK)/libs.tech/openlane/rules.openrcx.$(PDK).$(1).calibre

# ---- block ------------------------------------------------------------------------------
BLOCK_TOP     := arlune_block
BLOCK_SRC     := $(ROOT)/block
BLOCK_VERILOG := $(BLOCK_SRC)/src/$(BLOCK_TOP).v
BLOCK_SDC     := $(BLOCK_SRC)/src/$(BLOCK_TOP).sdc
BLOCK_OUT     := $(BUILD)/block
BLOCK_THREADS ?= 4
BLOCK_SEED    ?= 42
BLOCK_CORNERS := tt ss
# corner -> RC rules: must agree with block/spec.tcl (tests/30-block-spec.test checks it)
BLOCK_RC_tt   := nom
BLOCK_RC_ss   := max

BLOCK_OPENROAD ?= openroad
BLOCK_STA      ?= sta
BLOCK_KLAYOUT  ?= klayout
BLOCK_NETGEN   ?= netgen
BLOCK_TCLSH    ?= tclsh
BLOCK_MAGIC     = magic -dnull -noconsole -rcfile $(BLOCK_MAGICRC)
BLOCK_CHECK     = $(BLOCK_TCLSH) $(BLOCK_SRC)/check.tcl
# the gates' code: a step that reads a report through it reruns when it changes
BLOCK_CHECK_SRC = $(BLOCK_SRC)/check.tcl $(BLOCK_SRC)/reports.tcl $(BLOCK_SRC)/netlist.tcl $(ROOT)/views/ports.tcl

BLOCK_ROUTE := $(BLOCK_OUT)/route
BLOCK_ODB   := $(BLOCK_ROUTE)/6_final.odb
BLOCK_GDS   := $(BLOCK_OUT)/gds/$(BLOCK_TOP).gds

.PHONY: block block-gate block-route block-gds block-drc-magic \
        block-drc-klayout block-lvs block-sta block-census block-sdc block-verilog block-clean \
        block-vars

BLOCK_FINDINGS := $(BLOCK_OUT)/sdc.findings $(BLOCK_ROUTE)/route.findings \
    $(BLOCK_OUT)/drc/magic.findings $(BLOCK_OUT)/drc/klayout.findings \
    $(BLOCK_OUT)/lvs/lvs.findings $(BLOCK_OUT)/sta/sta.findings $(BLOCK_OUT)/census/census.findings

block: block-gate
# every gate at once: prints FAIL lines and exits non-zero unless all pass
block-gate: $(BLOCK_FINDINGS)
	$(BLOCK_CHECK) gate $(BLOCK_FINDINGS) > $(BLOCK_OUT)/gate.findings \
	    || { cat $(BLOCK_OUT)/gate.findings; exit 1; }
	cat $(BLOCK_OUT)/gate.findings

.PRECIOUS: $(BLOCK_OUT)/sta/%.spef $(BLOCK_OUT)/sta/%.findings
# one step at a time under make -j: the route and KLayout use BLOCK_THREADS cores each,
# and the tree is shared (at most 4 cores for the block)
.NOTPARALLEL: block-gate $(BLOCK_OUT)/sta/sta.findings

# ---- sources (committed; regenerate on purpose) -----------------------------------------
block-sdc:
	$(BLOCK_TCLSH) $(BLOCK_SRC)/gen_sdc.tcl $(BLOCK_SDC)
block-verilog:
	$(BLOCK_TCLSH) $(BLOCK_SRC)/gen_verilog.tcl $(BLOCK_VERILOG)

$(BLOCK_OUT)/sdc.findings: $(BLOCK_SDC) $(BLOCK_SRC)/spec.tcl $(BLOCK_CHECK_SRC)
	@mkdir -p $(@D)
	$(BLOCK_CHECK) sdc $(BLOCK_SDC) > $@.tmp && mv $@.tmp $@

# ---- committed views: never made here; a missing one is an error -----------------------
$(BLOCK_AR_LEF):
	@echo "block: no LEF view $@ (make lef writes it from the reference layouts)" >&2; exit 1
$(BLOCK_AR_LIBS):
	@echo "block: no Liberty view $@ (make lib writes it)" >&2; exit 1

# ---- place and route --------------------------------------------------------------------
block-route: $(BLOCK_ROUTE)/route.findings
$(BLOCK_ROUTE)/route.findings: $(BLOCK_SRC)/flow.tcl $(BLOCK_SRC)/spec.tcl $(BLOCK_CHECK_SRC) \
        $(BLOCK_VERILOG) $(BLOCK_SDC) $(BLOCK_AR_LEF) $(BLOCK_AR_LIBS) $(BLOCK_AR_SPICE) $(BLOCK_OUT)/sdc.findings
	@mkdir -p $(@D)
	rm -f $@ $(BLOCK_ROUTE)/6_final.* $(BLOCK_ROUTE)/flow.findings
	ARLUNE_OUT=$(BLOCK_ROUTE) ARLUNE_AR_LEF=$(BLOCK_AR_LEF) ARLUNE_AR_LIBDIR=$(BLOCK_AR_LIBDIR) \
	ARLUNE_AR_SPICE=$(BLOCK_AR_SPICE) ARLUNE_VERILOG=$(BLOCK_VERILOG) ARLUNE_SDC=$(BLOCK_SDC) \
	ARLUNE_THREADS=$(BLOCK_THREADS) ARLUNE_SEED=$(BLOCK_SEED) \
	    $(BLOCK_OPENROAD) -no_init -exit $(BLOCK_SRC)/flow.tcl > $(BLOCK_ROUTE)/flow.log 2>&1 \
	    || { tail -20 $(BLOCK_ROUTE)/flow.log; exit 1; }
	test -s $(BLOCK_ODB) && test -s $(BLOCK_ROUTE)/6_final.cdl
	cat $(BLOCK_ROUTE)/flow.findings
	if grep -q '^UNREAD' $(BLOCK_ROUTE)/flow.findings; then exit 1; fi
	mv $(BLOCK_ROUTE)/flow.findings $@

# ---- merged GDS (Magic: kit + our cell GDS read-only, DEF read, GDS write) ----------------
block-gds: $(BLOCK_OUT)/gds/gds.findings
$(BLOCK_OUT)/gds/gds.findings: $(BLOCK_ROUTE)/route.findings $(BLOCK_AR_GDS) $(BLOCK_SRC)/magic/gds.tcl
	@mkdir -p $(@D)
	rm -f $(BLOCK_GDS)
	cd $(@D) && ARLUNE_TLEF=$(BLOCK_KIT_TLEF) ARLUNE_DEF=$(BLOCK_ROUTE)/6_final.def \
	    ARLUNE_TOP=$(BLOCK_TOP) ARLUNE_GDS_IN="$(BLOCK_KIT_GDS) $(BLOCK_AR_GDS)" \
	    ARLUNE_GDS_OUT=$(BLOCK_GDS) $(BLOCK_MAGIC) $(BLOCK_SRC)/magic/gds.tcl </dev/null > gds.log 2>&1
	grep -E '^GDS' $(@D)/gds.log | tee $@.tmp
	test -s $(BLOCK_GDS) && ! grep -q '^GDS_MISSING' $@.tmp && mv $@.tmp $@

# ---- Magic DRC, full style, on the flattened block --------------------------------------
block-drc-magic: $(BLOCK_OUT)/drc/magic.findings
$(BLOCK_OUT)/drc/magic.findings: $(BLOCK_OUT)/gds/gds.findings $(BLOCK_SRC)/magic/drc.tcl $(BLOCK_CHECK_SRC)
	@mkdir -p $(@D)
	cd $(@D) && ARLUNE_GDS=$(BLOCK_GDS) ARLUNE_TOP=$(BLOCK_TOP) \
	    $(BLOCK_MAGIC) $(BLOCK_SRC)/magic/drc.tcl </dev/null > magic.log 2>&1
	$(BLOCK_CHECK) magic-drc $(@D)/magic.log | tee $@.tmp
	grep '^DRC_CELL' $(@D)/magic.log >> $@.tmp
	mv $@.tmp $@

# ---- KLayout DRC: the kit's deck, FEOL + BEOL, BLOCK_THREADS threads ------------------------
block-drc-klayout: $(BLOCK_OUT)/drc/klayout.findings
$(BLOCK_OUT)/drc/klayout.findings: $(BLOCK_OUT)/gds/gds.findings $(BLOCK_SRC)/klayout/pins_to_drawing.py $(BLOCK_CHECK_SRC)
	@mkdir -p $(@D)
	rm -f $(@D)/klayout.lyrdb
	$(BLOCK_KLAYOUT) -b -r $(BLOCK_SRC)/klayout/pins_to_drawing.py -rd input=$(BLOCK_GDS) \
	    -rd output=$(@D)/klayout_in.gds > $(@D)/klayout.log 2>&1
	$(BLOCK_KLAYOUT) -b -r $(BLOCK_KLAYOUT_DECK) -rd input=$(@D)/klayout_in.gds \
	    -rd top_cell=$(BLOCK_TOP) -rd topcell=$(BLOCK_TOP) -rd report=$(@D)/klayout.lyrdb \
	    -rd feol=1 -rd beol=1 -rd thr=$(BLOCK_THREADS) >> $(@D)/klayout.log 2>&1
	{ grep '^PINCOPY' $(@D)/klayout.log; $(BLOCK_CHECK) klayout-drc $(@D)/klayout.lyrdb; } | tee $@.tmp
	mv $@.tmp $@

# ---- LVS: Magic extraction of the merged GDS vs write_cdl of the routed database --------
block-lvs: $(BLOCK_OUT)/lvs/lvs.findings
$(BLOCK_OUT)/lvs/lvs.findings: $(BLOCK_OUT)/gds/gds.findings $(BLOCK_SRC)/magic/extract.tcl \
        $(BLOCK_SRC)/netgen/lvs.tcl $(BLOCK_CHECK_SRC) $(BLOCK_AR_SPICE)
	@mkdir -p $(@D)
	rm -f $(@D)/*.ext $(@D)/$(BLOCK_TOP).spice $(@D)/lvs.rpt
	cd $(@D) && ARLUNE_GDS=$(BLOCK_GDS) ARLUNE_TOP=$(BLOCK_TOP) \
	    $(BLOCK_MAGIC) $(BLOCK_SRC)/magic/extract.tcl </dev/null > extract.log 2>&1
	cd $(@D) && ARLUNE_LAYOUT=$(BLOCK_TOP).spice ARLUNE_TOP=$(BLOCK_TOP) \
	    ARLUNE_SOURCE="$(BLOCK_KIT_SPICE) $(BLOCK_AR_SPICE) $(BLOCK_ROUTE)/6_final.cdl" \
	    ARLUNE_SETUP=$(BLOCK_NETGEN_SETUP) ARLUNE_REPORT=lvs.rpt \
	    $(BLOCK_NETGEN) -batch source $(BLOCK_SRC)/netgen/lvs.tcl </dev/null > netgen.log 2>&1
	{ grep '^EXTRACT' $(@D)/extract.log; $(BLOCK_CHECK) lvs $(@D)/lvs.rpt $(@D)/netgen.log; \
	  $(BLOCK_CHECK) ports $(BLOCK_AR_SPICE); } | tee $@.tmp
	mv $@.tmp $@

# ---- STA: OpenRCX per corner (kit rules), OpenSTA per corner ----------------------------
block-sta: $(BLOCK_OUT)/sta/sta.findings
$(BLOCK_OUT)/sta/%.spef: $(BLOCK_ROUTE)/route.findings $(BLOCK_SRC)/rcx.tcl $(BLOCK_SRC)/spec.tcl
	@mkdir -p $(@D)
	ARLUNE_ODB=$(BLOCK_ODB) ARLUNE_CORNER=$* ARLUNE_SPEF=$@ \
	    $(BLOCK_OPENROAD) -no_init -exit $(BLOCK_SRC)/rcx.tcl > $(@D)/rcx_$*.log 2>&1
	grep -q '^RCX $* ' $(@D)/rcx_$*.log
$(BLOCK_OUT)/sta/%.findings: $(BLOCK_OUT)/sta/%.spef $(BLOCK_SRC)/sta.tcl $(BLOCK_SDC) $(BLOCK_AR_LIBS)
	ARLUNE_CORNER=$* ARLUNE_VERILOG=$(BLOCK_ROUTE)/6_final.v ARLUNE_SDC=$(BLOCK_SDC) \
	    ARLUNE_SPEF=$< ARLUNE_AR_LIBDIR=$(BLOCK_AR_LIBDIR) \
	    ARLUNE_RC_RULES=$(call BLOCK_RCX_RULES,$(BLOCK_RC_$*)) \
	    $(BLOCK_STA) -no_init -exit $(BLOCK_SRC)/sta.tcl > $(@D)/sta_$*.log 2>&1
	grep -E '^STA' $(@D)/sta_$*.log > $@.tmp
	grep -q '^STA_CHECKS $* ' $@.tmp && mv $@.tmp $@
$(BLOCK_OUT)/sta/sta.findings: $(foreach c,$(BLOCK_CORNERS),$(BLOCK_OUT)/sta/$(c).findings) $(BLOCK_CHECK_SRC)
	cat $(filter %.findings,$^) > $@.tmp
	$(BLOCK_CHECK) sta-corners $@.tmp >> $@.tmp
	cat $@.tmp
	mv $@.tmp $@

# ---- census: the source's structure (SOURCE), and our instances in the source are in the
# routed database, unchanged (CENSUS) ---------------------------------------------------
block-census: $(BLOCK_OUT)/census/census.findings
$(BLOCK_OUT)/census/census.findings: $(BLOCK_ROUTE)/route.findings $(BLOCK_SRC)/census.tcl $(BLOCK_CHECK_SRC)
	@mkdir -p $(@D)
	ARLUNE_ODB=$(BLOCK_ODB) ARLUNE_DUMP=$(@D)/db.txt \
	    $(BLOCK_OPENROAD) -no_init -exit $(BLOCK_SRC)/census.tcl > $(@D)/census.log 2>&1
	{ $(BLOCK_CHECK) source $(BLOCK_VERILOG); $(BLOCK_CHECK) census $(BLOCK_VERILOG) $(@D)/db.txt; } | tee $@.tmp
	mv $@.tmp $@

block-clean:
	rm -rf $(BLOCK_OUT)

# paths for the tests (tests/3*-block*.test): one "NAME value" line each
block-vars:
	@echo "BLOCK_OUT $(BLOCK_OUT)"
	@echo "BLOCK_AR_LEF $(BLOCK_AR_LEF)"
	@echo "BLOCK_AR_LIBDIR $(BLOCK_AR_LIBDIR)"
	@echo "BLOCK_AR_GDS $(BLOCK_AR_GDS)"
	@echo "BLOCK_AR_SPICE $(BLOCK_AR_SPICE)"
	@echo "BLOCK_KIT_SPICE $(BLOCK_KIT_SPICE)"
	@echo "BLOCK_MAGICRC $(BLOCK_MAGICRC)"
	@echo "BLOCK_KLAYOUT_DECK $(BLOCK_KLAYOUT_DECK)"
	@echo "BLOCK_NETGEN_SETUP $(BLOCK_NETGEN_SETUP)"
	@echo "BLOCK_CORNERS $(BLOCK_CORNERS)"
	@echo "BLOCK_THREADS $(BLOCK_THREADS)"
	@$(foreach c,$(BLOCK_CORNERS),echo "BLOCK_RC_$(c) $(BLOCK_RC_$(c))";)
