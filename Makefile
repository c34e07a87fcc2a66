# ocobpf: benches, tests and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/ocobpf.toml
PYTHON ?= python3

.PHONY: all benches sim test unit pending cputime plots clean

all: benches

# op.sp is typed out from the cells' device lists
benches: benches/op.sp

benches/op.sp: benches/make_op.py cells/ocobpf_cf.spice cells/ocobpf_vf.spice cells/ocobpf_buf.spice
	$(PYTHON) benches/make_op.py

# main, ac and thd at tt, schematic, no mismatch
sim: benches
	for bench in main ac thd; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

# what CI runs: unit tests, the generated deck against its generator, then the whole sign-off
test: unit
	$(PYTHON) benches/make_op.py
	git diff --exit-code -- benches/op.sp
	$(SIGNOFF) run $(CONFIG) -j $$(nproc)
	@$(MAKE) --no-print-directory cputime pending

# ngspice analysis time of each bench in the last whole sign-off, summed over its corners and samples
cputime:
	@echo "bench CPU time (ngspice analysis time):"
	@for folder in build/signoff/ocobpf/spec/*/; do \
	  awk -v bench=$$(basename $$folder) 'FNR == 1 { seen = 0 } /Total analysis time/ && !seen { total += $$NF; runs++; seen = 1 } \
	    END { printf "  %-8s %8.1f s in %d runs\n", bench, total, runs }' $$folder*/run.log; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# datasheet plot, from the ac runs of the last whole sign-off
plots:
	$(PYTHON) doc/plot_response.py build/signoff/ocobpf/spec/ac

clean:
	rm -rf build

# each block's shortest bench at the crossings of the operating range, outside CI, three runs at a time
.PHONY: crossings
crossings: benches
	rm -rf build/crossings
	mkdir -p build/crossings && git describe --always --dirty > build/crossings/commit
	$(PYTHON) benches/crossings_table.py --pairs | xargs -P 3 -L 1 sh -c ' \
	  folder=build/crossings/$$0/$$1; mkdir -p $$folder; \
	  /usr/bin/time -o $$folder/time -f "%e %U %S" \
	    $(SIGNOFF) sim benches/crossings.toml $$0 --corner $$1 --samples 0 -j 1 --out $$folder/sim \
	    > $$folder/signoff.log 2>&1; \
	  echo $$? > $$folder/exit; echo "$$0 $$1: exit $$(cat $$folder/exit)"'
	$(PYTHON) benches/crossings_table.py
