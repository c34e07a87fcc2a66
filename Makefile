# ocobpf: benches, tests and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/ocobpf.toml
PYTHON ?= python3

# the drawn leaf blocks, each with its own layout script and sign-off configuration
BLOCKS := ocobpf_core ocobpf_cbank ocobpf_bias ocobpf_buf ocobpf_input ocobpf_dac ocobpf_lvl ocobpf_cmp

.PHONY: all sim test unit pending cputime plots clean

all: layout

# main, ac and thd at tt, no mismatch
sim: layout
	for bench in main ac thd; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

# what CI runs: unit tests, the drawn blocks and our own rule check on them, then every sign-off whole
# The blocks' own configurations are short and run two cores' worth beside the filter's, one after
# another, each into its own log. The lock's configuration runs two cores' worth beside both from the
# start, since its two runs are the longest. Every configuration runs even when one fails, so that CI
# prints every verdict and wall time.
# every configuration in signoff/: the filter's, the self-tuned lock's, and one for each leaf block
BLOCK_CONFIGS := $(sort $(filter-out ocobpf ocobpf_lock,$(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))))
CONFIGS := $(BLOCK_CONFIGS) ocobpf_lock ocobpf

test: unit layout rules
	@mkdir -p build/times && rm -f build/times/* build/signoff-*.log
	@( for config in $(BLOCK_CONFIGS); do \
	    start=$$(date +%s); \
	    $(SIGNOFF) run signoff/$$config.toml -j 2 > build/signoff-$$config.log 2>&1; \
	    echo $$? > build/times/$$config.exit; \
	    echo "  $$config: $$(( $$(date +%s) - start )) s" > build/times/$$config; \
	  done ) & \
	( start=$$(date +%s); \
	  $(SIGNOFF) run signoff/ocobpf_lock.toml -j 2 > build/signoff-ocobpf_lock.log 2>&1; \
	  echo $$? > build/times/ocobpf_lock.exit; \
	  echo "  ocobpf_lock: $$(( $$(date +%s) - start )) s" > build/times/ocobpf_lock ) & \
	start=$$(date +%s); \
	$(SIGNOFF) run signoff/ocobpf.toml -j $$(nproc) > build/signoff-ocobpf.log 2>&1; \
	echo $$? > build/times/ocobpf.exit; \
	echo "  ocobpf: $$(( $$(date +%s) - start )) s" > build/times/ocobpf; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  cat build/signoff-$$config.log; \
	  [ "$$(cat build/times/$$config.exit 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "sign-off wall time:"; cat $(CONFIGS:%=build/times/%); \
	$(MAKE) --no-print-directory cputime pending; exit $$status

# ngspice analysis time of each bench in the last whole sign-offs, summed over its corners and samples
cputime:
	@echo "bench CPU time (ngspice analysis time):"
	@for folder in $(CONFIGS:%=build/signoff/%/spec/*/); do \
	  [ -d "$$folder" ] || continue; \
	  awk -v bench=$$(basename $$(dirname $$(dirname $$folder)))/$$(basename $$folder) \
	    'FNR == 1 { seen = 0 } /Total analysis time/ && !seen { total += $$NF; runs++; seen = 1 } \
	    END { printf "  %-20s %8.1f s in %d runs\n", bench, total, runs }' \
	    $$(ls $$folder*/*.log 2>/dev/null); \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# datasheet plot, from the ac runs of the last whole sign-off
plots:
	$(PYTHON) doc/plot_response.py build/signoff/ocobpf/spec/ac

clean:
	rm -rf build

# drawn blocks: GDS under build/gds, one Magic script each
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plot rules $(BLOCKS:%=layout-%) $(BLOCKS:%=plot-%) $(BLOCKS:%=rules-%)
layout: $(BLOCKS:%=layout-%)

# Magic exits 0 when the script stops on an error, so the GDS is checked for.
$(BLOCKS:%=layout-%): layout-%:
	mkdir -p build/gds && rm -f build/gds/$*.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/$*.magic.log 2>&1 \
	  || { tail -20 build/$*.magic.log; exit 1; }
	test -s build/gds/$*.gds || { tail -20 build/$*.magic.log; exit 1; }
	@tail -1 build/$*.magic.log

layout-plot: $(BLOCKS:%=plot-%)
$(BLOCKS:%=plot-%): plot-%:
	$(PYTHON) layout/plot_layout.py build/gds/$*.gds doc/plots/$*.png

# our own measurement of LU.b and the wide-metal spacing on each drawn block
rules: $(BLOCKS:%=rules-%)
$(BLOCKS:%=rules-%): rules-%:
	$(PYTHON) layout/check_rules.py build/gds/$*.gds

# each block's shortest bench at the crossings of the operating range, outside CI, three runs at a time
.PHONY: crossings
crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings && git describe --always --dirty > build/crossings/commit
	$(PYTHON) benches/crossings_table.py --pairs | xargs -P 3 -L 1 sh -c ' \
	  folder=build/crossings/$$0/$$1; mkdir -p $$folder; \
	  /usr/bin/time -o $$folder/time -f "%e %U %S" \
	    $(SIGNOFF) sim benches/crossings.toml $$0 --corner $$1 --samples 0 -j 1 --out $$folder/sim \
	    > $$folder/signoff.log 2>&1; \
	  echo $$? > $$folder/exit; echo "$$0 $$1: exit $$(cat $$folder/exit)"'
	$(PYTHON) benches/crossings_table.py

include benches/noise_sources.mk

# real-number model: parameters of each corner from the model bench, for the model's own sweeps and ctrl_sim
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: model-params
model-params: layout
	rm -rf build/model-params && mkdir -p build/model-params
	for corner in $(MODEL_CORNERS); do echo $$corner; done | xargs -P 2 -I CORNER sh -c ' \
	  $(SIGNOFF) sim $(CONFIG) model --corner CORNER --samples 0 --out build/model-params/CORNER \
	    > build/model-params/CORNER.log 2>&1 || { echo "model bench at CORNER failed"; exit 1; }'
	mkdir -p model/params
	for corner in $(MODEL_CORNERS); do \
	  { echo "# generated by make model-params: the model bench's parameters at $$corner, extracted core"; \
	    cat build/model-params/$$corner/spec/model/$$corner/model_params.txt; } > model/params/$$corner.txt || exit 1; \
	done

# the transistor DAC's current at every code and corner, for the controller's testbench
.PHONY: dac-law
dac-law:
	rm -rf build/dac-law && mkdir -p build/dac-law
	for corner in $(MODEL_CORNERS); do echo $$corner; done | xargs -P 2 -I CORNER sh -c ' \
	  $(SIGNOFF) sim signoff/ocobpf_dac.toml dac --corner CORNER --samples 0 -j 1 --out build/dac-law/CORNER \
	    > build/dac-law/CORNER.log 2>&1 || { echo "dac bench at CORNER failed"; exit 1; }'
	$(PYTHON) benches/dac_law.py build/dac-law model/params

# the lock bench at every corner (CI runs tt), and the user sequences of the self-tuned mode at tt
LOCK_CONFIG := signoff/ocobpf_lock.toml
LOCK_CORNERS := tt ss_hot ss_cold ff_cold
LOCK_CASES := lock_vddd_late lock_slow_ramp lock_drops lock_range_change lock_start lock_dac_ends

.PHONY: lock-corners lock-cases
lock-corners: layout
	rm -rf build/lock-corners && mkdir -p build/lock-corners && git describe --always --dirty > build/lock-corners/commit
	for corner in $(LOCK_CORNERS); do for bench in lock_r0 lock_r1; do echo $$bench $$corner; done; done | \
	  xargs -P 3 -L 1 sh -c ' \
	  folder=build/lock-corners/$$0/$$1; mkdir -p $$folder; \
	  $(SIGNOFF) sim $(LOCK_CONFIG) $$0 --corner $$1 --samples 0 -j 1 --out $$folder/sim > $$folder/signoff.log 2>&1; \
	  echo $$? > $$folder/exit; echo "$$0 $$1: exit $$(cat $$folder/exit)"'
	$(PYTHON) benches/lock_record.py corners build/lock-corners

lock-cases: layout
	rm -rf build/lock-cases && mkdir -p build/lock-cases && git describe --always --dirty > build/lock-cases/commit
	for bench in $(LOCK_CASES); do echo $$bench; done | xargs -P 3 -L 1 sh -c ' \
	  folder=build/lock-cases/$$0/tt; mkdir -p $$folder; \
	  $(SIGNOFF) sim benches/lock_cases.toml $$0 --corner tt --samples 0 -j 1 --out $$folder/sim > $$folder/signoff.log 2>&1; \
	  echo $$? > $$folder/exit; echo "$$0 tt: exit $$(cat $$folder/exit)"'
	$(PYTHON) benches/lock_record.py cases build/lock-cases

# the model's THD against amplitude and its tuning curves, from the committed parameter files, into doc/
# The THD record sets the model beside the thd bench of the last whole sign-off, or of the thd runs named
# in THD_RUNS (folders of `signoff sim $(CONFIG) thd --out FOLDER`).
THD_RUNS ?= build/signoff/ocobpf

.PHONY: model-thd model-tuning
model-thd:
	$(PYTHON) benches/model_sweeps.py thd --thd-runs $(THD_RUNS)

model-tuning:
	$(PYTHON) benches/model_sweeps.py tuning
