# CI's characterisation of sky130_ar_sc_hd: one target per cell and corner, so
# that `make -j` runs them side by side and the build's time per cell can be
# read off a run (tests/all.tcl prints it).  tests/21-liberty.test reads them;
# CI builds them once.  Included by char/char.mk (CHAR_* given there).
#
#   make lib-ci          lib-ci-regen and lib-ci-points
#   make lib-ci-regen    every cell and CI corner by the default method, whole:
#                        build/char/ci/regen/<cell>/<corner>/sky130_ar_sc_hd__<corner>.lib
#   make lib-ci-points   the reference method at CHAR_REF_POINTS of every cell, arc and
#                        state: build/char/ci/points/<cell>/<corner>/sky130_ar_sc_hd__<corner>.points
#
# Each target's char.tcl log (its `char: cost` lines) is char.log beside it; a
# failed run leaves no target.

CHAR_CI := $(CHAR_BUILD)/ci
# (0,0): the fastest edges, where the netlists differ most; (3,0): the pin
# capacitance point; (1,5): a long edge into a large load
CHAR_REF_POINTS := {0 0} {3 0} {1 5}
# what a cell's figures depend on: the characteriser, the grader's extraction,
# the cell table, the layouts
CHAR_CI_DEPS := $(wildcard $(CHAR_DIR)/*.tcl $(CHAR_DIR)/magic/*.tcl $(ROOT)/grader/*.tcl $(ROOT)/grader/magic/*.tcl \
                           $(ROOT)/labs/*/ref/*.mag) $(ROOT)/cells.tcl

.PHONY: lib-ci lib-ci-regen lib-ci-points
lib-ci: lib-ci-regen lib-ci-points
lib-ci-regen: $(foreach c,$(CHAR_CELLS),$(foreach n,$(CHAR_CORNERS),$(CHAR_CI)/regen/$(c)/$(n)/$(CHAR_LIBRARY)__$(n).lib))
lib-ci-points: $(foreach c,$(CHAR_CELLS),$(foreach n,$(CHAR_CORNERS),$(CHAR_CI)/points/$(c)/$(n)/$(CHAR_LIBRARY)__$(n).points))

# $(call char_ci_rule,KIND,CELL,CORNER,EXT,ARGS): char.tcl on one cell and corner
# into a fresh folder; the product moved into place last
define char_ci_rule
$(CHAR_CI)/$(1)/$(2)/$(3)/$(CHAR_LIBRARY)__$(3).$(4): $(CHAR_CI_DEPS)
	rm -rf $$(@D) && mkdir -p $$(@D)
	$(CHAR_TCLSH) $(CHAR_DIR)/char.tcl -library $(CHAR_LIBRARY) -cells $(2) -corners $(3) -jobs $(CHAR_JOBS) $(5) \
	  -out $$(@D)/out -build $$(@D)/run > $$(@D)/char.log 2>&1 || { tail -20 $$(@D)/char.log >&2; exit 1; }
	mv $$(@D)/out/$$(@F) $$@
endef
$(foreach c,$(CHAR_CELLS),$(foreach n,$(CHAR_CORNERS),\
  $(eval $(call char_ci_rule,regen,$(c),$(n),lib,))\
  $(eval $(call char_ci_rule,points,$(c),$(n),points,-method reference -points '$(CHAR_REF_POINTS)'))))
