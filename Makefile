SIGNOFF ?= signoff
CONFIG := signoff/kotlane.toml
SIM := build/signoff/kotlane.sim
PYTHON ?= python3

.PHONY: setup test loop line benches behavioural signoff ci

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Typical-corner lock run of the transistor loop, with its plot
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) -m kotlane.plot_lock $(SIM).loop/spec/loop/tt/lock.csv doc/plots/lock_tt.png

line:
	$(SIGNOFF) sim $(CONFIG) line --corner tt
	$(PYTHON) -m kotlane.plot_tuning $(SIM).line/spec/line/tt/line_table.txt doc/plots/tuning_tt.png

benches:
	for bench in buffers detector clocks pump bias monitor; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../model/loop_behavioural.sp

signoff:
	$(SIGNOFF) run $(CONFIG)

ci:
	bash .ci/run
