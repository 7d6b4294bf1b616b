# joulatch: build every cell's views into build/, then the library and the block.
#   make            build the library (netlists, layouts, gates' reports, Liberty, block)
#   make test       build, then run the tests (tclsh tests/run.tcl)
#   make views      copy the regenerated .mag, LEF, CDL, Verilog, datasheets and Liberty to the tracked views
#   make CELL       one cell through every step;  make drc-CELL, lvs-CELL, ... one step
#                   (sim-CELL: the DC test of a cell with no logic)
#   make sweep      the 0.4-0.9 V supply sweep (not run in CI)
#   make energy-CELL  the acceptance session and its re-simulation check;
#   make vmin-CELL    the minimum working supply (first corner)
#   make compare      the comparison of the flops (build/compare.rpt)
# A gate's rule records its verdict in its report and does not stop make; the
# tests read every report and fail on a FAIL, a missing report, or a report
# that `make -q` finds out of date (an input newer than it).
SHELL   := /bin/bash
TCL     := tclsh
B       := build
CELLS   := $(shell $(TCL) flow/query.tcl cells)
CORNERS := $(shell $(TCL) flow/query.tcl corners)
BLOCK   := $(shell $(TCL) flow/query.tcl block)
TAP     := $(shell $(TCL) flow/query.tcl tap)
FILL    := $(shell $(TCL) flow/query.tcl cells fill)
REF     := $(shell $(TCL) flow/reference.tcl name)
TECH    := tech/template.tcl flow/common.tcl
export OMP_NUM_THREADS := 1

.PHONY: all lib block compare test views sweep clean $(CELLS)
all: $(CELLS) lib block compare reference

# a recipe that fails or is stopped leaves no target behind that it changed
# (the producer steps also stage their outputs: stage_dir in flow/common.tcl)
.DELETE_ON_ERROR:

# gate: run a gate, keep its whole output as the report, never stop make
gate = mkdir -p $(dir $(2)); $(TCL) $(1) > $(2).tmp 2>&1; mv $(2).tmp $(2); tail -n 1 $(2)

define CELL_RULES
# the netlist step writes the LVS netlist and the CDL (both or neither)
$(B)/$(1)/$(1).spice $(B)/$(1)/$(1).cdl &: cells/$(1)/$(1).sch $(wildcard cells/$(1)/$(1).sym) flow/netlist.tcl $(TECH)
	$(TCL) flow/netlist.tcl $(1)
