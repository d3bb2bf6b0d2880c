# ==============================================================================
# Makefile  Nonivo clock generator, benches, tests and plots
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/nonivo.toml
DRAWN   := signoff/ring.toml
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIM     := build/signoff/nonivo.sim
BENCHES := ring model loop
export PYTHONPATH := $(CURDIR)

.PHONY: all lock deps build gds layout extract test tests signoff ring model loop loop-full loop-ratios supply-ramp logic flow crossings plots behavioural blocks drift pump-table pulse-table lock-range-check held-plot clean

all: lock

# every bench at tt, all at once, its rows, then the plots
lock: deps build layout
	@for bench in $(BENCHES); do \
	    ( $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --out $(SIM).$$bench > build/lock_$$bench.log 2>&1; \
	      echo $$? > build/lock_$$bench.status ) & \
	done; \
	wait; \
	for bench in $(BENCHES); do \
	    echo "== $$bench bench at tt"; \
	    echo "signoff sim exited $$(cat build/lock_$$bench.status) (log: build/lock_$$bench.log)"; \
	    cat $(SIM).$$bench/spec/table.md 2>/dev/null || echo "no table: the $$bench bench did not run"; \
	done
	$(MAKE) plots

deps:
	@command -v ngspice >/dev/null || (apt-get update && apt-get install -y ngspice)
	@command -v iverilog >/dev/null || (apt-get update && apt-get install -y iverilog)
	@command -v magic >/dev/null || (apt-get update && apt-get install -y magic)
	@command -v netgen >/dev/null || (apt-get update && apt-get install -y netgen-lvs)
	@command -v $(SIGNOFF) >/dev/null || (echo "signoff is not installed; it is the sign-off tool this project needs" && false)
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

# every cell parsed and the top level solved at tt
build:
	mkdir -p build
	$(PYTHON) scripts/netlist_check.py build/netlist_check

tests: deps
	$(PYTHON) -m pytest -q tests

# the drawn ring from its script
gds:
	mkdir -p build/layout
	$(MAGIC) layout/ring.tcl > build/layout/ring.log 2>&1 || (tail -n 20 build/layout/ring.log && false)
	@test -s build/layout/ring.gds || (echo "layout/ring.tcl wrote no build/layout/ring.gds" && false)

# and its extracted netlist, parallel devices merged, for the benches
layout: gds
	$(SIGNOFF) extract $(DRAWN) ring
	$(PYTHON) -m nonivo.parallel build/extracted/ring.spice build/extracted/ring_merged.spice

extract: layout

# what continuous integration runs
test: tests build layout signoff

# both configurations run whole and at once, the drawn ring's into a log that
# is printed after the other; either failing fails the target
signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	mkdir -p build
	status=0; \
	( $(SIGNOFF) run $(DRAWN) > build/signoff_ring.log 2>&1; echo $$? > build/signoff_ring.status ) & \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	cat build/signoff_ring.log; \
	test "$$(cat build/signoff_ring.status)" = 0 || status=1; \
	exit $$status

ring model loop:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --out $(SIM).$@

logic:
	$(SIGNOFF) sim $(CONFIG) logic

# the sequencer through the OpenROAD flow, routed and timed, about 8 minutes
flow:
	$(SIGNOFF) sim $(CONFIG) flow

# the whole loop on transistors from the presets until it settles, at one
# corner (CORNER=tt by default) and ratio (RATIO=15); about an hour a run,
# outside sign-off
CORNER ?= tt
RATIO  ?= 15
loop-full:
	env NONIVO_LOOP=full NONIVO_RATIO=$(RATIO) $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) \
	    --out build/loop_full/$(CORNER)_$(RATIO)

# the whole loop at 550 and 650 MHz at tt, both at once
loop-ratios:
	$(MAKE) loop-full RATIO=11 > build/loop_full_11.log 2>&1 & \
	$(MAKE) loop-full RATIO=13 > build/loop_full_13.log 2>&1 & \
	wait
	grep -h "" build/loop_full_11.log build/loop_full_13.log

