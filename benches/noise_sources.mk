# noise breakdown by source at the four sign-off corners, outside CI, three runs at a time
SIGNOFF ?= signoff
PYTHON ?= python3
NOISE_SOURCES_RUNS := build/noise-sources

.PHONY: noise-sources
noise-sources: layout
	rm -rf $(NOISE_SOURCES_RUNS)
	mkdir -p $(NOISE_SOURCES_RUNS) && git describe --always --dirty > $(NOISE_SOURCES_RUNS)/commit
	for bench in noise_sources noise; do for corner in tt ss_hot ss_cold ff_cold; do \
	  echo $$bench $$corner; done; done | xargs -P 3 -L 1 sh -c ' \
	  folder=$(NOISE_SOURCES_RUNS)/$$0/$$1; mkdir -p $$folder; \
	  $(SIGNOFF) sim benches/noise_sources.toml $$0 --corner $$1 --samples 0 -j 1 --out $$folder/sim \
	    > $$folder/signoff.log 2>&1; \
	  echo "$$0 $$1: exit $$?"'
	$(PYTHON) benches/noise_sources.py doc --runs $(NOISE_SOURCES_RUNS)
