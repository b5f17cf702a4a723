PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: main test signoff check clean

# the whole ip at the typical corner
main:
	signoff sim signoff/dartrim.toml main --corner tt

test:
	$(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build .pytest_cache
