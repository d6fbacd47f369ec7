PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ifchain.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout

include syn/Makefile.inc

.PHONY: all build layout sim seq flow model noise-shares test pytest signoff pending ppm-worst-offset crossed-corners release-5ns datasheet clean

all: build

STAGE_GDS := build/layout/stage1.gds build/layout/stage2.gds build/layout/stage3.gds
CELL_GDS := build/layout/control.gds build/layout/rectifier.gds build/layout/bias_mirror.gds
LEAF_GDS := $(STAGE_GDS) $(CELL_GDS)
STRIP := build/layout/ifchain.gds build/layout/ifchain.lef

build: build/syn/sequencer.v build/syn/sequencer.spice build/syn/sequencer.vvp $(LEAF_GDS) $(STRIP)

# LAYOUT
# The strip's LEF is written by Magic from its GDS. doc/stage1_layout.png and
# doc/strip_layout.png are generated here and committed.
layout: $(LEAF_GDS) $(STRIP) doc/stage1_layout.png doc/strip_layout.png

$(STAGE_GDS): build/layout/%.gds: layout/stage.py layout/draw.py
	mkdir -p build/layout
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/stage.py $* $@

$(CELL_GDS): build/layout/%.gds: layout/%.py layout/draw.py
	mkdir -p build/layout
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/$*.py $@

build/layout/ifchain.gds: layout/ifchain.py layout/draw.py $(LEAF_GDS)
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/ifchain.py build/layout $@

build/layout/ifchain.lef: build/layout/ifchain.gds layout/lef.tcl
	cd build/layout && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/lef.tcl > lef.log 2>&1 || { cat lef.log; exit 1; }
	test -s $@

doc/stage1_layout.png: build/layout/stage1.gds layout/snapshot.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/snapshot.py -rd gds=$< -rd png=$@ -rd width=600 -rd height=380

doc/strip_layout.png: build/layout/ifchain.gds layout/snapshot.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/snapshot.py -rd gds=$< -rd png=$@ -rd width=1200 -rd height=360

sim: build
	$(SIGNOFF) sim $(CONFIG) ppm --corner tt

# Sequencer testbench and reset test, RTL and gates
seq: build/syn/sequencer.v
	$(PYTHON) verif/run_seq.py --out build/seq

# The sequencer through ORFS, then its violations and its slack at the slow and fast corners
flow:
	$(PYTHON) flow/run.py --work build/flow

# The model bench at tt, which leaves the fitted card and the compiled model in build/model/spec/model/tt/
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model

# Each stage's share of the input noise at tt. The extracted strip is flat, so the shares are
# taken on the schematic, whose device names keep the stage.
noise-shares: build
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --schematic --out build/noise_shares
	$(PYTHON) -m ifmeas noise --dir build/noise_shares/spec/noise/tt --shares noise_shares.txt

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each whole. Each run's output is also kept in build/logs/, and
# the lines of checks and items that did not pass, with the verdicts, are printed again at the end,
# where the tail of a CI log shows them.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: build
	mkdir -p build/logs
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	    { $(SIGNOFF) run $$config 2>&1; echo $$? > build/logs/$$name.status; } | tee build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; done; \
	  $(PYTHON) scripts/bench_times.py build/signoff/ifchain/spec || status=1; \
	  echo "VERDICTS (repeated from the runs above: checks and items that did not pass, and each last line)"; \
	  for config in $(CONFIGS); do grep -E "^(FAIL|ERROR|OPEN) |^ +(fail|error) |^SIGNOFF " \
	    build/logs/$$(basename $$config .toml).log | cut -c1-240; done; exit $$status

pending:
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

test: build pytest signoff pending

# The ppm bench at the three corners, with the mismatch of the offset run's worst seed.
ppm-worst-offset: build
	$(PYTHON) scripts/ppm_worst_offset.py --config $(CONFIG) --corners tt,slow_cold,fast_hot --record doc/runs/ppm_worst_offset.txt

# The short benches once at each crossed corner, recorded in doc/runs/ with any row they miss.
# SIM_FLAGS passes options to signoff sim, for example SIM_FLAGS="-j 5" beside other runs.
CROSSED := ss_low_hot,ff_low_hot,ff_high_cold,ss_fast_passives,ff_slow_passives
SIM_FLAGS ?=
crossed-corners: build
	mkdir -p doc/runs
	echo "Written by make crossed-corners: signoff sim scripts/crossed_corners.toml, run on $$(date +%F)." > build/crossed.txt
	status=0; $(SIGNOFF) sim $(SIM_FLAGS) scripts/crossed_corners.toml ac noise stability startup ppm overload \
	    --corner $(CROSSED) --samples 0 --out build/crossed >> build/crossed.txt || status=$$?; \
	  grep -v "^Not a sign-off" build/crossed.txt > doc/runs/crossed_corners.txt; \
	  echo "signoff sim exit status: $$status" >> doc/runs/crossed_corners.txt; exit $$status

# The startup bench with the precharge released 5 ns after enable, at the three locked corners,
# recorded in doc/runs/ with each stage input's error at the release.
release-5ns: build
	mkdir -p doc/runs
	echo "Written by make release-5ns: signoff sim signoff/ifchain.toml startup --at release=5e-9, run on $$(date +%F)." > build/release_5ns.txt
	status=0; $(SIGNOFF) sim $(SIM_FLAGS) $(CONFIG) startup --corner tt,slow_cold,fast_hot --at release=5e-9 \
	    --out build/release_5ns >> build/release_5ns.txt || status=$$?; \
	  grep -v "^Not a sign-off" build/release_5ns.txt > doc/runs/release_5ns.txt; \
	  echo "signoff sim exit status: $$status" >> doc/runs/release_5ns.txt; exit $$status

clean:
	rm -rf build

# DATASHEET
# The plots and the row table in doc/datasheet/ are made from a whole signoff run and committed.
RUN ?= build/signoff
datasheet:
	PYTHONPATH=. $(PYTHON) scripts/datasheet.py --run $(RUN) --out doc/datasheet
