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

layout: build/gds/column.gds build/gds/column_array.gds

build/gds/column.gds: layout/column.py
	$(PYTHON_EXE) layout/column.py $@

# four columns with a strap at each end and between the pairs, so that every kind of junction is drawn
build/gds/column_array.gds: build/gds/column.gds layout/abut.py
	$(PYTHON_EXE) layout/abut.py $< $@ --columns 4 --group 2

# The whole search through d_cosim against the transistor macro, a corner at a time, each for
# many CPU hours. STOP_US ends each run early at that simulated time, for a check that it runs.
COSIM_CORNERS ?= tt ss ff sf fs
STOP_US ?=

trim-cosim: setup layout
	status=0; for corner in $(COSIM_CORNERS); do \
		COSIM_STOP_US=$(STOP_US) signoff sim char/cosim.toml trim_cosim --corner $$corner -j 1 \
			--out build/cosim-$$corner || status=1; \
	done; exit $$status

# the datasheet's plots, from a sign-off run and the access runs of char/macro.toml, and the
# leakage curve from a leakage run of its own where LEAKAGE names its spec folder
SPEC ?= build/signoff/niadrowsy/spec
CHAR ?= build/access-corners/spec
plots: setup
	$(PYTHON) scripts/plots.py $(SPEC) --run "$(RUN)" --char $(CHAR) --char-run "$(CHAR_RUN)" \
		$(if $(LEAKAGE),--leakage $(LEAKAGE) --leakage-run "$(LEAKAGE_RUN)")

clean:
	rm -rf build
