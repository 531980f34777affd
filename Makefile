# TARGE: `make` draws the cells and writes their views; `make check` runs the unit tests, the
# build and the sign-off of each library, printing each stage's time beside its budget.
# Per-cell targets (build/t8/gds/targe_t8__inv_1.gds) let a planted fault remake one cell alone.

# the project's Python: TARGE_PYTHON where it is given, else a virtual environment made here from
# pyproject.toml by the first target that needs it
PY3 ?= python3
PYTHON := $(or $(TARGE_PYTHON),$(CURDIR)/.venv/bin/python)
VENV := $(if $(filter $(CURDIR)/.venv/bin/python,$(PYTHON)),.venv/installed.stamp)
# sign-off's fault builds run this Makefile in a copy of the tree, with the same Python
export TARGE_PYTHON := $(PYTHON)
TARGE  := $(PYTHON) -m targe.cli
STAGE  := $(PYTHON) -m targe.stage
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

CELLS_T8 := inv_1 tap_1 cpl_xor2_1
T8_NAMES := $(addprefix targe_t8__,$(CELLS_T8))
CELLS_T7 := $(CELLS_T8)
T7_NAMES := $(addprefix targe_t7__,$(CELLS_T7))
CORE     := $(wildcard src/targe/*.py src/targe/io/*.py) rules/sky130.toml
RETARGET := $(wildcard src/targe/retarget/*.py) spec/spec.toml templates/t7.toml


.PHONY: all t8 t7 check test test-extracted check-retarget signoff-t8 signoff-t7 signoff reports clean venv
all: t8 t7

venv: $(VENV)
.venv/installed.stamp: pyproject.toml
	@$(PY3) -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' || \
	 { echo "make: $(PY3) is not a Python of 3.11 or newer with venv; set PY3 or TARGE_PYTHON" >&2; exit 1; }
	$(PY3) -m venv .venv
	.venv/bin/python -m pip install -q --disable-pip-version-check --upgrade pip
	.venv/bin/python -m pip install -q --disable-pip-version-check -e .
	@touch $@
# A library's views in one run of the tool each; the per-view rules below remake one view alone.
t8: build/t8/views.stamp
t7: build/t7/views.stamp
build/t8/views.stamp: $(foreach c,$(CELLS_T8),cells/$(c).py cells/$(c).spice cells/$(c).toml) templates/t8.toml $(CORE) | $(VENV)
	$(TARGE) draw $(CELLS_T8) --template templates/t8.toml --out build
	@touch $@
build/t7/views.stamp: build/t8/views.stamp $(foreach c,$(CELLS_T7),cells/$(c).spice cells/$(c).toml) $(CORE) $(RETARGET) | $(VENV)
	$(TARGE) retarget $(foreach c,$(T8_NAMES),build/t8/record/$(c).json) --to templates/t7.toml --out build
	$(TARGE) site --template templates/t7.toml --out build
	@touch $@

# One rule per view, so that a fault's build remakes only the view it names.
build/t8/gds/targe_t8__%.gds: cells/%.py cells/%.spice cells/%.toml templates/t8.toml $(CORE) | $(VENV)
	$(TARGE) draw $* --template templates/t8.toml --out build --only gds
build/t8/lef/targe_t8__%.lef: cells/%.py cells/%.spice cells/%.toml templates/t8.toml $(CORE) | $(VENV)
	$(TARGE) draw $* --template templates/t8.toml --out build --only lef
build/t8/cdl/targe_t8__%.cdl: cells/%.py cells/%.spice cells/%.toml templates/t8.toml $(CORE) | $(VENV)
	$(TARGE) draw $* --template templates/t8.toml --out build --only cdl
build/t8/record/targe_t8__%.json: cells/%.py cells/%.spice cells/%.toml templates/t8.toml $(CORE) | $(VENV)
	$(TARGE) draw $* --template templates/t8.toml --out build --only record
build/t8/mag/targe_t8__%.mag: cells/%.py cells/%.spice cells/%.toml templates/t8.toml $(CORE) | $(VENV)
	$(TARGE) draw $* --template templates/t8.toml --out build --only mag

# t7 views come from the t8 record and the source schematic alone (never the cell's draw()).
build/t7/gds/targe_t7__%.gds: build/t8/record/targe_t8__%.json cells/%.spice cells/%.toml $(CORE) $(RETARGET) | $(VENV)
	$(TARGE) retarget $< --to templates/t7.toml --out build --only gds
build/t7/lef/targe_t7__%.lef: build/t8/record/targe_t8__%.json cells/%.spice cells/%.toml $(CORE) $(RETARGET) | $(VENV)
	$(TARGE) retarget $< --to templates/t7.toml --out build --only lef
build/t7/cdl/targe_t7__%.cdl: build/t8/record/targe_t8__%.json cells/%.spice cells/%.toml $(CORE) $(RETARGET) | $(VENV)
	$(TARGE) retarget $< --to templates/t7.toml --out build --only cdl
build/t7/record/targe_t7__%.json: build/t8/record/targe_t8__%.json cells/%.spice cells/%.toml $(CORE) $(RETARGET) | $(VENV)
	$(TARGE) retarget $< --to templates/t7.toml --out build --only record
build/t7/mag/targe_t7__%.mag: build/t8/record/targe_t8__%.json cells/%.spice cells/%.toml $(CORE) $(RETARGET) | $(VENV)
	$(TARGE) retarget $< --to templates/t7.toml --out build --only mag
build/t7/lef/targe_t7site.lef: templates/t7.toml $(CORE) | $(VENV)
	$(TARGE) site --template templates/t7.toml --out build

# Plan step 3: each library extracted by sign-off (build/extracted/CELL.spice), characterised at
# every corner of its limits file in one pool of workers, its Liberty (build/lib/tN) and Verilog
# (build/tN/verilog) written. `make update-views` copies the built views into views/tN, which
# sign-off's [[rebuilt]] compares with the built ones.
CHAR_SRC := $(wildcard src/targe/char/*.py src/targe/views/*.py) spec/spec.toml
.PHONY: char update-views
char: build/char.stamp
build/%/extract.stamp: build/%/views.stamp signoff/%.toml signoff/%.limits.toml
	signoff extract signoff/$*.toml
	@touch $@
build/char.stamp: build/t8/extract.stamp build/t7/extract.stamp $(CHAR_SRC) $(wildcard cells/*.toml) $(CORE) | $(VENV)
	$(TARGE) char t8 t7
	$(TARGE) views t8 t7
	@touch $@
update-views: all char
	for t in t8 t7; do rm -rf views/$$t && mkdir -p views/$$t/lef views/$$t/lib views/$$t/verilog views/$$t/cdl && \
	  cp build/$$t/lef/*.lef views/$$t/lef/ && cp build/lib/$$t/*.lib views/$$t/lib/ && \
	  cp build/$$t/verilog/*.v views/$$t/verilog/ && cp build/$$t/cdl/*.cdl views/$$t/cdl/ || exit 1; done

test: | $(VENV)
	$(PYTHON) -m pytest -q -m "not extracted" tests

# t7's rise/fall and true/complement skew against t8's, from the Liberty just written
check-retarget: char | $(VENV)
	$(PYTHON) -m targe.check.retarget

# tests that simulate the netlists `signoff extract` wrote
test-extracted: char
	$(PYTHON) -m pytest -q -m extracted tests

# the per-corner model deck that every simulation includes
build/models/%.spice: $(wildcard src/targe/char/models.py) | $(VENV)
	$(TARGE) models $* --out build

signoff-t8: t8
	signoff run signoff/t8.toml
signoff-t7: t7
	signoff run signoff/t7.toml

# Both libraries side by side (the plan's section 15: split cores); each run's output is kept
# whole and printed in turn, and either failing fails the stage.
signoff: t8 t7 char blocks
	@mkdir -p build/logs
	@signoff run signoff/t8.toml > build/logs/signoff-t8.out 2>&1 & p8=$$!; \
	 signoff run signoff/t7.toml > build/logs/signoff-t7.out 2>&1 & p7=$$!; \
	 wait $$p8; r8=$$?; wait $$p7; r7=$$?; \
	 cat build/logs/signoff-t8.out build/logs/signoff-t7.out; \
	 test $$r8 -eq 0 && test $$r7 -eq 0

# The stages of the plan's section 15, each timed against its 2-core budget.
check:
	@t0=$$(date +%s); $(MAKE) --no-print-directory venv && \
	 echo "stage install: $$(( $$(date +%s) - t0 )) s (counted in install_and_unit_tests_min)"
	$(STAGE) install_and_unit_tests_min -- $(MAKE) --no-print-directory test
	$(STAGE) draw_retarget_views_min -- $(MAKE) --no-print-directory all
	$(STAGE) extract_and_characterise_min -- $(MAKE) --no-print-directory test-extracted check-retarget
	$(STAGE) blocks_min -- $(MAKE) --no-print-directory blocks block-reports
	$(STAGE) signoff_min -- $(MAKE) --no-print-directory signoff

clean:
	rm -rf build

# Short reports from the last sign-off runs (reports/area.md names the commit and the runs).
reports: | $(VENV)
	$(PYTHON) -m targe.reports area

# The plan's section 9: TARGE's cells against the kit's, extracted, at both corners of
# signoff/t8.limits.toml (targe compare CORNER); writes reports/compare_{tt,ss}.{md,csv}.
.PHONY: compare
compare: all | $(VENV)
	signoff extract signoff/t8.toml
	signoff extract signoff/t7.toml
	kit=$$($(PYTHON) -c 'from targe.compare import kit_cells; print(*kit_cells())') && test -n "$$kit" && \
	 signoff extract signoff/t8.toml $$kit
	$(TARGE) compare tt
	$(TARGE) compare ss

# a small routed block of each library, from block/slice.py through OpenROAD and KLayout
.PHONY: blocks
blocks: all char | $(VENV)
	for t in t8 t7; do mkdir -p build/block/$$t && \
	  LIB=$$t OUT=build/block/$$t PYTHON=$(PYTHON) openroad -exit -no_init block/flow.tcl > build/block/$$t/flow.log 2>&1 && \
	  $(PYTHON) block/stream.py $$t build/block/$$t || { tail -20 build/block/$$t/flow.log; exit 1; }; done

# timing at tt and ss and the figures of each routed block, then reports/block_tN.{md,png}
.PHONY: block-reports
block-reports: | $(VENV)
	for t in t8 t7; do test -f build/block/$$t/6_final.odb || { echo "make: no build/block/$$t/6_final.odb; run make blocks" >&2; exit 1; }; \
	  for c in tt ss; do LIB=$$t CORNER=$$c OUT=build/block/$$t openroad -exit -no_init block/sta.tcl > build/block/$$t/sta_$$c.log 2>&1 || \
	    { tail -20 build/block/$$t/sta_$$c.log; exit 1; }; done; \
	  OUT=build/block/$$t openroad -exit -no_init block/figures.tcl > build/block/$$t/figures.log 2>&1 || \
	    { tail -20 build/block/$$t/figures.log; exit 1; }; done
	$(PYTHON) block/report.py
