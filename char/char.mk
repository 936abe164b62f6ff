# Liberty characterisation, independent bench and datasheet of sky130_ar_sc_hd.
# Included by the top Makefile (ROOT, BUILD, PDK_ROOT, PDK, NPROC given there);
# also runs alone: make -f char/char.mk TARGET.
#
#   make lib              characterise tt_025C_1v80 + ss_100C_1v60 into views/lib/
#   make lib-check        regenerate both into build/char/check/ and compare with the
#                         committed files (char/libcompare.tcl); fails on any LIBDIFF
#   make lib-all-corners  every corner of char/corners.tcl (ff, other temperatures) into
#                         build/char/lib-all/ (not committed)
#   make datasheet        views/datasheets/<cell>.md (each cell beside its kit peer from
#                         the cell table, both characterised here)
#   make bench            independent bench (char/bench/) against the committed Liberty
#
# ngspice runs one thread each, at most CHAR_JOBS (<= 3) at a time.

CHAR_MK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT     ?= $(abspath $(CHAR_MK_DIR)/..)
BUILD    ?= $(ROOT)/build
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

CHAR_DIR     := $(ROOT)/char
CHAR_BUILD   := $(BUILD)/char
CHAR_TCLSH   ?= tclsh
CHAR_JOBS    ?= $(if $(NPROC),$(shell n=$(NPROC); echo $$(( n < 3 ? n : 3 ))),3)
CHAR_LIBRARY := sky130_ar_sc_hd
# the cells: every one of the cell table (cells.tcl), in library order
CHAR_CELLS   ?= $(shell $(CHAR_TCLSH) $(ROOT)/grader/cells.tcl names)
CHAR_CORNERS := tt_025C_1v80 ss_100C_1v60
CHAR_ALL_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95 tt_100C_1v80 tt_n40C_1v80 ss_n40C_1v60
CHAR_RUN = $(CHAR_TCLSH) $(CHAR_DIR)/char.tcl -library $(CHAR_LIBRARY) -cells "$(CHAR_CELLS)" -jobs $(CHAR_JOBS)

.PHONY: lib lib-check lib-all-corners datasheet bench

lib:
	$(CHAR_RUN) -corners "$(CHAR_CORNERS)" -out $(ROOT)/views/lib -build $(CHAR_BUILD)/lib

lib-check:
	rm -rf $(CHAR_BUILD)/check
	$(CHAR_RUN) -corners "$(CHAR_CORNERS)" -out $(CHAR_BUILD)/check/lib -build $(CHAR_BUILD)/check
	rc=0; for c in $(CHAR_CORNERS); do \
	  $(CHAR_TCLSH) $(CHAR_DIR)/libcompare.tcl $(ROOT)/views/lib/$(CHAR_LIBRARY)__$$c.lib \
	    $(CHAR_BUILD)/check/lib/$(CHAR_LIBRARY)__$$c.lib || rc=1; \
	done; exit $$rc

lib-all-corners:
	$(CHAR_RUN) -corners "$(CHAR_ALL_CORNERS)" -out $(CHAR_BUILD)/lib-all -build $(CHAR_BUILD)/lib-all-run

datasheet:
	for c in $(CHAR_CELLS); do \
	  $(CHAR_TCLSH) $(CHAR_DIR)/datasheet.tcl -cell $$c -build $(CHAR_BUILD)/datasheet -jobs $(CHAR_JOBS) || exit 1; \
	done

bench:
	$(CHAR_TCLSH) $(CHAR_DIR)/bench/bench.tcl -cells "$(CHAR_CELLS)" -corners "$(CHAR_CORNERS)" \
	  -libdir $(ROOT)/views/lib -library $(CHAR_LIBRARY) -build $(CHAR_BUILD)/bench -jobs $(CHAR_JOBS)
