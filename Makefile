# TARGE: `make` draws the cells and writes their views; `make check` runs the unit tests, the
# build and the sign-off of each library, printing each stage's time beside its budget.
# Per-cell targets (build/t8/gds/targe_t8__inv_1.gds) let a planted fault remake one cell alone.

PYTHON ?= python3
TARGE  := $(PYTHON) -m targe.cli
STAGE  := $(PYTHON) -m targe.stage
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

CELLS_T8 := inv_1 tap_1
T8_NAMES := $(addprefix targe_t8__,$(CELLS_T8))
T8_VIEWS := $(foreach c,$(T8_NAMES),build/t8/gds/$(c).gds build/t8/lef/$(c).lef build/t8/cdl/$(c).cdl build/t8/record/$(c).json)
CORE     := $(wildcard src/targe/*.py src/targe/io/*.py) rules/sky130.toml

.PHONY: all t8 check test signoff-t8 clean
all: t8
t8: $(T8_VIEWS)

# One rule per view, so that a fault's build remakes only the view it names.
build/t8/gds/targe_t8__%.gds: cells/%.py cells/%.spice cells/%.toml templates/t8.toml $(CORE)
	$(TARGE) draw $* --template templates/t8.toml --out build --only gds
build/t8/lef/targe_t8__%.lef: cells/%.py cells/%.spice cells/%.toml templates/t8.toml $(CORE)
	$(TARGE) draw $* --template templates/t8.toml --out build --only lef
build/t8/cdl/targe_t8__%.cdl: cells/%.py cells/%.spice cells/%.toml templates/t8.toml $(CORE)
	$(TARGE) draw $* --template templates/t8.toml --out build --only cdl
build/t8/record/targe_t8__%.json: cells/%.py cells/%.spice cells/%.toml templates/t8.toml $(CORE)
	$(TARGE) draw $* --template templates/t8.toml --out build --only record

test:
	$(PYTHON) -m pytest -q tests

signoff-t8: t8
	signoff run signoff/t8.toml

# The stages of the plan's section 15, each timed against its 2-core budget.
check:
	$(STAGE) install_and_unit_tests_min -- $(MAKE) --no-print-directory test
	$(STAGE) draw_retarget_views_min -- $(MAKE) --no-print-directory all
	$(STAGE) signoff_min -- $(MAKE) --no-print-directory signoff-t8

clean:
	rm -rf build
