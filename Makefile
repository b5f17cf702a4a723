PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
# cores for each crossing's runs; the eight crossings run side by side
JOBS ?= 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: main test layout symbol signoff check clean crossings operating curves model characteristics yield spread

# the whole ip at the typical corner, on the drawn blocks
main: layout
	signoff sim signoff/dartrim.toml main --corner tt

# the core drawn from the kit's devices, and its picture for the documents
layout:
	$(PYTHON_EXE) layout/dartrim_core.py
	$(PYTHON_EXE) layout/picture.py build/gds/dartrim_core.gds doc/dartrim_core.png

# the xschem symbol of the macro, written from the top level's port list
symbol:
	$(PYTHON) cells/symbol.py > cells/dartrim.sym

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

# the model's parameters at tt, as the model bench writes them
MODEL_PARAMETERS ?= build/records/model/spec/model/tt_temp_27/model.json

# the model fitted at the three corners, for the records that use it
model: layout
	rm -rf build/records/model
	mkdir -p build/records
	signoff sim -j 3 signoff/dartrim.toml model --corner tt,slow_cold,fast_hot --samples 0 \
		--out build/records/model > build/records/model.txt 2>&1 || true
	cat build/records/model.txt
	for corner in tt slow_cold fast_hot; do \
		test -f build/records/model/spec/model/$${corner}_temp_27/model.json || exit 1; \
	done

curves: model
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) records/plots.py check $(MODEL_PARAMETERS)
	rm -rf build/records/curves
	mkdir -p build/records/curves
	signoff sim -j 2 records/curves.toml curve_temperature --corner tt,slow_cold,fast_hot --samples 0 \
		--out build/records/curves/temperature > build/records/curves/temperature.txt 2>&1 || true
	signoff sim -j 2 records/curves.toml curve_supply curve_code curve_startup noise --corner tt --samples 0 \
		--out build/records/curves/tt > build/records/curves/tt.txt 2>&1 || true
	$(PYTHON) records/plots.py draw build/records/curves $(MODEL_PARAMETERS)

# the datasheet's electrical characteristics from the values of the last signoff run;
# COMMIT names the commit that run was made on
characteristics:
	$(PYTHON) records/characteristics.py build/signoff/dartrim/spec/values.csv $(if $(COMMIT),--commit $(COMMIT))

# the trim-yield sweep on the model, beside the transistors' spread from make spread
yield: model
	$(PYTHON) -m pip install --quiet numpy matplotlib
	$(PYTHON) records/yield.py build/records/model build/records/spread

# the trim bench's 20-sample mismatch run at each corner, 63 runs in about half an hour on two cores
spread: layout
	rm -rf build/records/spread
	mkdir -p build/records
	signoff sim -j 2 signoff/dartrim.toml trim --corner tt,slow_cold,fast_hot \
		--out build/records/spread > build/records/spread.txt 2>&1 || true

clean:
	rm -rf build .pytest_cache
