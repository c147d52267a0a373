PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all signoff test sources sim crossings clean

all: test signoff

# Generated testbench parts, rebuilt from their generators
sources: benches/lib/prbs7.spice

benches/lib/prbs7.spice: malor/prbs.py
	$(PYTHON) -m malor.prbs

test: sources
	$(PYTHON) -m pytest -q tests

# Every configuration, then the open items
signoff: sources
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# One testbench at one corner while designing: make sim BENCH=eye CORNER=tt
sim: sources
	signoff sim signoff/malor.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
