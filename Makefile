# quorumcells: the qc12t library pipeline.
#
#   stick file + Hdl21 module -> GDS, .mag, CDL -> DRC, LVS, extraction
#   -> Vmin, characterisation -> views (LEF, Liberty, Verilog, CDL) -> datasheet
#
# `make` builds every cell through every step and writes the views into
# build/lib/ and docs/datasheet.md; `make test` runs the tests (and builds
# first). lib/ holds the committed views: only `make lib` writes it, and
# `make` fails when they are not the views it has just regenerated.
# One cell, one step: `make drc CELL=c2_vanberkel_1`,
# `make lvs CELL=inv_1 SCHEMATIC=path/to.cdl`. `make help` lists the targets.

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
# the stamps of each step stay: none is an intermediate file to be removed
.SECONDARY:

include mk/paths.mk

# one job per core: independent cells run side by side, each ngspice on one thread
MAKEFLAGS += -j$(NPROC) --output-sync=target

.DEFAULT_GOAL := all

CELL   ?=
SCHEMATIC ?=

# The cell lists and corners: written from the cells' cards (cells/<cell>/cell.yaml)
# and the spec's corners by quorumcells.cards, never written out here: CELLS, CHARCELLS,
# VMINCELLS, LIBERTY_CORNERS, VMIN_TARGET, VMIN_LISTED.
CELLS_MK := build/cells.mk
$(CELLS_MK): $(wildcard cells/*/cell.yaml) $(wildcard cells/*) quorumcells/cards.py quorumcells/families.py | venvs
	mkdir -p $(@D)
	$(PY) -m quorumcells.cards make > $@.tmp
	mv $@.tmp $@
ifeq ($(filter clean help venvs,$(MAKECMDGOALS)),)
include $(CELLS_MK)
endif
VMIN_CORNERS := $(VMIN_TARGET) $(VMIN_LISTED)

.PHONY: all help venvs layout cdl drc lvs pex vmin char views lib committed datasheet kit unmet \
        contacts kitxor function \
        test bench correlation benchmark clean

help:
	@echo "make                 build every cell, the views in build/lib/ and docs/datasheet.md;"
	@echo "                     fails when the committed lib/ is not what it regenerated"
	@echo "make test            run the tests (builds first)"
	@echo "make venvs           create $(VENV_HDL) and $(VENV_PY)"
	@echo "make layout CELL=c   stick file -> GDS -> .mag"
	@echo "make cdl CELL=c      Hdl21 module -> CDL"
	@echo "make drc CELL=c      Magic drc(full) and KLayout sky130A_mr.drc on abutment contexts"
	@echo "make lvs CELL=c [SCHEMATIC=path]  Magic extraction + netgen LVS"
	@echo "make contacts CELL=c licon and mcon counts on the GDS against the compiler's own"
	@echo "make pex CELL=c      extraction with parasitic capacitance"
	@echo "make kitxor          every cell's diff, poly, met1 XORed with the kit's cells"
	@echo "make function        the extracted netlists against the Verilog model, and the"
	@echo "                     tap cell's DC test, at the functional corners"
	@echo "make vmin CELL=c [CORNER=k]  stepped and bisected Vmin (CORNER=$(CORNER))"
	@echo "make char CELL=c [CORNER=k]  Liberty tables and datasheet figures (CORNER=$(CORNER))"
	@echo "make kit             the kit's inv_1 and maj3_1 through the same extraction and benches"
	@echo "make views           build/lib/: LEF, Liberty, Verilog, CDL"
	@echo "make lib             copy build/lib/ into lib/, the committed views (the only"
	@echo "                     command that writes lib/)"
	@echo "make committed       the committed lib/ against build/lib/ (LEF, Verilog, CDL equal"
	@echo "                     comments aside; each Liberty number within 1 % or 0.5 ps)"
	@echo "make datasheet       docs/datasheet.md"
	@echo "make report          docs/c2-report.md and build/report/c2_trio.json: the three"
	@echo "                     2-input C-elements side by side, and the kit's maj3_1 (§11)"
	@echo "make bench           the independent SPICE bench against every Liberty and the datasheet,"
	@echo "                     and its own Vmin check of the datasheet's Vmin at every Vmin corner"
	@echo "make correlation     OpenSTA against ngspice on a chain of extracted cells, every Liberty corner"
	@echo "make benchmark       wall and CPU time, ngspice processes and transients per cell and"
	@echo "                     corner, and a projection of CI time for 30 cells x 4 corners"
	@echo "make unmet           print the list of unmet figures"

# ---------------------------------------------------------------- venvs
$(VENV_HDL)/.done: requirements/hdl.txt
	rm -rf $(VENV_HDL)
	$(PYTHON_BASE) -m venv $(VENV_HDL)
	$(VENV_HDL)/bin/pip install -q --disable-pip-version-check -r $<
	touch $@

$(VENV_PY)/.done: requirements/py.txt
	rm -rf $(VENV_PY)
	$(PYTHON_BASE) -m venv $(VENV_PY)
	$(VENV_PY)/bin/pip install -q --disable-pip-version-check -r $<
	touch $@

venvs: $(VENV_HDL)/.done $(VENV_PY)/.done

# ------------------------------------------------------- per-cell steps
# Each step writes a stamp in the cell's run folder, build/cells/<cell>/.
# 1. stick file -> GDS (gdstk PCells), GDS -> .mag (Magic)
.SECONDEXPANSION:
$(B)/%/layout.done: cells/$$*/$$*.stick $(PYSRC) $(TECHSRC) $(SIGNOFFSRC) | venvs
	$(PY) -m quorumcells.stick $*
	$(PY) -m quorumcells.signoff.gds2mag $*
	touch $@

# 2. Hdl21 module -> CDL, bounded: a run that reaches CDL_BOUND_S fails by name
$(B)/%/cdl.done: cells/$$*/$$*.py quorumcells/cdl.py | venvs
	mkdir -p $(@D)
	rc=0; timeout -k 10 $(CDL_BOUND_S) $(HDLPY) quorumcells/cdl.py $* $(B)/$*/qc12t__$*.cdl || rc=$$?; \
	if [ $$rc -eq 124 ] || [ $$rc -eq 137 ]; then \
	  echo "cdl: $(HDLPY) run stopped at its bound of $(CDL_BOUND_S) s" >&2; fi; \
	exit $$rc
	touch $@

# 3. sign-off
$(B)/%/drc.done: $(B)/%/layout.done $(B)/tap_1/layout.done $(SIGNOFFSRC)
	$(PY) -m quorumcells.signoff.drc $*
	touch $@

# every cell beside every other, R0 and MY, with tap_1, and the MX row on top
$(B)/library-drc.done: $(foreach c,$(CELLS),$(B)/$(c)/layout.done)
	$(PY) -m quorumcells.signoff.drc --library
	touch $@

# the contacts (§8): licon1 and mcon cuts on the GDS against the compiler's sidecar
$(B)/%/contacts.done: $(B)/%/layout.done $(SIGNOFFSRC)
	$(PY) -m quorumcells.signoff.contacts $*
	touch $@

# not a kit cell (§8): each cell's diff, poly and met1 XORed with every cell of
# the kit's sky130_fd_sc_* libraries, read where they lie
$(B)/kitxor.done: $(foreach c,$(CELLS),$(B)/$(c)/layout.done) $(SIGNOFFSRC) | venvs
	$(PY) -m quorumcells.signoff.kitxor
	touch $@
kitxor: $(B)/kitxor.done

$(B)/%/lvs.done: $(B)/%/layout.done $(B)/%/cdl.done $(SIGNOFFSRC)
	$(PY) -m quorumcells.signoff.lvs $*
	touch $@

$(B)/%/pex.done: $(B)/%/lvs.done
	$(PY) -m quorumcells.signoff.pex $*
	touch $@

# 4. Vmin and characterisation on the extracted netlist, at each corner the
# spec lists for them (a Vmin above 0.50 V at a listed corner goes on the list
# of unmet figures), one target per cell and corner
$(B)/%/vmin.$(VMIN_TARGET).done: $(B)/%/pex.done $(B)/inv_1/pex.done $(CHARSRC)
	$(PY) -m quorumcells.char.vmin $* --corner $(VMIN_TARGET)
	touch $@
define vmin_listed
$$(B)/%/vmin.$(1).done: $$(B)/%/pex.done $$(B)/inv_1/pex.done $$(CHARSRC)
	$$(PY) -m quorumcells.char.vmin $$* --corner $(1)
	touch $$@
endef
$(foreach k,$(VMIN_LISTED),$(eval $(call vmin_listed,$(k))))

# the input edge of the Liberty tables at each corner: the shape the library's
# inv_1 makes (quorumcells library specification, §4)
define char_corner
$$(B)/inv_1/edge.$(1).done: $$(B)/inv_1/pex.done $$(CHARSRC)
	$$(PY) -m quorumcells.char.edges --corner $(1)
	touch $$@
$$(B)/%/char.$(1).done: $$(B)/%/pex.done $$(B)/inv_1/pex.done $$(B)/inv_1/edge.$(1).done $$(CHARSRC)
	$$(PY) -m quorumcells.char.characterise $$* --corner $(1)
	touch $$@
endef
$(foreach k,$(LIBERTY_CORNERS),$(eval $(call char_corner,$(k))))

# one cell, one step
define need_cell
	@test -n "$(CELL)" || { echo "give CELL=<cell>"; exit 2; }
endef
layout: ; $(need_cell) ; $(MAKE) $(B)/$(CELL)/layout.done
cdl:    ; $(need_cell) ; $(MAKE) $(B)/$(CELL)/cdl.done
drc:    ; $(need_cell) ; $(MAKE) $(B)/$(CELL)/layout.done $(B)/tap_1/layout.done ; $(PY) -m quorumcells.signoff.drc $(CELL)
lvs:    ; $(need_cell) ; $(MAKE) $(B)/$(CELL)/layout.done $(B)/$(CELL)/cdl.done ; \
	$(PY) -m quorumcells.signoff.lvs $(CELL) $(if $(SCHEMATIC),--schematic $(abspath $(SCHEMATIC)))
pex:    ; $(need_cell) ; $(MAKE) $(B)/$(CELL)/pex.done
contacts: ; $(need_cell) ; $(MAKE) $(B)/$(CELL)/contacts.done
vmin:   ; $(need_cell) ; $(MAKE) $(B)/$(CELL)/vmin.$(CORNER).done
char:   ; $(need_cell) ; $(MAKE) $(B)/$(CELL)/char.$(CORNER).done

# ------------------------------------------------------------ the library
SIGNOFF_DONE := $(foreach c,$(CELLS),$(B)/$(c)/drc.done $(B)/$(c)/lvs.done $(B)/$(c)/contacts.done) \
                $(B)/library-drc.done $(B)/kitxor.done
VMIN_DONE    := $(foreach c,$(VMINCELLS),$(foreach k,$(VMIN_CORNERS),$(B)/$(c)/vmin.$(k).done))
CHAR_DONE    := $(foreach c,$(CHARCELLS),$(foreach k,$(LIBERTY_CORNERS),$(B)/$(c)/char.$(k).done))

$(B)/kit.done: $(B)/inv_1/pex.done $(B)/inv_1/edge.$(VMIN_TARGET).done compare/kit_cells.yaml \
               $(CHARSRC) $(SIGNOFFSRC) | venvs
	$(PY) -m quorumcells.char.kit
	touch $@
kit: $(B)/kit.done

# the views go into the build's run folder, build/lib/, never over lib/
VIEWS_DIR  := build/lib
VIEW_FILES := qc12t.lef qc12t.v qc12t.cdl $(foreach k,$(LIBERTY_CORNERS),qc12t__$(k).lib)
$(B)/views.done: $(SIGNOFF_DONE) $(CHAR_DONE) $(foreach c,$(CELLS),$(B)/$(c)/cdl.done) $(VIEWSRC)
	$(PY) -m quorumcells.views all
	touch $@
views: $(B)/views.done

# the committed views, lib/, written by this target alone: a copy of build/lib/
lib: $(B)/views.done
	mkdir -p lib
	cp $(addprefix $(VIEWS_DIR)/,$(VIEW_FILES)) lib/

# the committed-views gate (§8): lib/ against build/lib/; a difference (exit 1)
# or a view missing on either side (exit 2) fails the build. It runs on every
# make (under a second): a view added to, changed in or removed from lib/ is
# always seen
build/committed.done: $(B)/views.done committed-always
	$(PY) -m quorumcells.views.committed
	touch $@
committed: build/committed.done
.PHONY: committed-always
committed-always: ;

# function (§8): the extracted netlist against the built Verilog view over every
# arc at each functional corner; the stated DC test of a cell without logic
define function_corner
$$(B)/%/function.$(1).done: $$(B)/%/pex.done $$(B)/inv_1/pex.done $$(B)/views.done $$(FUNCSRC) $$(CHARSRC)
	$$(PY) -m quorumcells.char.function $$* --corner $(1)
	touch $$@
endef
$(foreach k,$(FUNCTIONAL_CORNERS),$(eval $(call function_corner,$(k))))
$(B)/%/dctest.done: $(B)/%/pex.done $(FUNCSRC) $(CHARSRC)
	$(PY) -m quorumcells.char.function $* --dc
	touch $@
FUNCTION_DONE := $(foreach c,$(FUNCCELLS),$(foreach k,$(FUNCTIONAL_CORNERS),$(B)/$(c)/function.$(k).done)) \
                 $(foreach c,$(DCCELLS),$(B)/$(c)/dctest.done)
function: $(FUNCTION_DONE)

docs/datasheet.md: $(B)/views.done $(VMIN_DONE) $(B)/kit.done quorumcells/datasheet.py
	$(PY) -m quorumcells.datasheet

datasheet: docs/datasheet.md

# the three 2-input C-element topologies side by side (§11, reported, not gated), and the
# kit's maj3_1 in its two environments: docs/c2-report.md and build/report/c2_trio.json
# from the results the datasheet read
docs/c2-report.md: docs/datasheet.md $(B)/kit.done quorumcells/report.py
	$(PY) -m quorumcells.report
.PHONY: report
report: docs/c2-report.md
all: docs/c2-report.md

# the independent SPICE bench re-measures each Liberty entry type and each
# datasheet figure (bench/) at every Liberty corner: a gate of the build
BENCHSRC := $(wildcard bench/*.py bench/decks/*)
# (one ngspice session at a time per corner: make runs the corners side by side)
define bench_corner
$$(B)/bench.$(1).done: docs/datasheet.md $$(BENCHSRC) $$(wildcard cells/*/cell.yaml) \
                       compare/kit_cells.yaml $$(B)/kit.done \
                       $$(foreach c,$$(CHARCELLS),$$(B)/$$(c)/pex.done)
	$$(PY) -m bench $$(VIEWS_DIR)/qc12t__$(1).lib --corner $(1) --datasheet docs/datasheet.md \
	  --report build/bench/report.$(1).txt --jobs 1
	touch $$@
endef
$(foreach k,$(LIBERTY_CORNERS),$(eval $(call bench_corner,$(k))))
# and, at each Vmin corner, its own Vmin deck and judge (bench/vmin.py) against
# the datasheet's Vmin and supply windows of every cell whose card asks for
# Vmin, and against the Vmin of the kit's rows where the datasheet has them
define bench_vmin_corner
$$(B)/bench-vmin.$(1).done: docs/datasheet.md $$(BENCHSRC) $$(wildcard cells/*/cell.yaml) \
                            compare/kit_cells.yaml $$(B)/kit.done \
                            $$(foreach c,$$(VMINCELLS),$$(B)/$$(c)/pex.done)
	$$(PY) -m bench.vmin --corner $(1) --datasheet docs/datasheet.md \
	  --report build/bench/vmin.$(1).txt --jobs 1
	touch $$@
endef
$(foreach k,$(VMIN_CORNERS),$(eval $(call bench_vmin_corner,$(k))))
BENCH_DONE := $(foreach k,$(LIBERTY_CORNERS),$(B)/bench.$(k).done) \
              $(foreach k,$(VMIN_CORNERS),$(B)/bench-vmin.$(k).done)

# OpenSTA with each corner's Liberty against ngspice on a chain of extracted
# cells (§4, `correlation` in the spec's numbers). The measurement is a gate
# (exit 2: a Liberty, netlist, tool or figure missing fails the build); its
# verdict, pass or miss (exit 1), is written to build/correlation/<corner>.json,
# judged by tests/test_views_correlation.py and, when missed, printed on the
# list of unmet figures
define correlation_corner
$$(B)/correlation.$(1).done: $$(B)/views.done
	$$(PY) -m quorumcells.views.correlation --corner $(1) || test $$$$? -eq 1
	touch $$@
endef
$(foreach k,$(LIBERTY_CORNERS),$(eval $(call correlation_corner,$(k))))
CORRELATION_DONE := $(foreach k,$(LIBERTY_CORNERS),$(B)/correlation.$(k).done)
correlation: $(CORRELATION_DONE)

all: docs/datasheet.md $(BENCH_DONE) $(CORRELATION_DONE) $(FUNCTION_DONE) build/committed.done

unmet: | venvs
	$(PY) -m quorumcells.unmet

# ----------------------------------------------------------------- tests
# the tests, then the list of unmet figures (printed whatever the tests said)
test: all
	rc=0; $(PY) -m pytest -q -p no:cacheprovider tests || rc=$$?; \
	$(PY) -m quorumcells.unmet; exit $$rc

bench: $(BENCH_DONE)

# a benchmark, not a test: wall and CPU time, ngspice processes and transients per
# cell and corner, and the projected CI time (docs/benchmark.md: what was tried)
benchmark: | venvs
	$(PY) -m quorumcells.char.bench

clean:
	rm -rf $(B) build
