PYTHON := .venv/bin/python
CONFIG := signoff/niadrowsy.toml
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: setup netlists function test logic signoff trim-cosim layout plots clean

setup: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

netlists:
	cd scripts && ../$(PYTHON) gen_top.py && ../$(PYTHON) gen_control.py && ../$(PYTHON) gen_decoder.py && ../$(PYTHON) gen_benches.py && ../$(PYTHON) gen_char.py

function: setup
	signoff sim $(CONFIG) function --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

logic: setup
	$(PYTHON) scripts/logic_bench.py

signoff: setup
	signoff run $(CONFIG)

layout: build/gds/column.gds

build/gds/column.gds: layout/column.py
	$(PYTHON_EXE) layout/column.py $@

# the whole search through d_cosim against the transistor macro
trim-cosim:
	@echo "trim-cosim: the d_cosim search against the transistor macro is not written yet" >&2
	@exit 1

# the datasheet's plots, from a sign-off run and the access runs of char/macro.toml
SPEC ?= build/signoff/niadrowsy/spec
CHAR ?= build/access-corners/spec
plots: setup
	$(PYTHON) scripts/plots.py $(SPEC) --run "$(RUN)" --char $(CHAR) --char-run "$(CHAR_RUN)"

clean:
	rm -rf build
