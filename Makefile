# Paitra: benches, sign-off and the generated netlists

PYTHON ?= python3
comma := ,
empty :=
space := $(empty) $(empty)
PYTHON_EXE ?= python3
CONFIG := signoff/paitra.toml
GENERATED := cells/core_pair.spice benches/ripple.spice

.PHONY: check unit gds layout-rules signoff main bench generated generated-check nodeset plots clean powerup load-margin mismatch-cold mismatch-200 output-sigma startup-sweep startup-tilt block-kicks crossings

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

# the main job: the whole macro at typical, on the extracted core
main: build/gds/core.gds
	signoff sim $(CONFIG) main --corner tt

# one bench at one corner while designing: make bench BENCH=psrr CORNER=ss_cold
BENCH ?= dc
CORNER ?= tt
bench: build/gds/core.gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

generated:
	$(PYTHON) cells/core_pair.py cells/core_pair.spice
	$(PYTHON) tools/ripple.py benches/ripple.spice

# the power-up listing that tools/nodeset.py reads, added to a configuration
LISTING_BENCH := '\n[[bench]]\nname = "listing"\ndeck = "benches/listing.sp"\nminutes = 20\n'

# the project's configuration with the benches that no row uses: the power-up listing, main at 4 pF
# and the block benches of the temperature amplifier and the reference buffers
EXTRA_CONFIG := build/extra.toml
$(EXTRA_CONFIG): $(CONFIG)
	mkdir -p build
	cp $(CONFIG) $@
	printf $(LISTING_BENCH) >> $@
	printf '\n[[bench]]\nname = "main_4pf"\ndeck = "benches/main_4pf.sp"\npost = "python3 -m paitra.post main --toggle 7e-6 --stop 17e-6"\nminutes = 40\n' >> $@
	printf '\n[[bench]]\nname = "tempamp_kick"\ndeck = "benches/tempamp_kick.sp"\npost = "python3 -m paitra.post kick --record tempamp_kick"\nminutes = 20\n' >> $@
	printf '\n[[bench]]\nname = "refamp_kick"\ndeck = "benches/refamp_kick.sp"\npost = "python3 -m paitra.post kick --record refamp_kick"\nminutes = 20\n' >> $@
	printf '\n[[bench]]\nname = "agnd_kick"\ndeck = "benches/agnd_kick.sp"\nminutes = 20\n' >> $@
	printf '\n[[bench]]\nname = "vrefamp_block"\ndeck = "benches/vrefamp_block.sp"\nminutes = 20\n' >> $@

# the crossed corners with the power-up listing
CROSSINGS_EXTRA := build/crossings_extra.toml
$(CROSSINGS_EXTRA): signoff/crossings.toml
	mkdir -p build
	cp signoff/crossings.toml $@
	printf $(LISTING_BENCH) >> $@

# after a change that moves the operating point: the static benches' nodesets from a power-up at
# each locked corner and each crossing. The macro's benches simulate the extracted core and the
# crossings its schematic, so the locked corners are powered up both ways and each file holds
# both netlists' nodes, the extracted ones first.
nodeset: $(EXTRA_CONFIG) $(CROSSINGS_EXTRA) build/gds/core.gds
	rm -rf build/nodeset
	signoff sim $(EXTRA_CONFIG) listing --corner tt,ss_cold,ff_hot --at rng=0,1 -j $(JOBS) --out build/nodeset/corner
	signoff sim $(EXTRA_CONFIG) listing --schematic --corner tt,ss_cold,ff_hot --at rng=0,1 -j $(JOBS) --out build/nodeset/corner_schematic
	signoff sim $(EXTRA_CONFIG) listing --corner tt,ss_cold,ff_hot --at temp=125 --at rng=0,1 -j $(JOBS) --out build/nodeset/hot
	signoff sim $(EXTRA_CONFIG) listing --schematic --corner tt,ss_cold,ff_hot --at temp=125 --at rng=0,1 -j $(JOBS) --out build/nodeset/hot_schematic
	signoff sim $(CROSSINGS_EXTRA) listing --corner $(subst $(space),$(comma),$(CROSSINGS)) --at rng=0,1 -j $(JOBS) --out build/nodeset/crossings
	PYTHONPATH=. $(PYTHON) tools/nodeset.py build/nodeset/corner build/nodeset/corner_schematic build/nodeset/crossings benches/nodeset.spice
	PYTHONPATH=. $(PYTHON) tools/nodeset.py --thermal build/nodeset/corner build/nodeset/corner_schematic build/nodeset/crossings benches/nodeset_thermal.spice
	PYTHONPATH=. $(PYTHON) tools/nodeset.py build/nodeset/hot build/nodeset/hot_schematic benches/nodeset_125c.spice

generated-check:
	mkdir -p build/generated
	$(PYTHON) cells/core_pair.py build/generated/core_pair.spice
	$(PYTHON) tools/ripple.py build/generated/ripple.spice
	cmp build/generated/core_pair.spice cells/core_pair.spice
	cmp build/generated/ripple.spice benches/ripple.spice

# the datasheet's curves from one recorded sign-off run; LABEL names that run on each plot, for
# example LABEL="CI run of 2026-12-25, commit abc1234"
RUN ?= build/signoff/paitra
LABEL ?= sign-off run in $(RUN)
plots: build/gds/core.gds
	$(PYTHON_EXE) tools/layout_plot.py build/gds/core.gds build/plots/core_layout.json
	PYTHONPATH=. $(PYTHON) tools/plots.py $(RUN) doc/plots --label "$(LABEL)" --layout build/plots/core_layout.json

