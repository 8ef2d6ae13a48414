SIGNOFF ?= signoff
CONFIG := signoff/kotlane.toml
SIM := build/signoff/kotlane.sim
CORNER ?= tt
LOCK_PLOT = $(if $(filter tt,$(CORNER)),doc/plots/lock_tt.png,build/lock_$(CORNER).png)
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

.PHONY: help setup test loop loop-300 charge supply-step line line-compare tuning noise benches crossings behavioural params layout layout-plot spacing-tail signoff ci

# Targets and their cost; bench targets take CORNER (tt, ss, ff, ss_cold or ff_hot)
help:
	@echo "Costs are CPU-minutes of single runs in the CI run of 6578d40 unless marked; bench targets take CORNER."
	@echo "make setup          Python packages of requirements.txt"
	@echo "make test           pytest of the measurement code (under a minute)"
	@echo "make loop           loop bench at CORNER: model settling and transistor runs, lock plot (8.3 to 11.1 in the CI run of f84d7c0)"
	@echo "make loop-300       loop bench at CORNER with the reference at 300 MHz, outside CI (not timed yet)"
	@echo "make charge         charge bench at CORNER: pump charge against phase error at both lock points (2.8 to 3.5 in the CI run of f84d7c0)"
	@echo "make supply-step    loop bench at CORNER with the supply stepped 5 % down and up after the step response (two loop benches with longer runs, about 18 on 41f138b)"
	@echo "make line           line bench at CORNER on the drawn line (0.65 to 1.67)"
	@echo "make line-compare   drawn line against its schematic, every band end at five corners (not timed)"
	@echo "make benches        block benches at CORNER (not timed)"
	@echo "make layout         GDS of the drawn line (seconds)"
	@echo "make layout-plot    picture of the drawn line (seconds)"
	@echo "make params         refit model/params_tt.json, the model bench at tt (7.5)"
	@echo "make behavioural    the loop model alone on model/params_tt.json (not timed)"
	@echo "make tuning         line bench with eight points a band and the inner pair at tt, tuning plot (5.3 on 5580080)"
	@echo "make noise          model bench at tt with its noise budget, phase noise plot (7.5, of which the budget 2.6)"
	@echo "make crossings      block benches at the crossings of the ranges (107 on 3 cores before the line was drawn)"
	@echo "make spacing-tail   spacing bench with 300 mismatch samples at ss and ss_cold (about 130 at 0.18 to 0.25 a sample, not run)"
	@echo "make signoff        signoff run of the loop's configuration"
	@echo "make ci             the whole CI job (.ci/run, 145.8 in the CI run of f84d7c0)"

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Loop bench at CORNER: the model's settling and the transistor run from lock. The plot
# is drawn whenever the run left its data, and the target then exits with the run's own
# status. Only the typical corner's plot goes into doc/plots. Each corner keeps its own
# folder, so one corner's run does not empty another's.
loop: layout
	@status=0; $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out $(SIM).loop.$(CORNER) || status=$$?; \
	run=$(SIM).loop.$(CORNER)/spec/loop/$(CORNER); \
	if [ -f $$run/lock.csv ] && [ -f $$run/hold.csv ]; then \
	  $(PYTHON) -m kotlane.plot_lock $$run/lock.csv $$run/hold.csv $(LOCK_PLOT) || status=1; \
	fi; exit $$status

# The transistor loop at 300 MHz, outside CI, in its own folder for each corner
loop-300: layout
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --at fref=300e6 --out $(SIM).loop300.$(CORNER)

# Pump charge against phase error at the 600 and 300 MHz lock points
charge: layout
	$(SIGNOFF) sim $(CONFIG) charge --corner $(CORNER) --out $(SIM).charge.$(CORNER)

# Supply steps of 5 % down and up in 10 ns on the whole transistor deck at CORNER, outside CI
supply-step: layout
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --at supply_step=-0.05,0.05 --out build/supply_step

# Line bench at the window's ends, as sign-off runs it
line: layout
	$(SIGNOFF) sim $(CONFIG) line --corner $(CORNER)

# Extracted line against its schematic, every band end at the five corners, outside sign-off
line-compare: layout
	$(SIGNOFF) sim signoff/vcdl.toml line --at compare=1 --out build/line_compare

# Tuning curves: the line bench with eight points a band, about 5 CPU-minutes
tuning: layout
	@status=0; $(SIGNOFF) sim $(CONFIG) line --corner tt --at points=8 --out build/tuning || status=$$?; \
	if [ -f build/tuning/spec/line/tt_points_8.0/line_table.txt ]; then \
	  $(PYTHON) -m kotlane.plot_tuning build/tuning/spec/line/tt_points_8.0/line_table.txt doc/plots/tuning_tt.png || status=1; \
	fi; exit $$status

# Model bench at tt, whose noise budget writes the phase noise by source; the plot is drawn
# from it and the target exits with the run's own status.
noise: layout
	@status=0; $(SIGNOFF) sim $(CONFIG) model --corner tt --out build/noise || status=$$?; \
	run=build/noise/spec/model/tt; \
	if [ -f $$run/phase_noise.csv ]; then \
	  $(PYTHON) -m kotlane.plot_noise $$run/phase_noise.csv doc/plots/phase_noise_tt.png || status=1; \
	else echo "make noise: no $$run/phase_noise.csv, so no plot"; status=1; fi; exit $$status

benches: layout
	for bench in buffers detector clocks pump pump_pulses bias monitor; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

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
# about 130 CPU-minutes at 0.18 to 0.25 a sample, summarised per corner against the row and its stretch goal
spacing-tail: layout
	-$(SIGNOFF) sim $(CONFIG) spacing --corner ss,ss_cold --samples 300 --out build/spacing_tail
	$(PYTHON) -m kotlane.tail build/spacing_tail/spec/values.csv tap_spacing 12 6 | tee build/spacing_tail/tail.txt
