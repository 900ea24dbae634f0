# Paitra: benches, sign-off and the generated netlists

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/paitra.toml
GENERATED := cells/core_pair.spice benches/ripple.spice

.PHONY: check unit gds layout-rules signoff main bench generated generated-check nodeset plots clean powerup load-margin mismatch-cold crossings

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

# VREF from a supply that starts at 0 V and one that starts at -0.1 V, at the three corners
powerup:
	signoff sim $(CONFIG) powerup --corner tt,ss_cold,ff_hot -j 2 --out build/powerup

# main with every sampled load at 4 pF; each corner must stay within main's 3%
LOAD_CORNERS := tt ss_cold ff_hot
load-margin:
	-signoff sim $(CONFIG) main_4pf --corner tt,ss_cold,ff_hot -j 2 --out build/load_margin
	@status=0; for corner in $(LOAD_CORNERS); do \
	    value=$$(sed -n 's/^err_pct = //p' build/load_margin/spec/main_4pf/$$corner/post.log 2>/dev/null); \
	    if [ -z "$$value" ]; then echo "load-margin $$corner: failed to run, see build/load_margin/spec/main_4pf/$$corner"; status=1; \
	    elif awk -v value="$$value" 'BEGIN { exit !(value <= 3.0) }'; then echo "load-margin $$corner: $$value % with 4 pF, within 3%"; \
	    else echo "load-margin $$corner: $$value % with 4 pF, over 3%"; status=1; fi; \
	done; exit $$status

# 20 mismatch samples of the operating point at ss_cold; a sample that does not converge fails the run
mismatch-cold:
	signoff sim $(CONFIG) dc --corner ss_cold --samples 20 --seed 1 -j 2 --out build/mismatch_cold

# each block's shortest bench at the crossed corners, two simulations at a time, then the record
CROSSINGS := ss_high_cold ff_low_hot sf fs res_wcs_hbt_bcs res_bcs_hbt_wcs
CROSSING_BENCHES := dc tc psrr stab_core stab_agnd stab_vref stab_refp stab_refn stab_tamp settle startup
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 2 --out build/crossings/$$corner \
	        | tee build/crossings/$$corner.log; \
	done
	$(PYTHON) tools/crossings.py build/crossings doc/crossings.rst

clean:
	rm -rf build