# VREF from a supply that starts at 0 V and one that starts at -0.1 V, at the three corners
powerup: build/gds/core.gds
	signoff sim $(CONFIG) powerup --corner tt,ss_cold,ff_hot -j 2 --out build/powerup

# main with every sampled load at 4 pF; each corner must stay within main's 3%
LOAD_CORNERS := tt ss_cold ff_hot
load-margin: $(EXTRA_CONFIG) build/gds/core.gds
	-signoff sim $(EXTRA_CONFIG) main_4pf --corner tt,ss_cold,ff_hot -j 2 --out build/load_margin
	@status=0; for corner in $(LOAD_CORNERS); do \
	    value=$$(sed -n 's/^err_pct = //p' build/load_margin/spec/main_4pf/$$corner/post.log 2>/dev/null); \
	    if [ -z "$$value" ]; then echo "load-margin $$corner: failed to run, see build/load_margin/spec/main_4pf/$$corner"; status=1; \
	    elif awk -v value="$$value" 'BEGIN { exit !(value <= 3.0) }'; then echo "load-margin $$corner: $$value % with 4 pF, within 3%"; \
	    else echo "load-margin $$corner: $$value % with 4 pF, over 3%"; status=1; fi; \
	done; exit $$status

# the start-up at ss, 3.63 V, -40 C with best-case npn13G2 and worst-case rppd, where its leak is
# largest against the core's current: 20 fixed-seed samples of a 400 us power-up, and VREF's peak
# to peak over the last 150 us of each (at most 0.1 mV)
startup-tilt:
	signoff sim signoff/crossings.toml still --corner tilt --samples 20 --seed 1 -j $(JOBS) --out build/startup_tilt

# the temperature amplifier, the REFP/REFN buffers, the AGND buffer (4 pF) and the VREF follower
# alone with their sampled loads, fed from ideal VPTAT, V09, VBG and bias currents; the bias is PTAT,
# so 0.71 of typical at ss_cold and 1.3 at ff_hot, and the VREF follower takes half
BLOCK_BIAS := tt:1e-6 ss_cold:0.71e-6 ff_hot:1.3e-6
block-kicks: $(EXTRA_CONFIG) build/gds/core.gds
	for pair in $(BLOCK_BIAS); do \
	    corner=$${pair%%:*}; bias=$${pair#*:}; \
	    signoff sim $(EXTRA_CONFIG) tempamp_kick --corner $$corner --at bias=$$bias --out build/block_kicks/tempamp_$$corner || exit 1; \
	    signoff sim $(EXTRA_CONFIG) refamp_kick --corner $$corner --at bias=$$bias --at rng=0,1 -j $(JOBS) --out build/block_kicks/refamp_$$corner || exit 1; \
	    signoff sim $(EXTRA_CONFIG) agnd_kick --corner $$corner --at bias=$$bias --out build/block_kicks/agnd_$$corner || exit 1; \
	    half=$$(awk -v bias=$$bias 'BEGIN { print bias / 2 }'); \
	    signoff sim $(EXTRA_CONFIG) vrefamp_block --corner $$corner --at bias=$$half --out build/block_kicks/vrefamp_$$corner || exit 1; \
	done

# 20 mismatch samples of the operating point at ss_cold; a sample that does not converge fails the run
mismatch-cold: build/gds/core.gds
	signoff sim $(CONFIG) dc --corner ss_cold --samples 20 --seed 1 -j 2 --out build/mismatch_cold

# the rows with samples (vref_sigma) at typical with 200 samples in place of the sign-off's 40
mismatch-200: build/gds/core.gds
	signoff sim $(CONFIG) dc --corner tt --samples 200 --seed 1 -j $(JOBS) --out build/mismatch_200

# every output's untrimmed spread: 40 fixed-seed mismatch samples at typical in both ranges; the
# summary line of each range gives the sigma of VREF, AGND, REFP, REFN, the span and TOUT
output-sigma: build/gds/core.gds
	signoff sim $(CONFIG) dc --corner tt --samples 40 --seed 1 --at rng=0,1 -j $(JOBS) --out build/output_sigma

# start-up from supply ramps of 1 us to 1 ms at the three corners
STARTUP_RAMPS := 1e-6,1e-5,1e-4,1e-3
startup-sweep: build/gds/core.gds
	signoff sim $(CONFIG) startup --corner tt,ss_cold,ff_hot --at tramp=$(STARTUP_RAMPS) -j $(JOBS) --out build/startup_sweep

# each block's shortest bench at the crossed corners, JOBS simulations at a time, then the record
JOBS ?= 2
CROSSINGS := ss_high_cold ff_low_hot sf fs res_wcs_hbt_bcs res_bcs_hbt_wcs
CROSSING_BENCHES := dc tc psrr stab_core stab_agnd stab_vref stab_refp stab_refn stab_tamp settle startup
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) --out build/crossings/$$corner \
	        | tee build/crossings/$$corner.log; \
	done
	$(PYTHON) tools/crossings.py build/crossings doc/crossings.rst

clean:
	rm -rf build
