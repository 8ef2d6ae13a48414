SIGNOFF ?= signoff
CONFIG := signoff/kotlane.toml
SIM := build/signoff/kotlane.sim
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

.PHONY: setup test loop line tuning benches crossings behavioural params layout layout-plot spacing-tail signoff ci

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Typical-corner loop bench: the model's settling and the transistor run from lock. The
# plot is drawn whenever the run left its data, and the target then exits with the run's
# own status.
loop: layout
	@status=0; $(SIGNOFF) sim $(CONFIG) loop --corner tt || status=$$?; \
	run=$(SIM).loop/spec/loop/tt; \
	if [ -f $$run/lock.csv ] && [ -f $$run/hold.csv ]; then \
	  $(PYTHON) -m kotlane.plot_lock $$run/lock.csv $$run/hold.csv doc/plots/lock_tt.png || status=1; \
	fi; exit $$status

# Line bench at the window's ends, as sign-off runs it
line: layout
	$(SIGNOFF) sim $(CONFIG) line --corner tt

# Tuning curves: the line bench with eight points a band, about 30 minutes
tuning: layout
	@status=0; $(SIGNOFF) sim $(CONFIG) line --corner tt --at points=8 --out build/tuning || status=$$?; \
	if [ -f build/tuning/spec/line/tt_points_8.0/line_table.txt ]; then \
	  $(PYTHON) -m kotlane.plot_tuning build/tuning/spec/line/tt_points_8.0/line_table.txt doc/plots/tuning_tt.png || status=1; \
	fi; exit $$status

benches: layout
	for bench in buffers detector clocks pump bias monitor; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# Block benches at the crossings, outside CI. The script rewrites doc/crossings.md.
crossings: layout
	SIGNOFF=$(SIGNOFF) bash benches/crossings.sh

# The typical corner's fitted model parameters, which the logic bench runs on. The model
# bench fits them from the block benches; its own rows do not matter here.
params: layout
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/params
	$(PYTHON) -c 'import json, sys; params = json.load(open(sys.argv[1])); \
	  stamp = {"generated_by": "make params: kotlane.fit in the model bench, signoff sim at corner tt"}; \
	  open(sys.argv[2], "w").write(json.dumps({**stamp, **params}, indent=2) + "\n")' \
	  build/params/spec/model/tt/params.json model/params_tt.json

# Loop model on the typical corner's fitted parameters, without the block benches
behavioural:
	PYTHONPATH=. $(PYTHON) benches/model.py --params model/params_tt.json --run-dir build/behavioural

# Drawn delay line
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vcdl.tcl < /dev/null

signoff: layout
	$(SIGNOFF) run $(CONFIG)

ci:
	bash .ci/run

# Picture of the drawn line, from the built GDS with KLayout's Python module
layout-plot: layout
	$(PYTHON_EXE) kotlane/plot_layout.py build/gds/vcdl.gds doc/plots/layout_vcdl.png vcdl

# Tap spacing tail: 300 mismatch samples at each slow corner on the extracted line,
# about 600 CPU-minutes, summarised per corner against the row and its stretch goal
spacing-tail: layout
	-$(SIGNOFF) sim $(CONFIG) spacing --corner ss,ss_cold --samples 300 --out build/spacing_tail
	$(PYTHON) -m kotlane.tail build/spacing_tail/spec/values.csv tap_spacing 12 6 | tee build/spacing_tail/tail.txt
