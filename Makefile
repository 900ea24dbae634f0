# Paitra: benches, sign-off and the generated netlists

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/paitra.toml
GENERATED := cells/core_pair.spice benches/ripple.spice

.PHONY: check unit gds layout-rules signoff main bench generated generated-check nodeset plots clean

# the test command: unit tests, generated files, the drawn core, whole sign-off
check: unit generated-check gds layout-rules signoff

unit:
	$(PYTHON) -m pytest -q tests

# the core's layout is built, never committed
gds: build/gds/core.gds

build/gds/core.gds: layout/core.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py $@

layout-rules: build/gds/core.gds
	$(PYTHON_EXE) tools/layout_rules.py build/gds/core.gds

# the core alone (DRC, LVS, extraction, its own row), then the macro on the extracted core
signoff: build/gds/core.gds
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# the main job: the whole macro at typical
main:
	signoff sim $(CONFIG) main --corner tt

# one bench at one corner while designing: make bench BENCH=psrr CORNER=ss_cold
BENCH ?= dc
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

generated:
	$(PYTHON) cells/core_pair.py cells/core_pair.spice
	$(PYTHON) tools/ripple.py benches/ripple.spice

# after a change that moves the operating point: make nodeset LISTING=<a tt run.log in the 0.4 V range>
nodeset:
	$(PYTHON) tools/nodeset.py $(LISTING) 3.3 benches/nodeset.spice

generated-check:
	mkdir -p build/generated
	$(PYTHON) cells/core_pair.py build/generated/core_pair.spice
	$(PYTHON) tools/ripple.py build/generated/ripple.spice
	cmp build/generated/core_pair.spice cells/core_pair.spice
	cmp build/generated/ripple.spice benches/ripple.spice

# LABEL names the run on each plot, for example LABEL="signoff run of 2026-12-25"
plots:
	PYTHONPATH=. $(PYTHON) tools/plots.py build/signoff/paitra doc/plots --label "$(LABEL)"

clean:
	rm -rf build
