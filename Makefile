# lattice-quarter: build, simulate, test
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

.PHONY: all cells test pytest signoff sim sine300 cost crossings offset-spread pending clean

all: cells

# generated netlists
cells: cells/lq_coef1.spice cells/lq_coef2.spice cells/lq_clkgen.spice benches/stab_sections.sp
cells/lq_coef1.spice cells/lq_coef2.spice: cells/coef_units.py
	python3 cells/coef_units.py
cells/lq_clkgen.spice: cells/clkgen_gates.py
	python3 cells/clkgen_gates.py
benches/stab_sections.sp: benches/stab_sections.py $(wildcard cells/*.spice)
	python3 benches/stab_sections.py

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

# robustness run: the whole macro for 300 cycles of a +-1 uA, 1 kHz sine at each corner, run
# side by side; prints the cycles completed and the CPU time, and fails unless all 300 ran
SINE_CORNERS ?= tt slow_cold fast_hot
sine300: cells
	@mkdir -p build/sine300
	@for corner in $(SINE_CORNERS); do \
	  ( /usr/bin/time -f "cpu_s = %U" signoff sim signoff/lattice_quarter.toml sine300 --corner $$corner --out build/sine300/$$corner \
	    > build/sine300/$$corner.txt 2>&1 ) & \
	done; wait
	@status=0; for corner in $(SINE_CORNERS); do \
	  cycles=$$(sed -n 's/.*cycles_completed *= *\([0-9]*\).*/\1/p' build/sine300/$$corner.txt | tail -n 1); \
	  cpu=$$(sed -n 's/^cpu_s = //p' build/sine300/$$corner.txt); \
	  echo "$$corner: $${cycles:-0} of 300 cycles, $$cpu s of CPU"; \
	  grep -m 1 -i "timestep too small" build/sine300/$$corner.txt || true; \
	  [ "$${cycles:-0}" -ge 300 ] || status=1; \
	done; exit $$status

# benchmark: lq_top and lq_filter alone (ideal phases) side by side at tt for the same 20 cycles;
# prints CPU seconds, accepted and rejected points a clock period for each, and their ratio
cost: cells
	@mkdir -p build/cost
	@for bench in costtop costfilter; do \
	  signoff sim signoff/lattice_quarter.toml $$bench --corner tt -j 1 --out build/cost/$$bench \
	    > build/cost/$$bench.txt 2>&1 & \
	done; wait
	python3 -m lq.cost build/cost/costtop/spec/costtop/tt/run.log build/cost/costfilter/spec/costfilter/tt/run.log --cycles 20

# each block's shortest bench once at the crossings of the ranges (benches/crossings.toml), outside
# CI; prints every row's line and fails if any bench fails or misses a row
CROSS_CORNERS ?= fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives
CROSS_BENCHES ?= clock biasstart filterstep filterstab
crossings: cells
	@mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSS_CORNERS) -j 3 --out build/crossings/$$bench \
	    > build/crossings/$$bench.txt 2>&1 & \
	done; wait
	@status=0; for bench in $(CROSS_BENCHES); do \
	  echo "== $$bench"; grep -E "^row |error|stopped|failed" build/crossings/$$bench.txt || true; \
	  ! grep -qE "^row .*(missed|not measured)|error" build/crossings/$$bench.txt || status=1; \
	done; exit $$status

clean:
	rm -rf build

# design aid, recorded in the offset budget: 8 mismatch samples of lq_filter alone at zero input,
# ideal phases and bias lines, the output offset after 40 cycles at tt
offset-spread: cells
	@mkdir -p build
	signoff sim signoff/lattice_quarter.toml offsetspread --corner tt --samples 8 -j 2 \
	  --out build/offset-spread > build/offset-spread.txt 2>&1 || { tail -n 20 build/offset-spread.txt; exit 1; }
	@for log in build/offset-spread/spec/offsetspread/tt_sample_*/run.log; do \
	  sample=$${log%/run.log}; sample=$${sample##*_}; \
	  sed -n "s/^offset_na = /$$sample /p" $$log; \
	 done | sort -n | awk '{ printf "sample %d: %8.2f nA\n", $$1, $$2; n++; sum += $$2; squares += $$2 * $$2 } \
	  END { if (n < 8) { print "only " n " of 8 samples ran"; exit 1 } \
	    mean = sum / n; printf "mean %.2f nA, sigma %.2f nA over %d samples\n", mean, sqrt((squares - n * mean * mean) / (n - 1)), n }'
