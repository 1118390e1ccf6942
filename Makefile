PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cuypll.toml
CORNER ?= tt

.PHONY: all deps test cases lock lock-long reference-stop acquire vco bench signoff crossings precharge-spread plots layout model lockdet lockdet-spice lockdet-flow lockdet-bench model-parameters clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps model lockdet
	$(PYTHON) -m pytest -q tests

cases:
	$(PYTHON) tests/cases/make_cases.py

acquire: deps lockdet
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

# the loop on transistors with a reference that stops, outside CI; lock must rise and then fall on
# the detector's watchdog
reference-stop: deps lockdet
	$(SIGNOFF) sim crossings/cuypll_refstop.toml reference_stop --corner tt --out build/reference_stop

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

# curves of the datasheet from a sign-off run and the model bench at every corner
RUN_DIR ?= build/signoff/cuypll
MODEL_DIR ?= build/model_runs
plots: deps model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(RUN_DIR) $(MODEL_DIR)

# the loop model under Verilator; its benches refuse a binary older than its sources
VERILATOR ?= verilator
MODEL_SOURCES := model/pll_model.sv model/model_tb.sv

model: build/model/obj/Vmodel_tb

build/model/obj/Vmodel_tb: $(MODEL_SOURCES)
	mkdir -p build/model
	$(VERILATOR) --binary --timing -O2 -Wno-ZERODLY --top-module model_tb -Mdir build/model/obj -j 2 $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || (cat build/model/verilator.log; false)
	test -x $@

# the lock detector as gates, which the transistor benches run on the loop's edges in Icarus; the
# enable flip-flops (edfx) need d2 high for longer than half of the flow's 1.67 ns at the slow corner
LOCKDET_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
YOSYS ?= yosys

lockdet: build/lockdet/lockdet_gates.v

build/lockdet/lockdet_gates.v: rtl/lockdet.sv
	mkdir -p build/lockdet
	$(YOSYS) -q -l build/lockdet/yosys.log -p 'read_liberty -lib $(LOCKDET_LIB); read_slang -D SYNTHESIS rtl/lockdet.sv --top lockdet; synth -top lockdet -flatten; techmap -map $(FLOW_HOME)/platforms/sky130hd/cells_latch_hd.v; dfflibmap -liberty $(LOCKDET_LIB) -dont_use sky130_fd_sc_hd__edfx*; abc -liberty $(LOCKDET_LIB) -dont_use sky130_fd_sc_hd__lpflow_*; opt_clean -purge; hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; opt_clean -purge; check -assert; write_verilog -noattr -noexpr $@'

# the lock detector's gates as the SPICE subcircuit of the top cell, written by yosys write_spice and
# committed; rerun after the RTL changes, and tests/test_top.py fails until it is
lockdet-spice: build/lockdet/lockdet_gates.v
	$(PYTHON) -m cuypll.top

# the lock detector through the stock flow, as the lockdet_flow bench runs it
lockdet-flow:
	$(PYTHON) -m flow.lockdet

# the lock detector's testbench around the model; the parameter files of every corner, for the
# documents, from the model bench
LOCKDET_BENCH_SOURCES := model/pll_model.sv rtl/lockdet.sv model/lockdet_tb.sv

lockdet-bench: build/lockdet_bench/obj/Vlockdet_tb

build/lockdet_bench/obj/Vlockdet_tb: $(LOCKDET_BENCH_SOURCES)
	mkdir -p build/lockdet_bench
	$(VERILATOR) --binary --timing -O2 -Wno-ZERODLY -Wno-TIMESCALEMOD --top-module lockdet_tb -Mdir build/lockdet_bench/obj -j 2 $(LOCKDET_BENCH_SOURCES) > build/lockdet_bench/verilator.log 2>&1 || (cat build/lockdet_bench/verilator.log; false)
	test -x $@

MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
model-parameters: deps model
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) --out build/model_runs || test $$? -eq 1
	$(PYTHON) doc/model_parameters.py build/model_runs

clean:
	rm -rf build
