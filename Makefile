# Orcite build and tests

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/orcite.toml

.PHONY: all test test-python signoff clean

all: rtl

include rtl/rtl.mk

# Run the unit and logic tests
test: rtl test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff: all
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
