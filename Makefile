# ----------------------------------------------------------------------
# Makefile   benches, checks and design-review runs of lazyslope
# ----------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/lazyslope.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES   := $(shell nproc)
CHECKS  := stress $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
export PYTHONPATH := $(CURDIR)

.PHONY: typ test setup pytest checks stress signoff halving coupling codes gains thd500 model margin crossings timing cases clean
.PHONY: compare compare-codes
.PHONY: schematic schematic-convert schematic-offset schematic-trim power power-corners plots results

# converter at typical
typ: setup layout
	signoff sim $(CONFIG) convert_r1 convert_r2 --corner typ -j 2

# what CI runs
test: setup pytest checks

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest numpy

pytest:
	$(PYTHON) -m pytest -q tests

# The stress check and every configuration run side by side, each into its
# own log, which is printed whole once all have ended.
checks: layout
	@mkdir -p build/logs
	@status=0; $(MAKE) --no-print-directory -k -j $(words $(CHECKS)) $(CHECKS) || status=1; \
	for check in $(CHECKS); do echo "---- $$check"; cat build/logs/$$check.log; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

stress: layout
	@mkdir -p build/logs
	signoff sim $(CONFIG) stress --corner fast_hot --out build/stress > build/logs/stress.log 2>&1

signoff-%: layout
	@mkdir -p build/logs
	signoff run signoff/$*.toml -j $(CORES) > build/logs/signoff-$*.log 2>&1

signoff: $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

# design-review runs, recorded in doc/design_review.rst
halving: layout
	signoff sim $(CONFIG) convert_r1 convert_r2 --corner typ -D record_step=1.25e-12 --out build/halving -j 2

coupling: layout
	signoff sim $(CONFIG) coupling --corner typ --out build/coupling

codes: layout
	signoff sim $(CONFIG) thd_codes_r1 thd_codes_r2 --corner typ --out build/codes -j 2

gains: layout
	signoff sim $(CONFIG) gain_codes_r1 gain_codes_r2 --corner typ,slow_cold,fast_hot --out build/gains -j 2

thd500: layout
	signoff sim $(CONFIG) convert500_r1 convert500_r2 --corner slow_cold,fast_hot --out build/thd500 -j 2

# model bench with its transistor records, outside CI
model: layout
	signoff sim runs/model.toml model --corner typ --out build/model

margin: layout
	signoff sim $(CONFIG) margin --corner typ,slow_cold,fast_hot --out build/margin -j 3

# real against ideal charging path, on the extracted core unless
# COMPARE_VIEW=--schematic is given
COMPARE_VIEW  ?=
COMPARE_CODES ?= 010 110

compare: $(if $(COMPARE_VIEW),,layout)
	signoff sim $(CONFIG) compare $(COMPARE_VIEW) --corner typ,slow_cold,fast_hot --out build/compare -j 3

# other gain codes at typ, one folder a code (make -j 2 compare-codes)
compare-codes: $(addprefix compare-code-,$(COMPARE_CODES))

compare-code-%: $(if $(COMPARE_VIEW),,layout)
	signoff sim $(CONFIG) compare $(COMPARE_VIEW) --corner typ -D compare_code=$* --out build/compare_$*

# datasheet runs, outside CI
SHEET_CORNERS := typ,slow_cold,fast_hot
JOBS          ?= 3

# A run given --corner judges every row there, so the power rows, which the
# specification states at typ, miss at fast_hot and signoff sim exits 1.
# Run make -k schematic to go on to the mismatch runs.
schematic: schematic-convert schematic-offset schematic-trim

schematic-convert:
	signoff sim $(CONFIG) convert_r1 convert_r2 trim_range startup --schematic --corner $(SHEET_CORNERS) --out build/schematic/convert -j $(JOBS)

schematic-offset:
	signoff sim $(CONFIG) offset --schematic --out build/schematic/offset -j $(JOBS)

# one folder a corner, so that the corners can run side by side (make -j 3 schematic-trim JOBS=1)
schematic-trim: schematic-trim-typ schematic-trim-slow_cold schematic-trim-fast_hot

schematic-trim-%:
	signoff sim $(CONFIG) trim_search --schematic --corner $* --out build/schematic/trim_$* -j $(JOBS)

# The corners run at the codes that convert_r1 picks on the extracted core
# (101 at slow_cold, 010 at fast_hot).
power: layout
	signoff sim $(CONFIG) power --corner typ --out build/power

power-corners: layout
	signoff sim $(CONFIG) power --corner slow_cold -D power_code=5 --out build/power_slow_cold
	signoff sim $(CONFIG) power --corner fast_hot -D power_code=2 --out build/power_fast_hot

# Datasheet tables and plots from one signoff run and the runs above. The
# results target also rewrites the README's table from the same run.
SIGNOFF_RUN    ?= build/signoff/lazyslope
SIGNOFF_NAME   ?= the sign-off run
SCHEMATIC_RUNS ?= build/schematic/convert build/schematic/offset $(foreach corner,typ slow_cold fast_hot,build/schematic/trim_$(corner))
CROSSING_RUNS  ?= build/crossings build/trim2/cross
GAINS_RUN      ?= build/gains
MODEL_RUN      ?= build/model
POWER_RUN      ?= build/power build/power_slow_cold build/power_fast_hot
PLOTS_SKIP     ?=

results:
	$(PYTHON) tools/results_table.py --out $(SIGNOFF_RUN) --name "$(SIGNOFF_NAME)" --readme README.md \
	  --rst doc/tables --schematic $(SCHEMATIC_RUNS) --crossings $(CROSSING_RUNS) \
	  --gains $(GAINS_RUN) --model $(MODEL_RUN) --power $(POWER_RUN)

plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib numpy
	$(PYTHON) tools/plots.py --run $(SIGNOFF_RUN) --gains $(GAINS_RUN) --model $(MODEL_RUN)/spec/model/typ $(addprefix --skip ,$(PLOTS_SKIP))

timing:
	$(PYTHON) tools/bench_times.py

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# crossings, outside CI, before the corners are closed
CROSSINGS := slow_hot,fast_cold_low,fast_hot_low,typ_wcs_high,typ_bcs_low,slow_cold_bcs,fast_hot_wcs
crossings: layout
	signoff sim runs/crossings.toml trim_range startup convert_r1 convert_r2 --corner $(CROSSINGS) --out build/crossings -j 4

# drawn half-channel core
.PHONY: layout
layout: build/layout/vtc_core.gds

# klayout -zz exits 0 even when the script stops, so the old drawing is
# removed first and its absence is the failure.
build/layout/vtc_core.gds: layout/vtc_core.py
	mkdir -p build/layout
	rm -f $@
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vtc_core.py
	test -s $@
