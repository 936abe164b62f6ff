# Library views of sky130_ar_sc_hd: LEF, GDS, Verilog, XOR against the kit, LVS netlist.
# Included by the top Makefile (ROOT, BUILD, PDK_ROOT, PDK given there); also runs
# alone: make -f views/views.mk TARGET.
#
#   make gds            build/views/sky130_ar_sc_hd.gds from the .mag cells; every cell must hold 81/4
#                       (a file target: built once, and again only when a cell's reference .mag,
#                       cells.tcl, grader/magic/gds.tcl or the layer check changes, or the cell list)
#   make lef            regenerate, shape-check, then write views/lef/sky130_ar_sc_hd.lef
#   make lef-check      regenerate into build/views/lef-check/ and diff with the committed LEF,
#                       and shape-check the committed LEF against the .mag (both always run; the
#                       shape check holds each MACRO's PINs to the cell table's order too)
#   make verilog        views/verilog/sky130_ar_sc_hd.v from the tt and ss Liberty (simulated at min, typ
#                       and max before it is written)
#   make verilog-check  regenerate and diff; simulate the committed Verilog against the Liberty at min, typ, max;
#                       every module's ports in the cell table's order (views/verilog/check_verilog.tcl)
#   make xor            diff/poly/met1 XOR of every cell against every kit cell of its width: no match allowed
#                       (build/views/xor.txt, a file target on the GDS; written only when it passes)
#   make lvs-spice      build/views/sky130_ar_sc_hd.spice: the cells' xschem netlists, concatenated,
#                       put in place only when views/spice/check_spice.tcl passes it (every cell's
#                       .subckt ports in the cell table's order, every line read; report lvs-spice.txt)
#
# One source per view, no substitute: each cell's layout and schematic are the cell table's
# (cells.tcl: its lab's ref/CELL.mag, copied into build/views/mag/ for Magic, and xschem/CELL.sch), and the
# Verilog reads our Liberty views/lib/sky130_ar_sc_hd__{tt_025C_1v80,ss_100C_1v60}.lib (`make lib` writes
# them): min and typ delays from tt, max from ss.
# A missing reference, schematic or Liberty stops the target with a message naming the file;
# no kit cell is ever copied or renamed in its place.

VIEWS_MK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT       ?= $(abspath $(VIEWS_MK_DIR)/..)
BUILD      ?= $(ROOT)/build
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON_EXE ?= /opt/eda/bin/python3

VIEWS_LIB   := sky130_ar_sc_hd
# The library's cells, in LEF/Verilog/GDS order, from the one cell table (cells.tcl);
# VIEWS_CELLS=... on the command line narrows a run to some of them.
VIEWS_CELLS := $(shell tclsh $(ROOT)/grader/cells.tcl names)
$(if $(strip $(VIEWS_CELLS)),,$(error views.mk: no cells from `tclsh grader/cells.tcl names`))

# absolute paths: recipes cd into $(VIEWS_B)/mag
VIEWS_ROOT    := $(abspath $(ROOT))
VIEWS_B       ?= $(abspath $(BUILD))/views
VIEWS_KIT     := $(abspath $(PDK_ROOT))/$(PDK)/libs.ref/sky130_fd_sc_hd
VIEWS_LEF     := $(VIEWS_ROOT)/views/lef/$(VIEWS_LIB).lef
VIEWS_V       := $(VIEWS_ROOT)/views/verilog/$(VIEWS_LIB).v
VIEWS_LIBERTY := $(VIEWS_ROOT)/views/lib/$(VIEWS_LIB)__tt_025C_1v80.lib
VIEWS_LIBERTY_SS := $(VIEWS_ROOT)/views/lib/$(VIEWS_LIB)__ss_100C_1v60.lib
VIEWS_MAGIC   := magic -dnull -noconsole -rcfile $(abspath $(PDK_ROOT))/$(PDK)/libs.tech/magic/$(PDK).magicrc
VIEWS_GRADER  := $(VIEWS_ROOT)/grader

