# ----------------------------------------------------------------------
# Makefile   benches, checks and design-review runs of lazyslope
# ----------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/lazyslope.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: typ test setup pytest stress signoff halving coupling crossings timing cases clean

# converter at typical
typ: setup
	signoff sim $(CONFIG) convert_r1 convert_r2 --corner typ -j 2

# what CI runs
test: setup pytest stress signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest numpy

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

# crossings, outside CI, before the corners are closed
CROSSINGS := slow_hot,fast_cold_low,fast_hot_low,typ_wcs_high,typ_bcs_low
crossings:
	signoff sim runs/crossings.toml trim_range startup --corner $(CROSSINGS) --out build/crossings -j 4
