# lattice-quarter: build, simulate, test
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

.PHONY: all cells test pytest signoff sim pending clean

all: cells

# the one generated netlist pair
cells: cells/lq_coef1.spice cells/lq_coef2.spice
cells/lq_coef1.spice cells/lq_coef2.spice: cells/coef_units.py
	python3 cells/coef_units.py

# README's test command: own tests, then the whole sign-off on every configuration
# The pending list is printed whether or not sign-off passes.
test: cells pytest
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

# one bench at one corner while designing: make sim BENCH=step CORNER=tt
BENCH ?= step
CORNER ?= tt
sim: cells
	signoff sim signoff/lattice_quarter.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