# the Verilog targets stop here unless both our Liberty files exist
views_need_liberty = for f in $(VIEWS_LIBERTY) $(VIEWS_LIBERTY_SS); do \
  test -f $$f || { echo "$(1): no Liberty $$f (make lib writes it)" >&2; exit 1; }; done

.PHONY: views-mag views-cells views-force gds lef lef-check verilog verilog-check xor lvs-spice

views-cells:
	@echo $(VIEWS_CELLS)

# The library GDS is a file: $(VIEWS_GDS), with its reports gds.txt (Magic's GDS lines)
# and gds-layers.txt (the 81/4 check) beside it.  Its rules are written for VIEWS_B
# and for the build's own build/views (the block's BLOCK_AR_GDS, block/block.mk), so
# that one make builds each at most once, however many targets need it (`make -j gds
# xor block-gds`).  It is written as $(VIEWS_LIB).new.gds and moved in place only when
# Magic wrote it and every cell holds 81/4: a GDS in place is always a whole, checked one.
VIEWS_GDS  := $(VIEWS_B)/$(VIEWS_LIB).gds
VIEWS_XOR  := $(VIEWS_B)/xor.txt
VIEWS_DIRS := $(sort $(VIEWS_B) $(abspath $(BUILD))/views)
VIEWS_GDS_DEPS := $(VIEWS_ROOT)/cells.tcl $(VIEWS_GRADER)/magic/gds.tcl \
  $(VIEWS_GRADER)/klayout/xor.py $(VIEWS_GRADER)/klayout/arlune_args.py

# Each cell's reference layout from the cell table: CELL=PATH (repo path), or CELL= when
# the table has no such cell.
VIEWS_REFS := $(shell cd $(VIEWS_ROOT) && for c in $(VIEWS_CELLS); do \
  echo "$$c=$$(tclsh grader/cells.tcl get $$c layout 2>/dev/null)"; done)
views_ref   = $(patsubst $(1)=%,%,$(filter $(1)=%,$(VIEWS_REFS)))
views_src   = $(if $(call views_ref,$(1)),$(wildcard $(VIEWS_ROOT)/$(call views_ref,$(1))))
# why CELL has no reference layout to copy ("" when it has one)
views_nosrc = $(if $(call views_ref,$(1)),$(if $(call views_src,$(1)),,no reference layout $(call views_ref,$(1)) for cell $(1)),no reference layout for cell $(1): it is not in the cell table cells.tcl)

# $(call views_mag_rule,DIR,CELL): DIR/mag/CELL.mag, a copy of CELL's reference layout for
# Magic; a missing reference stops it (every time: it then hangs on views-force), naming it.
define views_mag_rule
$(1)/mag/$(2).mag: $(or $(call views_src,$(2)),views-force)
	$(if $(call views_nosrc,$(2)),@echo "views-mag: $(call views_nosrc,$(2))" >&2; exit 1,@mkdir -p $$(@D) && cp $(call views_src,$(2)) $$@.tmp && mv -f $$@.tmp $$@)
endef

# A GDS whose reports are missing or were written for another cell list (VIEWS_CELLS=...)
# is remade: $(call views_gds_stale,DIR) is views-force then, else nothing.
views_same       = $(and $(findstring |$(1)|,|$(2)|),$(findstring |$(2)|,|$(1)|))
views_gds_cells  = $(strip $(shell sed -n 's/^GDS_CELL //p' $(1)/gds.txt 2>/dev/null))
views_gds_stale  = $(if $(and $(wildcard $(1)/gds-layers.txt),$(call views_same,$(strip $(VIEWS_CELLS)),$(call views_gds_cells,$(1)))),,views-force)

