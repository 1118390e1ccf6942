PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cuypll.toml
CORNER ?= tt

.PHONY: all deps test cases lock acquire vco bench signoff plots clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

cases:
	$(PYTHON) tests/cases/make_cases.py

acquire: deps
	$(SIGNOFF) sim $(CONFIG) acquire --corner tt --out build/acquire

vco: deps
	$(SIGNOFF) sim $(CONFIG) vco --out build/vco

lock: deps
	$(SIGNOFF) sim $(CONFIG) lock --corner $(CORNER) --out build/lock_$(CORNER)

bench: deps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/$(BENCH)_$(CORNER)

signoff: deps
	$(SIGNOFF) run $(CONFIG)

plots: deps acquire vco
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/vco/spec/vco build/acquire/spec/acquire/tt/acquire.txt

clean:
	rm -rf build
