PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: main test layout signoff check clean

# the whole ip at the typical corner
main:
	signoff sim signoff/dartrim.toml main --corner tt

# the core drawn from the kit's devices, and its picture for the documents
layout:
	$(PYTHON_EXE) layout/dartrim_core.py
	$(PYTHON_EXE) layout/picture.py build/gds/dartrim_core.gds doc/dartrim_core.png

test:
	$(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q

signoff: layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build .pytest_cache