# $(call views_gds_rule,DIR): DIR/$(VIEWS_LIB).gds from the copies in DIR/mag
define views_gds_rule
$(1)/$(VIEWS_LIB).gds: $(VIEWS_CELLS:%=$(1)/mag/%.mag) $(VIEWS_GDS_DEPS) $(call views_gds_stale,$(1))
	@rm -f $$@ $(1)/$(VIEWS_LIB).new.gds $(1)/gds.txt $(1)/gds-layers.txt
	cd $(1)/mag && ARLUNE_CELLS="$(VIEWS_CELLS)" ARLUNE_GDS=$(1)/$(VIEWS_LIB).new.gds \
	  $(VIEWS_MAGIC) $(VIEWS_GRADER)/magic/gds.tcl </dev/null 2>&1 | grep -E '^GDS' | \
	  sed 's|^\(GDS [0-9]* \)$(1)/$(VIEWS_LIB).new.gds$$$$|\1$$@|' > $(1)/gds.txt && cat $(1)/gds.txt
	@if grep -q '^GDS_ERROR' $(1)/gds.txt || [ ! -s $(1)/$(VIEWS_LIB).new.gds ]; then \
	  rm -f $(1)/$(VIEWS_LIB).new.gds; echo "gds: $$@ not written" >&2; exit 1; fi
	$(PYTHON_EXE) $(VIEWS_GRADER)/klayout/xor.py mode=layers layers=81/4 \
	  a=$(1)/$(VIEWS_LIB).new.gds cells="$(VIEWS_CELLS)" > $(1)/gds-layers.txt && \
	  cat $(1)/gds-layers.txt && grep -qx 'GDS_LAYERS_FAIL 0' $(1)/gds-layers.txt
	@mv -f $(1)/$(VIEWS_LIB).new.gds $$@
endef

$(foreach d,$(VIEWS_DIRS),$(foreach c,$(VIEWS_CELLS),$(eval $(call views_mag_rule,$(d),$(c)))))
$(foreach d,$(VIEWS_DIRS),$(eval $(call views_gds_rule,$(d))))

views-force:

# .mag copies of every cell's reference layout in $(VIEWS_B)/mag (and nothing else:
# copies of cells not in VIEWS_CELLS are removed); fails on a missing one, naming it
views-mag: $(VIEWS_CELLS:%=$(VIEWS_B)/mag/%.mag)
	@cd $(VIEWS_B)/mag && for f in *.mag; do \
	  case " $(VIEWS_CELLS) " in *" $${f%.mag} "*) ;; *) rm -f "$$f" ;; esac; done

gds: $(VIEWS_GDS)

# $(call views_lef_write,OUT.lef): regenerate the library LEF from $(VIEWS_B)/mag
views_lef_write = cd $(VIEWS_B)/mag && rm -f $(1) && { ARLUNE_CELLS="$(VIEWS_CELLS)" ARLUNE_LEF=$(1) $(VIEWS_MAGIC) $(VIEWS_GRADER)/magic/lefwrite.tcl </dev/null 2>&1 | grep -E '^LEF' && test -s $(1) || \
  { echo "lef: Magic wrote no LEF $(1)" >&2; exit 1; }; }
# $(call views_lef_shapes,LEF,REPORT): shape-check LEF against the .mag; fails unless LEFCHK_FAIL 0.
# Magic dumps the cells' ports and paint (layout.txt beside REPORT, Magic's messages in layout.log),
# views/lef/check_lef.tcl compares.
views_lef_shapes = cd $(VIEWS_B)/mag && rm -f $(dir $(2))layout.txt && ARLUNE_CELLS="$(VIEWS_CELLS)" ARLUNE_SHAPES=$(dir $(2))layout.txt \
  $(VIEWS_MAGIC) $(VIEWS_GRADER)/magic/lefshapes.tcl </dev/null > $(dir $(2))layout.log 2>&1 && \
  tclsh $(VIEWS_ROOT)/views/lef/check_lef.tcl -lef $(1) -layout $(dir $(2))layout.txt $(VIEWS_CELLS) > $(2) && cat $(2) && grep -qx 'LEFCHK_FAIL 0' $(2)

