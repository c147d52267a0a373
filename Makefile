PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all signoff test sources update sim clean

all: test signoff

# Generated testbench parts: build/generated is compared with the committed copies by signoff's rebuilt check,
# and `make update` renews the committed copies
sources:
	mkdir -p build/generated
	$(PYTHON) -m malor.prbs build/generated/prbs7.spice

update: sources
	cp build/generated/prbs7.spice benches/lib/prbs7.spice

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
