# ocobpf: benches, tests and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/ocobpf.toml
PYTHON ?= python3

.PHONY: all sim test unit pending cputime plots clean

all: layout

# main, ac and thd at tt, no mismatch
sim: layout
	for bench in main ac thd; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

# what CI runs: unit tests, the drawn core and our own rule check on it, then both whole sign-offs
test: unit layout rules
	$(SIGNOFF) run signoff/ocobpf_core.toml -j $$(nproc)
	$(SIGNOFF) run $(CONFIG) -j $$(nproc)
	@$(MAKE) --no-print-directory cputime pending

# ngspice analysis time of each bench in the last whole sign-offs, summed over its corners and samples
cputime:
	@echo "bench CPU time (ngspice analysis time):"
	@for folder in build/signoff/ocobpf_core/spec/*/ build/signoff/ocobpf/spec/*/; do \
	  [ -d "$$folder" ] || continue; \
	  awk -v bench=$$(basename $$(dirname $$(dirname $$folder)))/$$(basename $$folder) \
	    'FNR == 1 { seen = 0 } /Total analysis time/ && !seen { total += $$NF; runs++; seen = 1 } \
	    END { printf "  %-20s %8.1f s in %d runs\n", bench, total, runs }' \
	    $$(ls $$folder*/run.log $$folder*/op.log 2>/dev/null); \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# datasheet plot, from the ac runs of the last whole sign-off
plots:
	$(PYTHON) doc/plot_response.py build/signoff/ocobpf/spec/ac

clean:
	rm -rf build

# drawn core: GDS under build/gds
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic exits 0 when the script stops on an error, so the GDS is checked for.
.PHONY: layout
layout:
	rm -f build/gds/ocobpf_core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ocobpf_core.tcl < /dev/null
	test -s build/gds/ocobpf_core.gds

.PHONY: layout-plot
layout-plot:
	$(PYTHON) layout/plot_core.py build/gds/ocobpf_core.gds doc/plots/ocobpf_core.png

# our own measurement of LU.b and the wide-metal spacing on the drawn core
.PHONY: rules
rules:
	$(PYTHON) layout/check_rules.py build/gds/ocobpf_core.gds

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
