# Track-and-hold make targets

CONFIG := signoff/tha.toml
CORNERS := tt ss_cold ff_hot
PYTHON ?= python3

.PHONY: main test signoff check times powerup

# Run the sample and SFDR benches at tt
main:
	signoff sim $(CONFIG) sample --corner tt
	signoff sim $(CONFIG) sfdr --corner tt --samples 0

# Test the measurements
test:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff:
	signoff run $(CONFIG)

# Test, then sign off
check: test signoff

# Print each bench's analysis time from the last sign-off run
times:
	$(PYTHON) scripts/bench_times.py build/signoff/tha/spec

# Power up the whole macro at each corner, outside the sign-off
powerup:
	for corner in $(CORNERS); do \
	  echo "powerup at $$corner"; \
	  signoff sim $(CONFIG) powerup --corner $$corner || exit 1; \
	  $(PYTHON) scripts/bench_times.py build/signoff/tha.sim.powerup/spec || exit 1; \
	done
