PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ifchain.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout

include syn/Makefile.inc

.PHONY: all build layout sim test pytest signoff pending ppm-worst-offset clean

all: build

build: build/syn/sequencer.v build/syn/sequencer.spice build/syn/sequencer.vvp

# LAYOUT
# doc/stage1_layout.png is generated here from the drawn GDS and committed.
layout: build/layout/stage1.gds doc/stage1_layout.png

build/layout/stage1.gds: layout/stage1.py
	mkdir -p build/layout
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/stage1.py $@

doc/stage1_layout.png: build/layout/stage1.gds layout/snapshot.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/snapshot.py -rd gds=$< -rd png=$@ -rd width=600 -rd height=380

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