lef: views-mag
	@mkdir -p $(VIEWS_B)/lef
	$(call views_lef_write,$(VIEWS_B)/lef/$(VIEWS_LIB).lef)
	$(call views_lef_shapes,$(VIEWS_B)/lef/$(VIEWS_LIB).lef,$(VIEWS_B)/lef/shapes.txt)
	cp $(VIEWS_B)/lef/$(VIEWS_LIB).lef $(VIEWS_LEF)

lef-check: views-mag
	@mkdir -p $(VIEWS_B)/lef-check
	$(call views_lef_write,$(VIEWS_B)/lef-check/$(VIEWS_LIB).lef)
	@rc=0; \
	diff -u $(VIEWS_LEF) $(VIEWS_B)/lef-check/$(VIEWS_LIB).lef > $(VIEWS_B)/lef-check/diff.txt || rc=1; \
	if [ $$rc -ne 0 ]; then echo "lef-check: $(VIEWS_LEF) differs from the regenerated LEF:"; head -40 $(VIEWS_B)/lef-check/diff.txt; fi; \
	( $(call views_lef_shapes,$(VIEWS_LEF),$(VIEWS_B)/lef-check/shapes.txt) ) || rc=1; \
	exit $$rc

verilog:
	@$(call views_need_liberty,verilog)
	@mkdir -p $(VIEWS_B)/verilog
	PDK_ROOT=$(PDK_ROOT) tclsh $(VIEWS_ROOT)/views/verilog/gen_verilog.tcl -lib $(VIEWS_LIBERTY) -ss $(VIEWS_LIBERTY_SS) \
	  -o $(VIEWS_B)/verilog/$(VIEWS_LIB).v $(VIEWS_CELLS)
	@rc=0; tclsh $(VIEWS_ROOT)/views/verilog/check_verilog.tcl -v $(VIEWS_B)/verilog/$(VIEWS_LIB).v -lib $(VIEWS_LIBERTY) -ss $(VIEWS_LIBERTY_SS) \
	  -dir $(VIEWS_B)/verilog/sim $(VIEWS_CELLS) > $(VIEWS_B)/verilog/sim.txt || rc=1; \
	  grep -v '^VDELAY' $(VIEWS_B)/verilog/sim.txt || true; grep -qx 'VCHK_FAIL 0' $(VIEWS_B)/verilog/sim.txt || rc=1; \
	  exit $$rc
	cp $(VIEWS_B)/verilog/$(VIEWS_LIB).v $(VIEWS_V)

verilog-check:
	@$(call views_need_liberty,verilog-check)
	@mkdir -p $(VIEWS_B)/verilog-check
	PDK_ROOT=$(PDK_ROOT) tclsh $(VIEWS_ROOT)/views/verilog/gen_verilog.tcl -lib $(VIEWS_LIBERTY) -ss $(VIEWS_LIBERTY_SS) \
	  -o $(VIEWS_B)/verilog-check/$(VIEWS_LIB).v $(VIEWS_CELLS)
	@rc=0; \
	diff -u $(VIEWS_V) $(VIEWS_B)/verilog-check/$(VIEWS_LIB).v > $(VIEWS_B)/verilog-check/diff.txt || rc=1; \
	if [ $$rc -ne 0 ]; then echo "verilog-check: $(VIEWS_V) differs from the regenerated Verilog:"; head -40 $(VIEWS_B)/verilog-check/diff.txt; fi; \
	tclsh $(VIEWS_ROOT)/views/verilog/check_verilog.tcl -v $(VIEWS_V) -lib $(VIEWS_LIBERTY) -ss $(VIEWS_LIBERTY_SS) \
	  -dir $(VIEWS_B)/verilog-check/sim $(VIEWS_CELLS) > $(VIEWS_B)/verilog-check/sim.txt || rc=1; \
	grep -v '^VDELAY' $(VIEWS_B)/verilog-check/sim.txt || true; \
	grep -qx 'VCHK_FAIL 0' $(VIEWS_B)/verilog-check/sim.txt || rc=1; \
	exit $$rc

