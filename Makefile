PYTHON := .venv/bin/python
CONFIG := signoff/niadrowsy.toml

.PHONY: setup netlists function test logic signoff trim-cosim clean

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

clean:
	rm -rf build
