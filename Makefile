# acablereceiver build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all generated eye prbs15 pytest signoff test clean

all: generated

# generated bench inputs
generated: benches/prbs7.inc benches/prbs15_piece.inc build/benches/channel_probed.sp build/benches/offset_filter_probed.sp

benches/prbs7.inc: benches/prbs.py
	$(PYTHON) benches/prbs.py $@

benches/prbs15_piece.inc: benches/prbs.py
	$(PYTHON) benches/prbs.py --pattern prbs15-piece $@

# loops opened for the Tian probes
build/benches/channel_probed.sp: circuits/channel.sp benches/open_loop.py
	$(PYTHON) benches/open_loop.py $< channel xinj 2 ctrl $@

build/benches/offset_filter_probed.sp: circuits/offset_filter.sp benches/open_loop.py
	$(PYTHON) benches/open_loop.py $< offset_filter xamp 2 ctrl $@

# eye at the typical corner, both source swings
eye: generated
	$(SIGNOFF) sim signoff/channel.toml eye --corner tt --at source_vpp=0.2,0.4

# PRBS15 piece with the longest runs, no row judges it
prbs15: generated
	$(SIGNOFF) sim signoff/channel.toml eye_prbs15 --corner ss_cold,tt --at source_vpp=0.2

pytest:
	$(PYTHON) -m pytest -v tests

# every configuration, timed
signoff: generated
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