# The XOR report $(VIEWS_B)/xor.txt: put in place only when no cell equals a kit cell
# (a failing report is left as xor.txt.tmp)
xor: $(VIEWS_XOR)
$(VIEWS_XOR): $(VIEWS_GDS) $(VIEWS_GRADER)/klayout/xor.py $(VIEWS_GRADER)/klayout/arlune_args.py \
              $(VIEWS_KIT)/gds/sky130_fd_sc_hd.gds
	@rm -f $@ $@.tmp
	$(PYTHON_EXE) $(VIEWS_GRADER)/klayout/xor.py a=$(VIEWS_GDS) \
	  b=$(VIEWS_KIT)/gds/sky130_fd_sc_hd.gds cells="$(VIEWS_CELLS)" > $@.tmp
	@grep -E '^XOR_(CELL|MATCH|MIN|EQUAL|ERROR)' $@.tmp || true
	@if grep -qx 'XOR_EQUAL 0' $@.tmp; then mv -f $@.tmp $@; else \
	  echo "xor: a cell equals a kit cell, or the XOR did not finish: $@ not written (see $@.tmp)" >&2; exit 1; fi

# Each cell's schematic (the cell table's) through grader/xschem/netlist.sh; one .end at the end.
lvs-spice:
	@mkdir -p $(VIEWS_B)/xschem
	@rm -f $(VIEWS_B)/$(VIEWS_LIB).spice $(VIEWS_B)/lvs-spice.txt $(VIEWS_B)/lvs-spice.txt.tmp
	@out=$(VIEWS_B)/xschem/$(VIEWS_LIB).spice.tmp; \
	echo "* $(VIEWS_LIB) LVS netlist: the cells' xschem netlists (make lvs-spice)" > $$out; \
	for c in $(VIEWS_CELLS); do \
	  sch=$$(tclsh $(VIEWS_ROOT)/grader/cells.tcl get $$c schematic 2>/dev/null) || { \
	    echo "lvs-spice: no schematic for cell $$c: it is not in the cell table cells.tcl"; exit 1; }; \
	  sch=$(VIEWS_ROOT)/$$sch; \
	  if [ ! -f "$$sch" ]; then echo "lvs-spice: no schematic $$sch for cell $$c"; exit 1; fi; \
	  rm -rf $(VIEWS_B)/xschem/$$c; \
	  sh $(VIEWS_GRADER)/xschem/netlist.sh $$sch $(VIEWS_B)/xschem/$$c || exit 1; \
	  grep -viE '^[.]end[[:space:]]*$$' $(VIEWS_B)/xschem/$$c/$$c.spice >> $$out; \
	done; \
	echo ".end" >> $$out; \
	tclsh $(VIEWS_ROOT)/views/spice/check_spice.tcl -spice $$out $(VIEWS_CELLS) > $(VIEWS_B)/lvs-spice.txt.tmp || { \
	  cat $(VIEWS_B)/lvs-spice.txt.tmp; \
	  echo "lvs-spice: the netlist fails its check: $(VIEWS_B)/$(VIEWS_LIB).spice not written (see $(VIEWS_B)/lvs-spice.txt.tmp)" >&2; exit 1; }; \
	grep -qx 'SPICECHK_FAIL 0' $(VIEWS_B)/lvs-spice.txt.tmp || { echo "lvs-spice: no SPICECHK_FAIL 0 line" >&2; exit 1; }; \
	mv -f $(VIEWS_B)/lvs-spice.txt.tmp $(VIEWS_B)/lvs-spice.txt; \
	mv $$out $(VIEWS_B)/$(VIEWS_LIB).spice; \
	echo "LVS_SPICE $$(grep -ci '^[.]subckt' $(VIEWS_B)/$(VIEWS_LIB).spice) $(VIEWS_B)/$(VIEWS_LIB).spice"
