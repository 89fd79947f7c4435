# ZAPEX job control: thin wrappers around `python -m zapex <stage>`.
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CORNERS ?= corners/default.corners
J       ?= $(shell nproc)
CELLS   ?=
ZAPEX   := $(PY) -m zapex --corners $(CORNERS) -j $(J) $(if $(CELLS),--cells '$(CELLS)') $(if $(EXECUTOR),--executor $(EXECUTOR))

.PHONY: setup run devices lib playback predict report sta verify gates test bench clean coverage space steps gcd

# `make run` ends with `gates`: every measured figure against reports/unmet.md (exit 3 on a miss without its row,
# or on any accuracy miss in what is written). `verify` judges the candidate libraries and writes what passes,
# so it comes before `sta` (which reads the written libraries) and `report`.
run: devices lib playback predict verify sta report gates

setup: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

devices: setup
	$(ZAPEX) devices

lib: setup
	$(ZAPEX) lib

playback: setup devices
	$(ZAPEX) playback

predict: setup devices lib
	$(ZAPEX) predict

report: setup
	$(ZAPEX) report

sta: setup
	$(ZAPEX) sta

verify: setup
	$(ZAPEX) verify

gates: setup
	$(ZAPEX) gates

test: setup
	$(PY) -m pytest -q

bench: setup
	$(PY) bench/run_bench.py

clean:
	rm -rf out

# Every kit cell of corners/coverage.corners against the shipped tables (reports/coverage.md).
# COVERAGE_POINTS=diag|full (index points of the shipped grid), COVERAGE_STEPS (max step = edge / N).
COVERAGE_CORNERS ?= corners/coverage.corners
COVERAGE_POINTS  ?= diag
COVERAGE_STEPS   ?= 40
COVERAGE_TIMEOUT ?= 120   # s per deck (the slowest coverage deck takes seconds; a stuck run is retried)
coverage: setup
	ZAPEX_COVERAGE_POINTS=$(COVERAGE_POINTS) ZAPEX_COVERAGE_STEPS=$(COVERAGE_STEPS) ZAPEX_RUN_TIMEOUT=$(COVERAGE_TIMEOUT) \
	  $(PY) -m zapex --corners $(COVERAGE_CORNERS) -j $(J) $(if $(CELLS),--cells '$(CELLS)') $(if $(EXECUTOR),--executor $(EXECUTOR)) coverage
	$(PY) -m zapex --corners $(COVERAGE_CORNERS) gates

# The table decks' time step against 320 steps per edge: every combinational cell of the list, full grid, at the
# tt Liberty corners of 0.70 V and 0.30 V (reports/steps.md; gates step.*).
steps: setup
	$(ZAPEX) steps
	$(PY) -m zapex --corners $(CORNERS) gates

# The flow's gcd (tests/fixtures/gcd) timed by OpenSTA on ZAPEX's library and on the kit's, endpoint by endpoint:
# its cells characterised from extracted netlists at the shipped TT corner (corners/gcd.corners), judged and written
# by verify, then timed (zapex.verify.design). Its own out/ and reports/gcd/: the default run's are untouched.
GCD_CORNERS ?= corners/gcd.corners
gcd: setup
	ZAPEX_OUT=out/gcd ZAPEX_REPORTS=reports/gcd $(MAKE) --no-print-directory lib verify CORNERS=$(GCD_CORNERS)
	ZAPEX_OUT=out/gcd ZAPEX_REPORTS=reports/gcd $(PY) -m zapex --corners $(GCD_CORNERS) design
	ZAPEX_OUT=out/gcd ZAPEX_REPORTS=reports/gcd $(PY) -m zapex --corners $(GCD_CORNERS) gates

# Liberty at the reduced-VDD corners across temperature (corners/space.corners): characterised, read by
# OpenSTA and Yosys, replayed on whole paths. Its summaries go to reports/space_corners/ (the default
# run's reports are untouched); simulations share out/cache.
SPACE_CORNERS ?= corners/space.corners
space: setup
	ZAPEX_REPORTS=reports/space_corners $(MAKE) --no-print-directory lib verify sta gates CORNERS=$(SPACE_CORNERS)
