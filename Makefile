# ZAPEX job control: thin wrappers around `python -m zapex <stage>`.
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CORNERS ?= corners/default.corners
J       ?= $(shell nproc)
CELLS   ?=
ZAPEX   := $(PY) -m zapex --corners $(CORNERS) -j $(J) $(if $(CELLS),--cells '$(CELLS)')

.PHONY: setup run devices lib playback predict report sta verify test bench clean

run: devices lib playback predict report sta verify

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

test: setup
	$(PY) -m pytest -q

bench: setup
	$(PY) bench/run_bench.py

clean:
	rm -rf out
