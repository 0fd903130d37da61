# Track-and-hold make targets

CONFIG := signoff/tha.toml
CORE_CONFIG := signoff/tha_core.toml
CORNERS := tt ss_cold ff_hot
PYTHON ?= python3

.PHONY: main test signoff check times layout layout-png extract coupling powerup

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