$(B)/$(1)/$(1).gds: cells/$(1)/$(1).tcl flow/layout.tcl $(wildcard flow/magic/*.tcl) $(TECH) | $(B)/$(1)/$(1).spice
	$(TCL) flow/layout.tcl $(1)
$(B)/$(1)/$(1).lvs.spice: $(B)/$(1)/$(1).gds flow/extract.tcl flow/magic/extract.tcl flow/magic/session.tcl
	$(TCL) flow/extract.tcl $(1)
$(B)/$(1)/drc.rpt: $(B)/$(1)/$(1).gds $(B)/$(TAP)/$(TAP).gds $(foreach f,$(FILL),$(B)/$(f)/$(f).gds) flow/drc.tcl flow/magic/drc.tcl flow/magic/session.tcl flow/layout.tcl
	$(call gate,flow/drc.tcl $(1),$(B)/$(1)/drc.rpt)
$(B)/$(1)/kdrc.rpt: $(B)/$(1)/$(1).gds $(B)/$(TAP)/$(TAP).gds $(foreach f,$(FILL),$(B)/$(f)/$(f).gds) flow/kdrc.tcl flow/drc.tcl flow/layout.tcl flow/klayout/arrange.py flow/klayout/lyrdb_count.py flow/klayout/gdsutil.py $(TECH)
	$(call gate,flow/kdrc.tcl $(1),$(B)/$(1)/kdrc.rpt)
$(B)/$(1)/lvs.rpt: $(B)/$(1)/$(1).lvs.spice $(B)/$(1)/$(1).spice flow/lvs.tcl
	$(call gate,flow/lvs.tcl $(1),$(B)/$(1)/lvs.rpt)
$(B)/$(1)/xor.rpt: $(B)/$(1)/$(1).gds flow/xor.tcl flow/klayout/xor.py flow/klayout/gdsutil.py $(TECH)
	$(call gate,flow/xor.tcl $(1),$(B)/$(1)/xor.rpt)
$(1): $(B)/$(1)/drc.rpt $(B)/$(1)/kdrc.rpt $(B)/$(1)/lvs.rpt $(B)/$(1)/xor.rpt
netlist-$(1): $(B)/$(1)/$(1).spice $(B)/$(1)/$(1).cdl
layout-$(1): $(B)/$(1)/$(1).gds
extract-$(1): $(B)/$(1)/$(1).lvs.spice
drc-$(1): $(B)/$(1)/drc.rpt
kdrc-$(1): $(B)/$(1)/kdrc.rpt
lvs-$(1): $(B)/$(1)/lvs.rpt
xor-$(1): $(B)/$(1)/xor.rpt
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

# sequential cells: characterization and simulation per corner
SEQ := $(shell $(TCL) flow/query.tcl cells flop)
define SEQ_RULES
$(B)/$(1)/char_$(2).dict: $(B)/$(1)/$(1).lvs.spice flow/char.tcl flow/spice.tcl $(TECH)
	$(TCL) flow/char.tcl $(1) $(2)
$(B)/$(1)/sim_$(2).rpt: $(B)/$(1)/char_$(2).dict $(B)/$(1)/$(1).v flow/sim.tcl flow/spice.tcl flow/char.tcl flow/writers.tcl flow/liberty.tcl $(TECH)
	$(call gate,flow/sim.tcl $(1) $(2),$(B)/$(1)/sim_$(2).rpt)
$(B)/$(1)/resim_$(2).dict: $(B)/$(1)/char_$(2).dict flow/char.tcl flow/spice.tcl $(TECH)
	$(TCL) flow/char.tcl $(1) $(2) -resim
$(B)/$(1)/arc_$(2).rpt: $(B)/$(1)/resim_$(2).dict lib/joulatch_$(2).lib flow/writers.tcl flow/liberty.tcl flow/spice.tcl $(TECH)
	$(call gate,flow/writers.tcl check-arc $(1) $(2),$(B)/$(1)/arc_$(2).rpt)
$(B)/$(1)/energy_$(2).rpt: $(B)/$(1)/char_$(2).dict $(B)/$(1)/$(1).lvs.spice flow/energy.tcl flow/sim.tcl flow/char.tcl flow/spice.tcl flow/writers.tcl flow/liberty.tcl $(TECH)
	$(call gate,flow/energy.tcl $(1) $(2),$(B)/$(1)/energy_$(2).rpt)
$(B)/$(1)/energy_$(2).dict: $(B)/$(1)/energy_$(2).rpt
	@test -f $$@ || { echo "$$@ was not written (see $$<)"; exit 1; }; touch $$@
$(B)/$(1)/eresim_$(2).dict: $(B)/$(1)/energy_$(2).dict flow/energy.tcl flow/char.tcl flow/spice.tcl $(TECH)
	$(TCL) flow/energy.tcl $(1) $(2) -resim
$(B)/$(1)/echeck_$(2).rpt: $(B)/$(1)/eresim_$(2).dict $(B)/$(1)/energy_$(2).dict lib/joulatch_$(2).lib flow/writers.tcl flow/liberty.tcl $(TECH)
	$(call gate,flow/writers.tcl check-energy $(1) $(2),$(B)/$(1)/echeck_$(2).rpt)
energy-$(1): $(B)/$(1)/energy_$(2).rpt $(B)/$(1)/echeck_$(2).rpt
$(1): $(B)/$(1)/sim_$(2).rpt $(B)/$(1)/arc_$(2).rpt $(B)/$(1)/energy_$(2).rpt $(B)/$(1)/echeck_$(2).rpt
endef
$(foreach c,$(SEQ),$(foreach k,$(CORNERS),$(eval $(call SEQ_RULES,$(c),$(k)))))
# cells with no logic (a row with a dc entry): the DC test per corner, on
# the extracted placement of the row's dc entry (flow/extract.tcl dc)
DC := $(shell $(TCL) flow/query.tcl dc)
define DC_RULES
$(B)/$(1)/$(1).dc_$(2).spice: $(foreach p,$(shell $(TCL) flow/query.tcl dc-place $(1)),$(B)/$(p)/$(p).gds) flow/extract.tcl flow/magic/extract.tcl flow/magic/place.tcl flow/magic/session.tcl $(TECH)
	$(TCL) flow/extract.tcl dc $(1) $(2)
$(B)/$(1)/sim_$(2).rpt: $(B)/$(1)/$(1).dc_$(2).spice flow/sim.tcl flow/extract.tcl flow/spice.tcl flow/char.tcl flow/writers.tcl flow/liberty.tcl $(TECH)
	$(call gate,flow/sim.tcl $(1) $(2),$(B)/$(1)/sim_$(2).rpt)
$(1): $(B)/$(1)/sim_$(2).rpt
sim-$(1): $(B)/$(1)/sim_$(2).rpt
endef
$(foreach c,$(DC),$(foreach k,$(CORNERS),$(eval $(call DC_RULES,$(c),$(k)))))
# minimum working supply of each flop, at the first corner only (a printed figure)
VMIN_CORNER := $(firstword $(CORNERS))
define VMIN_RULES
$(B)/$(1)/vmin_$(2).rpt: $(B)/$(1)/char_$(2).dict $(B)/$(1)/$(1).v flow/sim.tcl flow/spice.tcl flow/char.tcl flow/writers.tcl flow/liberty.tcl $(TECH)
	$(call gate,flow/sim.tcl vmin $(1) $(2),$(B)/$(1)/vmin_$(2).rpt)
$(1): $(B)/$(1)/vmin_$(2).rpt
vmin-$(1): $(B)/$(1)/vmin_$(2).rpt
endef
$(foreach c,$(SEQ),$(eval $(call VMIN_RULES,$(c),$(VMIN_CORNER))))
# vmin-check: the vmin report's figures against a re-simulation of its own bench
define VMINCHECK_RULES
$(B)/$(1)/vmincheck_$(2).rpt: $(B)/$(1)/vmin_$(2).rpt $(B)/$(1)/char_$(2).dict $(B)/$(1)/$(1).v flow/sim.tcl flow/spice.tcl flow/char.tcl flow/writers.tcl flow/liberty.tcl $(TECH)
	$(call gate,flow/sim.tcl vmin-check $(1) $(2),$(B)/$(1)/vmincheck_$(2).rpt)
$(1): $(B)/$(1)/vmincheck_$(2).rpt
vmin-$(1): $(B)/$(1)/vmincheck_$(2).rpt
endef
$(foreach c,$(SEQ),$(eval $(call VMINCHECK_RULES,$(c),$(VMIN_CORNER))))

LIBS := $(foreach k,$(CORNERS),$(B)/lib/joulatch_$(k).lib)
$(B)/lib/joulatch_%.lib: $(foreach c,$(SEQ),$(B)/$(c)/char_%.dict $(B)/$(c)/energy_%.dict) $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds) flow/writers.tcl flow/liberty.tcl $(TECH)
	$(TCL) flow/writers.tcl liberty $*
$(foreach c,$(CELLS),$(eval $(B)/$(c)/$(c).v: $(LIBS) flow/writers.tcl flow/liberty.tcl $(TECH) ; $(TCL) flow/writers.tcl verilog $(c)))
$(foreach c,$(CELLS),$(eval $(B)/$(c)/datasheet.md: $(LIBS) $(B)/$(c)/$(c).spice $(B)/$(c)/$(c).gds flow/writers.tcl $(foreach k,$(CORNERS),$(if $(filter $(c),$(SEQ)),$(B)/$(c)/sim_$(k).rpt $(B)/$(c)/energy_$(k).rpt $(B)/$(c)/energy_$(k).dict) $(if $(filter $(c),$(DC)),$(B)/$(c)/sim_$(k).rpt)) $(if $(filter $(c),$(SEQ)),$(B)/$(c)/vmin_$(VMIN_CORNER).rpt) ; $(TCL) flow/writers.tcl datasheet $(c)))
lib: $(LIBS) $(foreach c,$(CELLS),$(B)/$(c)/$(c).v $(B)/$(c)/datasheet.md)

# the comparison of the flops (use case 1): a report, its claims not gated
# (it reads each flop's LEF, which the layout rule writes with the GDS)
COMPARE_IN := $(foreach c,$(SEQ),$(foreach k,$(CORNERS),$(B)/$(c)/energy_$(k).dict $(B)/$(c)/char_$(k).dict) $(B)/$(c)/vmin_$(VMIN_CORNER).rpt $(B)/$(c)/$(c).gds $(B)/$(c)/$(c).spice) $(B)/reference/$(REF).dict
$(B)/compare.rpt: $(COMPARE_IN) flow/compare.tcl flow/sim.tcl flow/writers.tcl $(TECH)
	$(call gate,flow/compare.tcl,$@)
compare: $(B)/compare.rpt

# the kit's flop as a reference row of the comparison, never in the library
# (flow/reference.tcl: its extraction from a copy of the kit's GDS and the
# flops' benches; it reads the kit's GDS and SPICE from $PDK_ROOT)
.PHONY: reference
$(B)/reference/$(REF).dict: $(shell $(TCL) flow/reference.tcl inputs) flow/reference.tcl flow/extract.tcl flow/magic/extract.tcl flow/magic/session.tcl flow/energy.tcl flow/sim.tcl flow/char.tcl flow/spice.tcl flow/writers.tcl flow/liberty.tcl $(TECH)
	$(TCL) flow/reference.tcl
$(B)/reference/$(REF).rpt: $(B)/reference/$(REF).dict
	@test -f $@ || { echo "$@ was not written (flow/reference.tcl writes it with the dict)"; exit 1; }; touch $@
reference: $(B)/reference/$(REF).dict $(B)/reference/$(REF).rpt

BLOCK_RPTS := $(foreach s,drc kdrc lvs sta,$(B)/$(BLOCK)/$(s).rpt)
block: $(B)/$(BLOCK)/block.rpt $(BLOCK_RPTS)
# the block reads the cells' layouts (LEF, .mag) and netlists, not Liberty;
# OpenSTA reads the Liberty files
$(B)/$(BLOCK)/block.rpt: $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds $(B)/$(c)/$(c).spice) flow/block.tcl flow/openroad/open.tcl flow/openroad/pnr.tcl flow/openroad/check.tcl flow/magic/extract.tcl flow/magic/session.tcl $(TECH)
	$(call gate,flow/block.tcl,$@)
$(B)/$(BLOCK)/sta.rpt: $(LIBS) flow/openroad/sta.tcl
$(B)/$(BLOCK)/%.rpt: $(B)/$(BLOCK)/block.rpt flow/%.tcl
	$(call gate,flow/$*.tcl $(BLOCK),$@)

views: all
	$(TCL) flow/query.tcl views

test: all
	$(TCL) tests/run.tcl

sweep: all
	$(TCL) flow/sim.tcl sweep

clean:
	rm -rf $(B)
