# Sizing tables and the Python tests

PYTHON ?= python3

.PHONY: tables test-python

tables:
	$(PYTHON) tools/sizing.py --output doc/sizing.md

test-python:
	$(PYTHON) -m pytest -q tests
