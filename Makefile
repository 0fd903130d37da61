# Track-and-hold make targets

CONFIG := signoff/tha.toml
CORE_CONFIG := signoff/tha_core.toml
CORNERS := tt ss_cold ff_hot
CORNER ?= tt
MODEL_RUNS := build/signoff/tha.sim.model/spec/model
RECORDS := build/records
PYTHON ?= python3

# Crossing corners, run by hand and never in CI
CROSSING_CONFIG := benches/crossings.toml
CROSSINGS := ss_1v62_cold ff_1v62_hot ss_1v98_cold ss_rc_low_1v98_hot ss_rc_low_1v62_hot ff_rc_high_1v98_hot
CROSSING_BENCHES := startup stability clkgen sample acquisition static
CROSSING_FIGURES := clkgen.skew_fall_ps clkgen.skew_rise_ps clkgen.edge_ps sample.gain sample.held_hd3_db
CROSSING_RUNS := build/crossings
CROSSING_NAME := $(basename $(notdir $(CROSSING_CONFIG)))

.PHONY: main test signoff check times layout layout-png plots records extract coupling powerup crossings results

# Run the sample and SFDR benches at tt
main:
	signoff sim $(CONFIG) sample --corner tt
	signoff sim $(CONFIG) sfdr --corner tt --samples 0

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

# Run each block's shortest bench at every crossing, one at a time, then print the table
# A run that misses a row exits 1, so each exit status is kept for the table and the loop goes on.
crossings: layout
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	git describe --always --abbrev=12 --dirty > $(CROSSING_RUNS)/commit
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    record=$(CROSSING_RUNS)/$$corner/$$bench; \
	    simulation=build/signoff/$(CROSSING_NAME).sim.$$bench; \
	    run=$$simulation/spec/$$bench/$$corner; \
	    mkdir -p $$record; \
	    rm -rf $$simulation; \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner > $$record/output.txt 2>&1; \
	    echo $$? > $$record/status; \
	    for file in $$simulation/spec/values.csv $$run/run.log $$run/post.log; do \
	      if [ -f $$file ]; then cp $$file $$record/; fi; \
	    done; \
	    if [ -d $$simulation/netlists ]; then ls $$simulation/netlists > $$record/netlists; fi; \
	  done; \
	done
	$(PYTHON) scripts/crossings.py $(CROSSING_RUNS) --config $(CROSSING_CONFIG) \
	  --corners $(CROSSINGS) --benches $(CROSSING_BENCHES) --printed $(CROSSING_FIGURES) \
	  --rst $(CROSSING_RUNS)/table.rst
