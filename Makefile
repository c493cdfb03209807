# acablereceiver build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
CODES := 0,1,2,3,4,5,6,7
CODE_TABLE_RUNS ?= runs

.PHONY: all generated layout layout-png eye prbs15 crossings cable-compare rc-extraction jitter-map code-table code-corners datasheet pytest signoff test clean

all: generated layout

# generated bench inputs
generated: benches/prbs7.inc benches/prbs15_piece.inc build/benches/channel_probed.sp build/benches/offset_filter_probed.sp \
  build/benches/tail_servo_probed.sp build/benches/channel_currents.sp

benches/prbs7.inc: benches/prbs.py
	$(PYTHON) benches/prbs.py $@

benches/prbs15_piece.inc: benches/prbs.py
	$(PYTHON) benches/prbs.py --pattern prbs15-piece $@

# loops opened for the Tian probes
build/benches/channel_probed.sp: circuits/channel.sp benches/open_loop.py
	$(PYTHON) benches/open_loop.py $< channel xinj 2 ctrl $@

build/benches/offset_filter_probed.sp: circuits/offset_filter.sp benches/open_loop.py
	$(PYTHON) benches/open_loop.py $< offset_filter xamp 2 ctrl $@

build/benches/tail_servo_probed.sp: circuits/tail_servo.sp benches/open_loop.py
	$(PYTHON) benches/open_loop.py $< tail_servo xmf1 1 drain $@

