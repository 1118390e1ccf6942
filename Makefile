PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cuypll.toml
CORNER ?= tt

.PHONY: all deps test cases lock lock-long acquire vco bench signoff crossings precharge-spread plots layout clean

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

# one long locked run, outside CI, to check that the short one has settled; its configuration gives
# the run more time
LONG_PERIODS ?= 60
lock-long: deps
	CUYPLL_LOCK_PERIODS=$(LONG_PERIODS) $(SIGNOFF) sim crossings/cuypll_long.toml lock --corner $(CORNER) --out build/lock_long_$(CORNER)

bench: deps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/$(BENCH)_$(CORNER)

signoff: deps
	$(SIGNOFF) run $(CONFIG)

CROSSINGS := ss_cold_hv,ss_hot_hv,ff_cold_lv,ff_hot_lv,ss_cold_rlo,ss_hot_rlo,ff_cold_rhi,ff_hot_rhi
CROSSING_BENCHES := vco prescaler precharge cp cp_offset cp_start pfd startup sequence bias_loops

# signoff sim exits with 1 when a row is missed, which the page keeps; a row not measured stops the page
crossings: deps
	$(SIGNOFF) sim crossings/cuypll_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings || test $$? -eq 1
	$(PYTHON) doc/crossings.py build/crossings

# the precharge landing under mismatch at the ends of its window, and over temperature and supply
# at each process; signoff sim exits with 1 when a row is missed, which these records keep
SPREAD_TEMPS := -40,-10,20,50,85
SPREAD_SUPPLIES := 1.62,1.8,1.98
precharge-spread: deps
	$(SIGNOFF) sim crossings/cuypll_crossings.toml precharge --corner ss_cold,ff_cold --out build/precharge_mismatch || test $$? -eq 1
	$(SIGNOFF) sim crossings/cuypll_crossings.toml precharge --corner tt,ss_cold,ff_cold --samples 0 --at temp=$(SPREAD_TEMPS) --at vdd=$(SPREAD_SUPPLIES) --out build/precharge_sweep || test $$? -eq 1

# drawn blocks, each from layout/NAME.tcl with its configuration signoff/NAME.toml
LAYOUTS += prescaler
LAYOUTS += vco

MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/extracted/%.spice)

.PRECIOUS: build/layout/%.gds

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -s $@

build/extracted/%.spice: build/layout/%.gds signoff/%.toml spice/%.spice
	$(SIGNOFF) extract signoff/$*.toml $*

plots: deps acquire vco
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/vco/spec/vco build/acquire/spec/acquire/tt/acquire.txt

clean:
	rm -rf build
