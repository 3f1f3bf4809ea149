# ==========================================================================
#  Makefile   hebstack build, benches and sign-off
# ==========================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCH    ?= residue
CORNER   ?= tt

.PHONY: all tables budget logic adc sim test check clean

all: tables logic

# --------------------------------------------------------------------------
#  Build
# --------------------------------------------------------------------------

tables:
	$(PYTHON) design/gmid.py --out build/tables

budget:
	$(PYTHON) design/budget.py

logic: build/logic/adc_cosim

build/logic/adc_cosim: rtl/adc_correct.sv rtl/adc_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ rtl/adc_cosim.sv rtl/adc_correct.sv

# --------------------------------------------------------------------------
#  Benches
# --------------------------------------------------------------------------

adc: all
	$(SIGNOFF) sim signoff/adc.toml adc --corner tt

sim: all
	$(SIGNOFF) sim signoff/adc.toml $(BENCH) --corner $(CORNER)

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