# each block's ground return through its own 0 V source
build/benches/channel_currents.sp: circuits/channel.sp benches/ground_probe.py benches/open_loop.py $(wildcard circuits/*.sp)
	$(PYTHON) benches/ground_probe.py $< channel $@ --library circuits

# equalizer core layout, with the EXTBlock that Magic leaves off the resistors
layout: build/layout/eq_core.gds

build/layout/eq_core.gds: layout/eq_core.tcl layout/add_extblock.py
	mkdir -p build/layout
	rm -f $@
	EQ_CORE_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/eq_core.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@# Magic exits with 0 after an error in its script
	@if grep -q '^Error' build/layout/magic.log || test ! -s $@; then \
	  tail -20 build/layout/magic.log; echo "layout: Magic did not finish $@"; exit 1; fi
	grep '^eq_core:' build/layout/magic.log
	$(KLAYOUT_PYTHON) layout/add_extblock.py $@

# layout picture for the datasheet, committed
layout-png: build/layout/eq_core.gds layout/eq_core_png.py
	$(KLAYOUT_PYTHON) layout/eq_core_png.py build/layout/eq_core.gds doc/eq_core_layout.png

# eye at the typical corner, both source swings, drawn at 0.2 V (needs matplotlib)
eye: generated
	$(SIGNOFF) sim signoff/channel.toml eye --corner tt --at source_vpp=0.2,0.4
	$(PYTHON) doc/plots.py eye --run build/signoff/channel.sim.eye/spec/eye/tt_source_vpp_0.2 --out build/eye_tt.png

# PRBS15 piece with the longest runs, no row judges it
prbs15: generated
	$(SIGNOFF) sim signoff/channel.toml eye_prbs15 --corner ss_cold,tt --at source_vpp=0.2

# Each block's shortest bench at the crossings of the specification's ranges,
# kept out of signoff/ so that CI does not run it. The figures go to runs/,
# failures too, so a missed row does not stop the copy.
crossings: generated layout
	-$(SIGNOFF) run crossings/channel_crossings.toml
	cp build/signoff/channel_crossings/spec/values.csv runs/crossings_$$(date +%Y-%m-%d).csv
	@echo "crossings: wrote runs/crossings_$$(date +%Y-%m-%d).csv"

# Eye on the bridged-T cable and on the RLGC ladder at tt and at the corners of
# worst jitter and eye height, outside CI. A missed row is a result, so the run's
# exit status is ignored, and sweeps/cable_compare.py fails on any missing figure.
cable-compare: generated layout
	rm -rf build/signoff/cable_compare
	@start=$$(date +%s); \
	$(SIGNOFF) sim sweeps/cable_compare.toml eye eye_ladder --corner tt,ss_cold,ss_hot_bcs --at source_vpp=0.2 \
	  -j 2 --out build/signoff/cable_compare || true; \
	wall=$$(( $$(date +%s) - start )); \
	echo "cable-compare: signoff sim took $$wall s on 2 cores"; \
	$(PYTHON) sweeps/cable_compare.py --corners tt,ss_cold,ss_hot_bcs --wall-s $$wall --cores 2

# Eye and boost with the core extracted with wire resistance as well as
# capacitance (sweeps/rc_extraction.toml), beside the same benches of the
# channel's configuration, at tt and ss_hot_bcs, outside CI. The script runs
# both, two runs at a time, and fails on any missing figure.
rc-extraction: generated layout
	rm -rf build/signoff/rc_extraction
	$(PYTHON) sweeps/rc_extraction.py --signoff $(SIGNOFF)

# Every hf and mf code pair at the four corners, outside CI (81 min on 6
# cores). A failing pair is a result, so the run's exit status is ignored and
# sweeps/jitter_map.py records every pair, failures too, in runs/ and draws the
# maps into doc/. Needs matplotlib.
jitter-map: generated layout
	rm -rf build/signoff/jitter_map
	@start=$$(date +%s); \
	$(SIGNOFF) run sweeps/jitter_map.toml -j $(JOBS) || true; \
	wall=$$(( $$(date +%s) - start )); \
	echo "jitter-map: signoff run took $$wall s on $(JOBS) cores"; \
	$(PYTHON) sweeps/jitter_map.py --wall-s $$wall --cores $(JOBS)

# Equalizer codes by cable length at tt and ss_cold, outside CI: the model
# over every code pair on each ladder length, then the chosen pair and its
# neighbours on transistors. JOBS counts ngspice runs and model runs apart, so
# JOBS=2 runs up to two of each. A failed run is a result that
# sweeps/code_table.py records with its reason in CODE_TABLE_RUNS.
code-table: JOBS = 2
code-table: generated layout
	$(PYTHON) sweeps/code_table.py --corners tt,ss_cold --jobs $(JOBS) --runs $(CODE_TABLE_RUNS) \
	  --command "make code-table JOBS=$(JOBS) CODE_TABLE_RUNS=$(CODE_TABLE_RUNS)"

# Codes at every corner of the channel's configuration on the bridged-T cable, as
# make code-table chooses them by length, outside CI. The tables are renamed
# into runs/ so that they stand beside the table by length.
code-corners: JOBS = 2
code-corners: generated layout
	$(PYTHON) sweeps/code_table.py --config sweeps/code_corners.toml --lengths 6 --jobs $(JOBS) \
	  --work build/code_corners --runs build/code_corners_runs --command "make code-corners JOBS=$(JOBS)"
	@for file in build/code_corners_runs/code_table_*.csv build/code_corners_runs/code_model_map_*.csv \
	  build/code_corners_runs/code_table_*_run.txt; do \
	  name=$$(basename $$file | sed -e 's/^code_table_/code_corners_/' -e 's/^code_model_map_/code_corners_model_map_/'); \
	  cp $$file runs/$$name; echo "code-corners: wrote runs/$$name"; done

# Datasheet plots into doc/, outside CI. make datasheet needs matplotlib
# (python3 -m pip install matplotlib). A missed row still gives a curve, so the
# runs' exit status is ignored and doc/plots.py fails on any missing input. The
# old run folders are removed first, so that a run that stops early leaves
# nothing to plot. The code maps are drawn from the newest make code-corners run
# in runs/.
datasheet: generated layout
	rm -rf build/signoff/channel.sim.eye build/signoff/channel.sim.ctle_ac build/signoff/channel.sim.offset build/signoff/channel.sim.model
	-$(SIGNOFF) sim signoff/channel.toml eye --corner tt,ss_cold,ss_hot_bcs --at source_vpp=0.2 -j 2
	-$(SIGNOFF) sim signoff/channel.toml ctle_ac --corner tt --at hf_code=$(CODES) --at mf_code=$(CODES) -j 2
	-$(SIGNOFF) sim signoff/channel.toml offset --corner tt --samples 30 --at hf_code=0 --at mf_code=0 -j 2
	-$(SIGNOFF) sim signoff/channel.toml model --corner tt
	$(PYTHON) doc/plots.py

pytest:
	$(PYTHON) -m pytest -v tests

# every configuration, timed
signoff: generated layout
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  echo "signoff: running $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	  echo "signoff: $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build spec
