PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
# cores for each crossing's runs; the eight crossings run side by side
JOBS ?= 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: main test layout signoff check clean crossings operating yield spread

# the whole ip at the typical corner
main:
	signoff sim signoff/dartrim.toml main --corner tt

# the core drawn from the kit's devices, and its picture for the documents
layout:
	$(PYTHON_EXE) layout/dartrim_core.py
	$(PYTHON_EXE) layout/picture.py build/gds/dartrim_core.gds doc/dartrim_core.png

test:
	$(PYTHON) -m pip install --quiet pytest numpy matplotlib
	$(PYTHON) -m pytest -q

signoff: layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# records outside ci
# signoff's exit status is ignored so that a failed run still reaches the document, whose script
# then exits non-zero

crossings: layout
	rm -rf build/records/crossings
	mkdir -p build/records/crossings
	for corner in $$($(PYTHON) records/crossings.py corners); do \
		signoff sim -j $(JOBS) records/crossings.toml main startup standby supply --corner $$corner --samples 0 \
			--out build/records/crossings/$$corner > build/records/crossings/$$corner.txt 2>&1 & \
	done; wait
	$(PYTHON) records/crossings.py doc build/records/crossings

operating:
	$(PYTHON) records/operating.py probes
	mkdir -p build/records
	signoff sim -j $(JOBS) records/operating.toml operating --corner slow_cold,fast_hot --schematic \
		--out build/records/operating > build/records/operating.txt 2>&1 || true
	$(PYTHON) records/operating.py doc build/records/operating

# the trim-yield sweep on the model, beside the transistors' spread from make spread
yield: layout
	$(PYTHON) -m pip install --quiet numpy matplotlib
	rm -rf build/records/model
	mkdir -p build/records
	signoff sim -j $(JOBS) signoff/dartrim.toml model --corner tt,slow_cold,fast_hot \
		--out build/records/model > build/records/model.txt 2>&1 || true
	$(PYTHON) records/yield.py build/records/model build/records/spread

# the trim bench's 20-sample mismatch run at each corner, 63 runs in about half an hour on two cores
spread: layout
	rm -rf build/records/spread
	mkdir -p build/records
	signoff sim -j 2 signoff/dartrim.toml trim --corner tt,slow_cold,fast_hot \
		--out build/records/spread > build/records/spread.txt 2>&1 || true

clean:
	rm -rf build .pytest_cache
