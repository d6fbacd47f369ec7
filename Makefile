PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ifchain.toml

include syn/Makefile.inc

.PHONY: all build sim test pytest signoff pending ppm-worst-offset clean

all: build

build: build/syn/sequencer.v build/syn/sequencer.spice build/syn/sequencer.vvp

sim: build
	$(SIGNOFF) sim $(CONFIG) ppm --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

test: build pytest signoff pending

# The ppm bench at tt, with the mismatch of the offset run's worst seed.
ppm-worst-offset: build
	$(PYTHON) scripts/ppm_worst_offset.py --config $(CONFIG) --record doc/runs/ppm_worst_offset.txt

clean:
	rm -rf build
