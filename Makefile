# ----------------------------------------------------------------------------
# Makefile: build and check the Boxa cell library
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3.11
CELLS   := $(notdir $(wildcard cells/*))
DRAWN   := $(foreach cell,$(CELLS),$(if $(wildcard cells/$(cell)/$(cell).stick),$(cell)))
UNDRAWN := $(filter-out $(DRAWN),$(CELLS))
CELL    ?=

VENV    := .venv
HDL21   := build/venv-hdl21
PY      := $(VENV)/bin/python
HDLPY   := $(HDL21)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CORNERS := tt_025C_1v80 ss_100C_1v60
VIEWS   := lef cdl verilog

export PYTHONPATH := $(CURDIR)

.PHONY: all venv views characterise commit-views test rebuild signoff check clean report study

# ----------------------------------------------------------------------------
# Environments
# ----------------------------------------------------------------------------

all: views characterise commit-views

venv: $(VENV)/.done $(HDL21)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test,route]'
	touch $@

$(HDL21)/.done:
	$(PYTHON) -m venv $(HDL21)
	$(HDLPY) -m pip install --quiet hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# Layout, LEF and CDL of every drawn cell; with CELL=NAME only that cell's GDS
# and CDL, which is what a planted fault needs rebuilt. A cell table without a
# stick is not drawn yet, so only its CDL is built.
ifeq ($(CELL),)
views: venv $(addprefix view-,$(DRAWN)) $(addprefix cdl-,$(UNDRAWN))
else
views: venv layout-$(CELL)
endif

layout-%: venv cdl-%
	$(PY) -m boxa layout $*

cdl-%: venv
	$(HDLPY) -m boxa.cdl $* --out build/cdl/$*.cdl

view-%: layout-%
	mkdir -p build/mag
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) boxa/gds2mag.tcl > build/mag/$*.log 2>&1
	$(PY) -m boxa lef $*

# Liberty at tt and ss from the extracted netlists, then Verilog with the tt delays
characterise: venv
	signoff extract signoff/boxa.toml $(DRAWN)
	$(PY) -m boxa characterise $(DRAWN)
	$(PY) -m boxa liberty --out build/lib $(DRAWN)
	for cell in $(DRAWN); do $(PY) -m boxa verilog $$cell || exit 1; done

# Bench decks, written from each cell table: a truth bench for every cell,
# a comparison bench for every cell with kit counterparts, and a settle bench
# for the full adder, whose outputs must hold through edges that move its
# carry select
COMPARED := $(patsubst cells/%/cell.toml,%,$(shell grep -l '^\[\[counterpart\]\]' cells/*/cell.toml))
SETTLED  := boxa_fa_1

ifeq ($(CELL),)
views: $(addprefix truth-,$(CELLS)) $(addprefix compare-,$(COMPARED)) $(addprefix settle-,$(SETTLED))
endif

truth-%: venv
	$(PY) -m boxa truth $*

compare-%: venv
	$(PY) -m boxa compare $*

settle-%: venv
	$(PY) -m boxa settle $*

# Committed copies of the generated views
commit-views:
	for view in $(VIEWS); do mkdir -p $$view; cp build/$$view/* $$view/; done
	mkdir -p lib && cp build/lib/*.lib lib/
	mkdir -p benches && cp build/benches/*.sp benches/

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# Runs the comparison bench at tt and ss through signoff sim
report: views
	$(PY) -m boxa compare --report

# Stage study of doc/gdi_stage.rst: the candidate schematics, then the drawn
# cell and the kit pair as extracted, 15 conditions each
study: views
	$(PY) -m boxa.study
	signoff extract signoff/boxa.toml boxa_xnx2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1
	$(PY) -m boxa.study --extracted --out build/study_extracted
	$(PY) -m boxa.study --table
	$(PY) -m boxa.study --table --extracted --out build/study_extracted

# Full adder second stage of doc/gdi_stage.rst, on the candidate schematics
# only until boxa_fa_1 is drawn
.PHONY: study-fa
study: study-fa

study-fa: venv
	$(PY) -m boxa.study --study fa
	$(PY) -m boxa.study --study fa --table

# Narrower placements of each drawn cell, each routed or shown to have no
# wiring (exit 2 of tools/route.py)
.PHONY: route-study
route-study: venv
	@mkdir -p build/route
	@for place in cells/*/narrower/*.place; do \
	  cell=$$(basename $$(dirname $$(dirname $$place))); \
	  $(PY) tools/route.py $$cell $$place --out build/route/$$cell-$$(basename $$place .place).stick --complete --rounds 20000 --shrink 0; \
	  echo "$$place: exit $$?"; \
	done

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: venv
	$(PY) -m pytest -q

rebuild: venv
	rm -rf build/gds build/mag build/lef build/cdl build/verilog build/lib build/extracted build/char
	$(MAKE) views

# OpenROAD's pin access on every drawn cell's LEF in build/lef, placed in R0 and MX
.PHONY: pin-access
pin-access: venv
	$(PY) -m boxa.pin_access $(DRAWN)

signoff:
	signoff run signoff/boxa.toml

# Each step prints its minutes for the flow table of the README. The tests
# come after the build, because the second simulations read the extracted
# netlists and the built Liberty
check:
	@for step in venv rebuild pin-access characterise test signoff; do \
	  begin=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  awk -v step=$$step -v s=$$(( $$(date +%s) - begin )) 'BEGIN { printf "== %s: %.1f minutes\n", step, s / 60 }'; \
	done

clean:
	rm -rf build $(VENV)
