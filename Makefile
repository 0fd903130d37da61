# Track-and-hold make targets

CONFIG := signoff/tha.toml
CORE_CONFIG := signoff/tha_core.toml
CORNERS := tt ss_cold ss_hot ff_hot ff_hot_1v62
CORNER ?= tt
MODEL_RUNS := build/signoff/tha.sim.model/spec/model
RECORDS := build/records
PYTHON ?= python3

# Crossing map, run by hand and never in CI (make crossings POINTS="..." BENCHES="..." narrows it)
CROSSING_CONFIG := benches/crossings.toml
POINTS ?=
BENCHES ?= startup stability clkgen sample acquisition acquisition_late sfdr
JOBS ?= 2
CROSSING_FIGURES := clkgen.skew_fall_ps clkgen.skew_rise_ps clkgen.edge_ps clkgen.equalize_lag_ps sample.gain sample.held_hd3_db
CROSSING_RUNS := build/crossings
MAIN_RUNS := build/main

# Distortion budget, run by hand and never in CI
# The sfdr bench runs both tones itself, through the row sfdr_low; the track bench needs --at.
BUDGET_RUNS := build/budget
BUDGET_TABLE ?= $(BUDGET_RUNS)/table.rst
HIGH_TONE := 121.09375e6
LOW_TONE := 19.53125e6

.PHONY: main test signoff check times layout layout-png plots records extract coupling powerup crossings crossing-map results budget

# Run the sample and SFDR benches at tt on the drawn core, then print their rows.
# signoff sim also judges, and fails on, rows that the configuration holds at other corners only
# (the drop rows of -40 C and 125 C), so the map's scripts run both benches and print signoff's
# own verdicts for the rows that hold at tt; the target fails if one of those misses or a run fails.
main: layout
	$(PYTHON) scripts/crossing_runs.py $(CONFIG) $(MAIN_RUNS) --jobs 2 --benches sample sfdr --points tt
	$(PYTHON) scripts/crossings.py $(MAIN_RUNS) --config $(CONFIG) --benches sample sfdr --corners tt \
	  --printed sample.gain sample.held_hd3_db --title "Main job"

# Test the measurements
test:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off of the macro and of the drawn core
signoff: layout
	status=0; for config in $(CONFIG) $(CORE_CONFIG); do signoff run $$config || status=1; done; exit $$status

# Test, then sign off
check: test signoff

# Print each bench's analysis time from the last sign-off run
times:
	$(PYTHON) scripts/bench_times.py build/signoff/tha/spec

# Draw the core with klayout.db
layout:
	$(PYTHON) layout/tha_core.py build/gds/tha_core.gds

# Redraw the core's picture for the documents
layout-png: layout
	$(PYTHON) scripts/layout_png.py build/gds/tha_core.gds doc/tha_core.png

# Fit the model at one corner, then run its long records (make records CORNER=ss_cold), outside CI
records: layout
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) -m model.records $(MODEL_RUNS)/$(CORNER) $(RECORDS)/$(CORNER)

# Draw the datasheet's plots from the last sign-off run and the model's sweep, outside CI
plots: layout-png
	$(PYTHON) scripts/plots.py

# Write the datasheet's results from the last whole sign-off run (make results RUN="..."), outside CI
results:
	$(PYTHON) scripts/results.py --run "$(RUN)"

# Extract the drawn core
extract: layout
	signoff extract $(CORE_CONFIG) tha_core

# Print the dummy-to-held coupling of the extracted core, failing above 1 fF
coupling: extract
	$(PYTHON) -m analysis.coupling build/extracted/tha_core.spice --limit 1

# Power up the whole macro at each corner, outside the sign-off
powerup:
	for corner in $(CORNERS); do \
	  echo "powerup at $$corner"; \
	  signoff sim $(CONFIG) powerup --corner $$corner || exit 1; \
	  $(PYTHON) scripts/bench_times.py build/signoff/tha.sim.powerup/spec || exit 1; \
	done

# Run the map's benches at its points, JOBS at a time, then print its tables
# A run that misses a row exits 1, so the runner keeps each exit status for the tables and goes on.
crossings: layout
	$(PYTHON) scripts/crossing_runs.py $(CROSSING_CONFIG) $(CROSSING_RUNS) --jobs $(JOBS) \
	  --benches $(BENCHES) $(if $(POINTS),--points $(POINTS))
	$(PYTHON) scripts/crossings.py $(CROSSING_RUNS) --config $(CROSSING_CONFIG) \
	  --benches $(BENCHES) $(if $(POINTS),--corners $(POINTS)) \
	  --printed $(filter $(addsuffix .%,$(BENCHES)),$(CROSSING_FIGURES)) --rst $(CROSSING_RUNS)/table.rst

# Write the map's corners from their generator
crossing-map:
	$(PYTHON) scripts/map_corners.py $(CROSSING_CONFIG)

# Run the sfdr and track benches at both tones at the five corners, JOBS at a time, then print
# the distortion budget and write it to BUDGET_TABLE; a failed run or a missing figure fails it.
budget: layout
	$(PYTHON) scripts/crossing_runs.py $(CONFIG) $(BUDGET_RUNS)/runs --jobs $(JOBS) --benches sfdr track \
	  --points $(CORNERS)
	$(PYTHON) scripts/crossing_runs.py $(CONFIG) $(BUDGET_RUNS)/runs_low --jobs $(JOBS) --benches track \
	  --points $(CORNERS) --at fin=$(LOW_TONE)
	$(PYTHON) scripts/budget.py $(BUDGET_RUNS)/runs $(BUDGET_RUNS)/runs_low --config $(CONFIG) \
	  --corners $(CORNERS) --tones $(HIGH_TONE) $(LOW_TONE) --rst $(BUDGET_TABLE)
