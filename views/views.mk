# Library views of sky130_ar_sc_hd: LEF, GDS, Verilog, XOR against the kit, LVS netlist.
# Included by the top Makefile (ROOT, BUILD, PDK_ROOT, PDK given there); also runs
# alone: make -f views/views.mk TARGET.
#
#   make gds            build/views/sky130_ar_sc_hd.gds from the .mag cells; every cell must hold 81/4
#   make lef            regenerate, shape-check, then write views/lef/sky130_ar_sc_hd.lef
#   make lef-check      regenerate into build/views/lef-check/ and diff with the committed LEF,
#                       and shape-check the committed LEF against the .mag (both always run)
#   make verilog        views/verilog/sky130_ar_sc_hd.v from the tt and ss Liberty (simulated at min, typ
#                       and max before it is written)
#   make verilog-check  regenerate and diff; simulate the committed Verilog against the Liberty at min, typ, max
#   make xor            diff/poly/met1 XOR of every cell against every kit cell of its width: no match allowed
#   make lvs-spice      build/views/sky130_ar_sc_hd.spice: the cells' xschem netlists, concatenated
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

.PHONY: views-mag views-cells gds lef lef-check verilog verilog-check xor lvs-spice

views-cells:
	@echo $(VIEWS_CELLS)

# .mag copies of every cell's reference layout in $(VIEWS_B)/mag; fails on a missing one
views-mag:
	@rm -rf $(VIEWS_B)/mag && mkdir -p $(VIEWS_B)/mag
	@for c in $(VIEWS_CELLS); do \
	  src=$$(tclsh $(VIEWS_ROOT)/grader/cells.tcl get $$c layout 2>/dev/null) || { \
	    echo "views-mag: no reference layout for cell $$c: it is not in the cell table cells.tcl" >&2; exit 1; }; \
	  if [ ! -f "$(VIEWS_ROOT)/$$src" ]; then \
	    echo "views-mag: no reference layout $$src for cell $$c" >&2; exit 1; \
	  fi; \
	  src=$(VIEWS_ROOT)/$$src; \
	  cp "$$src" $(VIEWS_B)/mag/$$c.mag; \
	done

gds: views-mag
	cd $(VIEWS_B)/mag && rm -f $(VIEWS_B)/$(VIEWS_LIB).gds && ARLUNE_CELLS="$(VIEWS_CELLS)" ARLUNE_GDS=$(VIEWS_B)/$(VIEWS_LIB).gds \
	  $(VIEWS_MAGIC) $(VIEWS_GRADER)/magic/gds.tcl </dev/null 2>&1 | grep -E '^GDS' > $(VIEWS_B)/gds.txt && cat $(VIEWS_B)/gds.txt
	@if grep -q '^GDS_ERROR' $(VIEWS_B)/gds.txt || [ ! -s $(VIEWS_B)/$(VIEWS_LIB).gds ]; then \
	  echo "gds: $(VIEWS_B)/$(VIEWS_LIB).gds not written" >&2; exit 1; fi
	$(PYTHON_EXE) $(VIEWS_GRADER)/klayout/xor.py mode=layers layers=81/4 \
	  a=$(VIEWS_B)/$(VIEWS_LIB).gds cells="$(VIEWS_CELLS)" > $(VIEWS_B)/gds-layers.txt && \
	  cat $(VIEWS_B)/gds-layers.txt && grep -qx 'GDS_LAYERS_FAIL 0' $(VIEWS_B)/gds-layers.txt

# $(call views_lef_write,OUT.lef): regenerate the library LEF from $(VIEWS_B)/mag
views_lef_write = cd $(VIEWS_B)/mag && rm -f $(1) && ARLUNE_CELLS="$(VIEWS_CELLS)" ARLUNE_LEF=$(1) $(VIEWS_MAGIC) $(VIEWS_GRADER)/magic/lefwrite.tcl </dev/null 2>&1 | grep -E '^LEF' && test -s $(1)
# $(call views_lef_shapes,LEF,REPORT): shape-check LEF against the .mag; fails unless LEFCHK_FAIL 0.
# Magic dumps the cells' ports and paint (layout.txt beside REPORT), views/lef/check_lef.tcl compares.
views_lef_shapes = cd $(VIEWS_B)/mag && ARLUNE_CELLS="$(VIEWS_CELLS)" $(VIEWS_MAGIC) $(VIEWS_GRADER)/magic/lefshapes.tcl </dev/null > $(dir $(2))layout.txt 2>&1 && \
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
	tclsh $(VIEWS_ROOT)/views/verilog/check_verilog.tcl -v $(VIEWS_B)/verilog/$(VIEWS_LIB).v -lib $(VIEWS_LIBERTY) -ss $(VIEWS_LIBERTY_SS) \
	  -dir $(VIEWS_B)/verilog/sim $(VIEWS_CELLS) > $(VIEWS_B)/verilog/sim.txt; \
	  grep -v '^VDELAY' $(VIEWS_B)/verilog/sim.txt; grep -qx 'VCHK_FAIL 0' $(VIEWS_B)/verilog/sim.txt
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
	grep -v '^VDELAY' $(VIEWS_B)/verilog-check/sim.txt; \
	grep -qx 'VCHK_FAIL 0' $(VIEWS_B)/verilog-check/sim.txt || rc=1; \
	exit $$rc

xor: gds
	$(PYTHON_EXE) $(VIEWS_GRADER)/klayout/xor.py a=$(VIEWS_B)/$(VIEWS_LIB).gds \
	  b=$(VIEWS_KIT)/gds/sky130_fd_sc_hd.gds cells="$(VIEWS_CELLS)" > $(VIEWS_B)/xor.txt; \
	  grep -E '^XOR_(CELL|MATCH|MIN|EQUAL|ERROR)' $(VIEWS_B)/xor.txt; grep -qx 'XOR_EQUAL 0' $(VIEWS_B)/xor.txt

# Each cell's schematic (the cell table's) through grader/xschem/netlist.sh; one .end at the end.
lvs-spice:
	@mkdir -p $(VIEWS_B)/xschem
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
	mv $$out $(VIEWS_B)/$(VIEWS_LIB).spice; \
	echo "LVS_SPICE $$(grep -ci '^[.]subckt' $(VIEWS_B)/$(VIEWS_LIB).spice) $(VIEWS_B)/$(VIEWS_LIB).spice"
