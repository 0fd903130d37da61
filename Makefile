# Track-and-hold make targets

CONFIG := signoff/tha.toml
PYTHON ?= python3

.PHONY: main test signoff check

# Sample and SFDR benches at the typical corner
main:
	signoff sim $(CONFIG) sample --corner tt
	signoff sim $(CONFIG) sfdr --corner tt

# Measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off run
signoff:
	signoff run $(CONFIG)

# Tests, then the whole sign-off
check: test signoff
