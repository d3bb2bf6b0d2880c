# ==============================================================================
# Makefile  Nonivo clock generator, benches, tests and plots
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/nonivo.toml
SIM     := build/signoff/nonivo.sim
export PYTHONPATH := $(CURDIR)

.PHONY: all lock deps build test tests signoff ring loop plots behavioural blocks drift clean

all: lock

# typical-corner lock with its plots
lock: deps build loop plots

deps:
	@command -v ngspice >/dev/null || (apt-get update && apt-get install -y ngspice)
	@command -v $(SIGNOFF) >/dev/null || (echo "signoff is not installed; it is the sign-off tool this project needs" && false)
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

# every cell parsed and the top level solved at tt
build:
	mkdir -p build
	$(PYTHON) scripts/netlist_check.py build/netlist_check

tests: deps
	$(PYTHON) -m pytest -q tests

# what continuous integration runs
test: tests build signoff

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

ring:
	$(SIGNOFF) sim $(CONFIG) ring --corner tt

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

plots:
	$(PYTHON) scripts/lock_plot.py $(SIM).loop/spec/loop/tt/loop/loop.txt doc/plots/lock_tt.png
	$(PYTHON) scripts/tuning_plot.py doc/plots/tuning_tt.png

# integer loop with behavioural stand-ins, development only
behavioural:
	cd benches/dev && ngspice -b loop_behavioural.sp

# every development bench of the blocks at tt
blocks:
	for deck in benches/blocks/*.sp; do ngspice -b $$deck || exit 1; done

clean:
	rm -rf build

# second review, case 3: a band found cold must hold 750 MHz hot (fails today)
drift:
	$(PYTHON) scripts/drift_check.py build/drift_check
