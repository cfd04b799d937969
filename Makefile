# ----------------------------------------------------------------------
# Makefile   benches, checks and design-review runs of lazyslope
# ----------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/lazyslope.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: typ test pytest stress signoff halving coupling timing cases clean

# converter at typical
typ:
	signoff sim $(CONFIG) convert_r1 convert_r2 --corner typ -j 2

# what CI runs
test: pytest stress signoff

pytest:
	$(PYTHON) -m pytest -q tests

stress:
	$(PYTHON) tools/stress.py --folder build/stress

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# design-review runs, recorded in doc/design_review.rst
halving:
	signoff sim $(CONFIG) convert_r1 convert_r2 --corner typ -D step=2.5e-12 --out build/halving -j 2

coupling:
	signoff sim $(CONFIG) coupling --corner typ --out build/coupling

timing:
	$(PYTHON) tools/bench_times.py

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
