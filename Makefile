# ==========================================================================
#  Makefile   hebstack build, benches and sign-off
# ==========================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCH    ?= residue
CORNER   ?= tt
JOBS     ?= $(shell nproc)

.PHONY: all tables budget logic adc sim crossings overload test check clean

all: tables logic stage-gds

# --------------------------------------------------------------------------
#  Build
# --------------------------------------------------------------------------

tables:
	$(PYTHON) design/gmid.py --out build/tables

budget:
	$(PYTHON) design/budget.py design/figures.json

logic: build/logic/adc_cosim

build/logic/adc_cosim: rtl/adc_correct.sv rtl/adc_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ rtl/adc_cosim.sv rtl/adc_correct.sv

# --------------------------------------------------------------------------
#  Layout
# --------------------------------------------------------------------------
# The stage's GDS is built and never committed. Its picture needs a Python
# with KLayout's module.

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout stage-gds

layout: stage-gds
	$(KLAYOUT_PYTHON) layout/plot.py --gds build/gds/stage.gds --out doc/stage_layout.png

stage-gds:
	$(PYTHON) layout/stage.py --out build/gds/stage.gds

# --------------------------------------------------------------------------
#  Benches
# --------------------------------------------------------------------------

adc: all
	$(SIGNOFF) sim signoff/adc.toml adc --corner tt

sim: all
	$(SIGNOFF) sim signoff/adc.toml $(BENCH) --corner $(CORNER)

# A crossing that misses a row still writes the table, so the run's
# exit status is passed on after it.
crossings: all
	$(SIGNOFF) run design/crossings.toml --out build/crossings -j $(JOBS); status=$$?; \
	$(PYTHON) design/crossings.py --spec build/crossings/spec --out doc/crossings.rst \
	    --run "make crossings on $$(git rev-parse --short HEAD)" && exit $$status

# The whole converter at three corners, about 25 CPU minutes each. A
# corner whose run fails is still named in the document, without figures.
overload: all
	$(SIGNOFF) sim design/overload.toml overload --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	    --out build/overload; status=$$?; \
	$(PYTHON) design/overload.py --runs build/overload/spec/overload --out doc/overload.rst && exit $$status

# --------------------------------------------------------------------------
#  Tests and sign-off
# --------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: all test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