# the ten transistor cycles held through a 90 mV supply ramp of each sign, at
# each corner in turn (RAMP_CORNERS), outside sign-off. signoff sim exits
# non-zero here because the loop bench's rows are not printed, so a corner
# passes when the bench printed its last figure.
RAMP_CORNERS := tt ss_hot ff_cold
supply-ramp:
	@status=0; \
	for corner in $(RAMP_CORNERS); do \
	    echo "== supply ramp at $$corner"; \
	    env NONIVO_LOOP=supply-ramp $(SIGNOFF) sim $(CONFIG) loop --corner $$corner \
	        --out build/supply_ramp/$$corner; \
	    grep -q "^falling_slipped = " build/supply_ramp/$$corner/spec/loop/$$corner/command.log || status=1; \
	done; \
	exit $$status

plots:
	$(PYTHON) scripts/lock_plot.py $(SIM).loop/spec/loop/tt/settle/loop.txt doc/plots/lock_tt.png settle
	$(PYTHON) scripts/tuning_plot.py doc/plots/tuning_tt.png
	$(PYTHON) scripts/noise_plot.py $(SIM).model/spec/model/tt/parameters.json doc/plots/phase_noise_tt.png
	$(PYTHON) scripts/reset_plot.py $(SIM).model/spec/model/tt/reset_trace.json doc/plots/reset_tt.png
	$(PYTHON) scripts/layout_plot.py build/layout/ring.gds doc/plots/layout_ring.png ring

# held phase against detuning at the three corners, from the model benches of
# the last signoff run
RUN := build/signoff/nonivo/spec/model
held-plot:
	$(PYTHON) scripts/held_plot.py doc/plots/held_phase.png tt=$(RUN)/tt/parameters.json \
	    ss_hot=$(RUN)/ss_hot/parameters.json ff_cold=$(RUN)/ff_cold/parameters.json

# ------------------------------------------------------------------------------
# Crossings, outside sign-off
# ------------------------------------------------------------------------------

CROSSINGS        := crossings/crossings.toml
CROSSING_BENCHES := ring mux model
CROSSING_CORNERS := ss_cold ff_hot_low ss_hot_passives_low ff_cold_passives_high
# the output bench's row runs each supply and temperature end at these corners
DUTY_CORNERS     := tt ss_hot ff_cold ss_hot_passives_low ff_cold_passives_high

# each block's shortest bench once at every crossing, one run at a time, then
# the output bench at the four supply and temperature ends of each process
# and passive corner
crossings: deps layout
	@mkdir -p build/crossings
	@status=0; \
	for run in $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),$(b):$(c))) \
	           $(foreach c,$(DUTY_CORNERS),output:$(c)); do \
	    bench=$${run%%:*}; corner=$${run#*:}; \
	    log=build/crossings/$${bench}_$$corner; \
	    echo "== $$bench bench at $$corner"; \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --samples 0 --out $$log > $$log.log 2>&1; \
	    code=$$?; \
	    grep "^row " $$log.log || echo "no rows: the $$bench bench did not finish"; \
	    echo "signoff sim exited $$code (log: $$log.log)"; \
	    test $$code = 0 || status=1; \
	done; \
	exit $$status

# integer loop with behavioural stand-ins, development only
behavioural:
	cd benches/dev && ngspice -b loop_behavioural.sp

# every development bench of the blocks at tt
blocks:
	for deck in benches/blocks/*.sp; do ngspice -b $$deck || exit 1; done

# a band found at one supply and temperature extreme, run at the other
drift:
	$(PYTHON) scripts/drift_check.py build/drift_check

# pump code table of the sequencer, from ring runs at every corner
pump-table: extract
	$(PYTHON) scripts/pump_table.py

# pulse-path delay table at the three corners and at ff, 1.71 V, -40 C with
# low passives, on the extracted ring (make layout first)
pulse-table:
	$(PYTHON) scripts/pulse_table.py build/pulse_table

# locking range from the detuning ramps against the bisection, at tt on the
# extracted ring (make layout first)
lock-range-check:
	$(PYTHON) scripts/lock_range_check.py build/lock_range_check

clean:
	rm -rf build
