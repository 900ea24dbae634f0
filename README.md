# Paitra

Paitra is the reference macro of an automotive three-axis capacitive accelerometer front end in
IHP SG13G2. A Brokaw bandgap makes VBG, and from it the macro delivers a buffered 1.20 V VREF, a
0.90 V analog ground AGND, a REFP/REFN pair with a 0.4 V or 0.8 V span around AGND, and a PTAT
temperature output TOUT. It runs from one 3.3 V supply (2.97 V to 3.63 V) that it shares with the
chip's DSP and clock tree, over -40 C to 125 C. Every MOS is sg13_hv, every resistor rppd and every
capacitor cmim.

The signal path refers to VSS. The core amplifier folds its NMOS input pair onto an NMOS mirror, so
its high-impedance node, its 30 pF Miller capacitor and its NMOS output stage all sit on VSS, and
VDD reaches the reference only through cascoded current sources. The buffers use NMOS second
stages whose Miller capacitors also refer to VSS.

```
            +--------------------- core ----------------------+
 VDD ------>| start-up   Brokaw pair 16:128   core amplifier   |-- VBG --+--> vrefamp (follower) -----------> VREF
            |            (cascoded)           (NMOS input)     |         |
            |            node E = VPTAT ----------------------|--+      +--> divider -- V09 --+--> agndbuf ---> AGND
            +--------------------------|-------------------------+  |                          |
                                      IREF                        |                          +--> refamp (+) --> REFP
                                       |                          |                                  |
                             bias (cascoded mirrors) --> every amplifier       reftree (RANGE) <-----+
                                                                  |              FB tap --> refamp (-)
                                                                  |              REFN tap --> refamp --> REFN
                                                                  +--> tempamp --------------------------> TOUT
```

## Ports

| Port | Direction | Value | Load |
|---|---|---|---|
| VDD | supply | 2.97 V to 3.63 V | |
| VSS | ground | 0 V | |
| RANGE | input, 3.3 V CMOS | 0 selects the 0.4 V span, 1 the 0.8 V span; may change at any time | gate only |
| VREF | output | 1.20 V | 2 pF sampled at 1 MHz |
| AGND | output | 0.90 V | 2 pF sampled at 1 MHz |
| REFP | output | 1.10 V (RANGE = 0) or 1.30 V (RANGE = 1) | 2 pF sampled at 1 MHz |
| REFN | output | 0.70 V (RANGE = 0) or 0.50 V (RANGE = 1) | 2 pF sampled at 1 MHz |
| TOUT | output | 3.165 mV/K x T: 0.738 V at -40 C, 0.950 V at 27 C, 1.260 V at 125 C | 2 pF sampled at 1 MHz |

## Results

Every row of the specification at the three corners. Where a row runs at several points
(supplies, ranges, ramps), the worst one is given. Corners: tt is 3.3 V and 27 C, ss_cold 2.97 V and
-40 C with slow MOS and worst-case passives and npn13G2, ff_hot 3.63 V and 125 C with fast MOS and
best-case ones. Every transistor figure comes from the macro with the core's extracted layout
(capacitance only) and the other blocks from their schematic netlists, at ngspice's default gmin;
signoff labels such a row "met on the schematic", since not all its blocks are drawn. The run is
the `signoff run signoff/paitra.toml` of the clean-clone CI run on commit cd10ecc (2026-12-26),
called run E. Its spec check passed 24 of 24 items. Its faults check caught r1_short by vref_tc
but could not build r2_short: the two faults
rebuild the core at once, and the kit's PCell library deletes a preprocessed module under a fixed
name in the temp folder, which the other build had already removed. layout/core.py now gives each
build a temp folder of its own (commit fbe4668, the GDS unchanged). In run D both faults were caught
(r1_short by vref_tc, 89.8 ppm/C at ff_hot and 2.97 V; r2_short by model_vref, 138.3 mV at ss_cold). The CI run on that commit (run F, clean clone, empty HOME) ended in SIGNOFF PASS with exit 0 after 2761 s: spec 24 of 24, both faults caught. The last column gives run C, the same sign-off on commit 5d24d78
(2026-12-25), the circuit before VREF had its own follower, AGND its 30 uA buffer and the
temperature amplifier its rhigh share.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run C (tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|---|
| main_tt: largest output error at the sampling instants | at most 1% | 0.48% (REFN) | | | met | 0.62% |
| main: the same at every corner | at most 3% | 0.48% | 1.50% (TOUT) | 1.22% (TOUT) | met | 0.62 / 1.58 / 1.57% |
| vref_tc: box TC, -40 C to 125 C, 2.97 V to 3.63 V | at most 60 ppm/C | 7.2 | 28.7 | 18.8 | met | 5.9 / 31.1 / 16.8 |
| vref_tc_mismatch: the same in each of 10 samples at tt | at most 60 ppm/C | 39.8 (sample 6) | | | met | 41.4 (sample 7) |
| vref_sigma: 40 mismatch samples | at most 10 mV | 6.74 mV | | | met | 8.42 mV |
| refp_psrr_10k, both ranges | at least 40 dB | 61.6 | 59.6 | 59.8 | met | 62.6 / 60.2 / 60.7 |
| refp_psrr_100k | at least 26 dB | 53.8 | 53.7 | 52.6 | met | 53.8 / 53.7 / 52.6 |
| refp_psrr_1m (stretch) | at least 20 dB | 44.8 | 44.3 | 45.7 | met | 45.0 / 44.5 / 46.0 |
| vref_noise: 1 Hz to 1 MHz at 125 C, from .noise | at most 150 uV | 93.4 | 92.0 | 93.6 | met | 141.1 / 143.4 / 139.1 |
| noise_wideband (project row): VREF, 1 Hz to 100 MHz at 125 C | at most 150 uV | 100.4 | 94.5 | 108.0 | met | 421.3 / 410.2 / 437.8 (same bench on commit 3e21f6b) |
| refp_settle: to span/2048 after the kick, both ranges | at most 500 ns | 197 | 247 | 172 | met | 191 / 247 / 174 |
| refn_settle | at most 500 ns | 207 | 228 | 201 | met | 207 / 229 / 205 |
| idd: sampled loads running | at most 150 uA | 123.8 uA | | | met | 112.0 uA |
| startup: VREF within 0.5% after a 1 us or 100 us ramp | at most 200 us | 63.7 | 75.3 | 54.7 | met | 62.7 / 74.2 / 53.6 |
| npn_vce: largest VCE of any npn13G2 | at most 1.5 V | 0.97 | 1.06 | 0.75 | met | 0.97 / 1.06 / 0.75 |
| pm_core | at least 45 deg | 92.6 | 89.8 | 94.2 | met | 93.1 / 90.1 / 94.7 |
| pm_agnd | at least 45 deg | 90.1 | 90.0 | 90.2 | met | 90.2 / 90.2 / 90.3 |
| pm_vref | at least 45 deg | 85.4 | 84.8 | 81.2 | met | 62.5 / 64.1 / 60.3 |
| pm_refp, both ranges | at least 45 deg | 70.8 | 73.0 | 68.1 | met | 70.8 / 73.0 / 68.1 |
| pm_refn, both ranges | at least 45 deg | 59.0 | 59.7 | 57.2 | met | 59.0 / 59.7 / 57.2 |
| pm_tamp | at least 45 deg | 59.4 | 58.7 | 58.4 | met | 59.9 / 58.8 / 59.4 |
| powerup (project row): VREF from -0.1 V against 0 V | at most 0.5 mV | 0.0019 | 0.0083 | 0.0003 | met | 0.0017 / 0.0075 / 0.0002 |
| startup_margin (project row): operating VBG less the start-up's trip, 2.97 V / 3.63 V | at least 200 mV | 454.9 / 416.8 | 310.5 / 274.1 | 682.4 / 642.7 | met | 455.8/417.4, 311.2/274.6, 683.4/643.5 |
| startup_ends (project row): startup after a 1 us ramp, 2.97 V / 3.63 V | at most 200 us | 68.3 / 60.0 | 75.3 / 65.3 | 61.3 / 54.7 | met | 67.1/59.0, 74.2/64.3, 60.0/53.6 |
| model_vref: largest model minus macro VREF, -40 C to 125 C | at most 1.5 mV | 0.31 | 0.31 | 0.26 | met | 0.32 / 0.33 / 0.28 |
| tout_nonlin (stretch): TOUT after a line through -40 C and 125 C | at most 0.5 C | 0.94 | 0.96 | 0.94 | missed (stretch, signoff/pending) | 1.69 / 1.77 / 1.63 (missed) |

The core alone (signoff/core.toml, same CI run) passes DRC and LVS (202 devices and 6 ports match) and reads core_vbg 1189.4 to 1200.5 mV on its extraction. idd rose by 11.8 uA: the AGND buffer's tail went from 18 to 30 uA and VREF's follower from
about 8 to 15 uA. vref_sigma's 40 samples read 6.74 mV here and 8.08 mV in `make output-sigma`, whose
seed is another; the 200-sample run below is the firmer figure.

Outside the sign-off. "Extracted" means the core's extraction in the macro, as in run E. Run D is the
same sign-off on commit abf6186, whose circuit differs from run E's only in the temperature
amplifier: it then carried a leakage replica on its input (doc/design_notes.rst), so the TOUT figures
of the runs on that circuit belong to it. Runs on earlier circuits are marked so and were not
repeated:

| Run | Command | Result |
|---|---|---|
| every output's spread | `make output-sigma` (dc, 40 samples at tt, seed 1, both ranges; extracted, 2026-12-26) | sigma of VREF 8.08, AGND 6.12, REFP 10.8 / 12.7, REFN 8.49 / 7.02, span 6.49 / 9.31, TOUT 16.3 mV (0.4 / 0.8 V range); supply 105 to 124 uA |
| mismatch at tt, 200 samples | `make mismatch-200` (dc, seed 1; extracted, 2026-12-26) | all 200 converge; sigma of VREF 7.19 mV (model 7.51 mV), AGND 5.55, REFP 8.51, REFN 7.00, span 5.52, TOUT 16.3 mV (0.4 V range); 9.26 mV for VREF on the landed design |
| load margin | `make load-margin` (4 pF loads; extracted, 2026-12-26) | tt 0.67% (VREF), ss_cold 0.94% (TOUT), ff_hot 1.57% (TOUT); AGND -0.35 / -0.24 / -0.78%, where the landed design read 1.32 / 2.04 / 1.34% with AGND the worst output |
| noise of the former circuit | the noise bench of run D on commit 3e21f6b (extracted, 2026-12-26) | VREF to 100 MHz 421.3 / 410.2 / 437.8 uV at tt / ss_cold / ff_hot, to 1 MHz 141.1 / 143.4 / 139.1 uV |
| leakage units on Q1's collector | tc at ss_cold and ff_hot, 2.97 V and 3.63 V, with 21 Nx=10 units (extracted, 2026-12-26, not kept) | vref_tc 20.2 / 20.5 ppm/C at ss_cold and 24.4 / 24.1 ppm/C at ff_hot; no static bench found its operating point at 125 C (doc/design_notes.rst) |
| start-up at the tilted corner | `make startup-tilt` (ss, 3.63 V, -40 C, best-case npn13G2, worst-case rppd; 20 samples, seed 1; schematic, circuit of run C) | VREF 0 mV peak to peak over the last 150 us in every sample (limit 0.1 mV) |
| start-up trip at the crossings | `signoff sim signoff/crossings.toml startup_trip --corner tilt,ss_high_cold,ff_low_hot` (schematic, circuit of run C) | margin 278.1 / 278.3 / 689.1 mV, trip at 36%, 36% and 14% of the operating current |
| rshunt on the schematic | listing, psrr, noise and the stab benches with and without rshunt=1e13, `--schematic`, three corners, circuit of run C | VREF moves 14.4 / 15.5 / 13.5 uV at tt / ss_cold / ff_hot; PSRR, noise and margins within 0.001 dB, 0.01 uV and 0.001 deg where both converge |
| rshunt on the schematic, this circuit | listing and noise with and without rshunt=1e13, `--schematic`, tt and ff_hot (2026-12-26, circuit of run D) | VREF moves 14 / 13 uV at tt / ff_hot (1195.711 against 1195.697 mV at tt); every output's noise to 1 MHz and to 100 MHz within 0.01 uV |
| gmin and reltol | listing, psrr (rng=0) and noise at tt, extracted, with gmin 1e-13 S and with reltol 1e-5 (2026-12-26, circuit of run D) | VREF 1195.867 mV, 1195.831 mV (gmin) and 1195.867 mV (reltol); REFP PSRR 62.837 / 56.341 / 51.873 dB at 10 kHz / 100 kHz / 1 MHz and VREF noise 93.159 uV to 1 MHz and 100.26 uV to 100 MHz in all three |
| mismatch at ss_cold | `make mismatch-cold` (20 samples, extracted, 2026-12-26) | every sample converged; sigma of VREF 6.98 mV (8.00 mV on the landed design), AGND 5.36, REFP 8.68, REFN 6.70, TOUT 15.9 mV |
| crossed corners | `make crossings` (schematic, 2026-12-26, the circuit of run E) | 84 entries pass, none missed or failed to run: doc/crossings.rst. With the temperature amplifier's leakage replica (commit abf6186), four static benches found no operating point at the sf crossing |
| start-up sweep | `make startup-sweep`, landed design | every ramp at every corner within 200 us; worst 68.5 us |
| block benches | `make block-kicks` (schematic blocks with ideal inputs and bias, 2026-12-26, circuit of run D) | REFP and REFN held within 0.3% of nominal at the switch openings; AGND at 4 pF -0.05 / -0.27 / +0.01% at tt / ss_cold / ff_hot; VREF's follower held within 0.37%, its loop at 86.6 / 86.2 / 80.7 deg, its own noise 35.6 / 32.7 / 43.9 uV to 1 MHz and 55.0 / 45.0 / 66.6 uV to 100 MHz at the corner's temperature; TOUT held +0.06 / +2.82 / -3.11% off the nominal law from an ideal VPTAT, because the gain now moves with the rhigh corners against the core's VPTAT (in that circuit's macro main read TOUT -0.17 / +1.30 / -1.48%) |

signoff/pending lists two misses, which gate nothing. Under the project's own key vref_upturn: VREF
still turns up above 110 C (1.47 mV from 110 C to 125 C at ss_cold, 2.97 V in run E), so vref_tc at
ss_cold is 28.7 ppm/C against the 22 ppm/C aimed at; the specification's limit is 60 ppm/C. And the
stretch row tout_nonlin, missed after three attempts (doc/design_notes.rst): the third met it, but
took the operating point at the sf crossing with it and was taken out.

## The error model

paitra/model.py solves the Brokaw cell at each temperature from block runs of the core's own
devices (one npn13G2 unit swept in VBE, the core's rppd resistors at their bias), adds the VREF
follower's offset from its own block run, and drives TOUT through the temperature amplifier's
block transfer. It also carries the kit's mismatch figures through the circuit's gains to untrimmed
sigmas of every output but TOUT, counting each amplifier's pair, mirror and current sources by their
gm, combines the core's, the V09 filter's and the REFP loop's supply paths into
REFP's rejection, and adds the core's and the follower's noise densities. paitra/model_bench.py is
the model bench: one command bench that runs the block decks of benches/model/ through the
sign-off's header and netlist at its corner, powers the macro up at 12 temperatures (the tc bench's 15 C grid),
and prints the model against the macro. doc/datasheet.rst sets each model figure beside the
transistor figure it predicts. A planted slip in the core (tests/faults/r2_short.patch, R2 drawn
140 um for 168 um in the schematic and in layout/core.py alike, so LVS still matches) leaves the
model at its design values and moves the extracted macro's VREF by about 138 mV, so model_vref
catches it. The r1_short slip is drawn both ways too, and both faults rebuild the core's GDS.

## Cells

| Cell | File | Contents |
|---|---|---|
| core | cells/core.spice, cells/core_pair.spice | Brokaw pair (16 and 128 unit npn13G2 in a 12 x 12 common centroid), rppd R1, R2 and base divider, degenerated diode loads, NMOS cascodes, folded Miller amplifier, start-up (injector on sense2, disabled by a quarter copy of load1 against a weak leak), IREF copy |
| bias | cells/bias.spice | cascoded NMOS mirrors of IREF for each amplifier |
| divider | cells/divider.spice | rppd divider from VBG to V09 = 0.90 V, 32.4 pF cmim filter (pole 21.5 kHz at tt) |
| refamp | cells/refamp.spice | two-stage Miller amplifier, PMOS input, class-AB output (NMOS and PMOS common-source devices under a floating control, about 10 uA quiescent), PMOS gate clamp; used for REFP and REFN |
| vrefamp | cells/vrefamp.spice | VREF's follower: two-stage Miller amplifier with a 200u/1u weak-inversion PMOS pair, 1:1 8u/16u mirror, a twin of the class-AB control source on the mirror diode, 12 pF Miller capacitor, about 15 uA; compensated for the 55 pF on VREF, so its loop crosses near 0.7 MHz |
| reftree | cells/reftree.spice | 13-unit and 11-unit rppd trees from REFP, RANGE inverter, transmission gates into the refamp inputs |
| agndbuf | cells/agndbuf.spice | one-stage PMOS-input OTA, 30 uA cascoded tail, 160u/0.5u pair, about 31 uA |
| tempamp | cells/tempamp.spice | two-stage PMOS-input Miller amplifier with a class-AB output like the refamp's (about 4 uA quiescent), TOUT = G x VPTAT with G = 2.248 at 27 C falling about 200 ppm/K (a seventh of RF in rhigh), 4.8 pF on TOUT |
| paitra | cells/paitra.spice | the macro, with cmim decaps on VBG (20 pF), VREF (55 pF), AGND (20 pF) and TOUT (4.8 pF) and the estimated wire loads between blocks |

cells/core_pair.spice is typed out by cells/core_pair.py, and benches/ripple.spice by
tools/ripple.py; `make generated-check` compares both with their generators. benches/nodeset.spice,
nodeset_thermal.spice and nodeset_125c.spice hold the static benches' starting guesses, written by
tools/nodeset.py (`make nodeset`) from power-ups of benches/listing.sp at each locked corner and
each crossing. Every other netlist is written by hand.

## Layout

The core is drawn by layout/core.py, a KLayout script that places the kit's npn13G2 cell and the
SG13_dev PCells on a grid with straight wires: the 12 x 12 npn map of core_pair with a ring of 52
dummies, R1 and R2 as interleaved 2 um units, the PMOS loads and the input pair as common-centroid
quads, cmim arrays, and a substrate tie on every unit. `make gds` writes build/gds/core.gds, which
is never committed. signoff/core.toml signs the core off alone: DRC in the kit's deck, LVS, the
extraction (capacitance only) and one row, core_vbg, from benches/core_alone.sp on the extracted
core. The ring dummies are the kit's npn13G2 cell without its emitter window, so the extraction
finds no transistor in them: a VBIC npn13G2 with all four terminals on VSS never passes ngspice's
Newton iteration. Every bench of the macro simulates the extracted core (its layout key in
signoff/paitra.toml), with `rshunt=1e13` in the options for the body net that the extraction gives
every rppd unit. tools/layout_rules.py measures LU.b and the wide-line spacing rules on the GDS as well
(`make layout-rules`). doc/plots/core_layout.png shows the drawn core (332 um x 482 um), drawn by
`make plots` from the GDS through tools/layout_plot.py.

Paitra holds no digital logic beyond the RANGE inverter, which is an analog cell of reftree (two hv
inverters that drive the transmission gates). There is therefore no RTL and no OpenROAD flow: every cell is hand-written
SPICE, and only the core is drawn.

## Benches

Each bench is a plain ngspice deck in benches/. The whole-macro benches feed VDD through 1 ohm and
5 nH from a source that carries seeded digital-like ripple, drive RANGE and the 1 MHz
non-overlapping sampling clocks through hv inverters, and load each output with a 2 pF cmim that a
CMOS switch connects in one phase and an NMOS discharges to VSS in the other. paitra/post.py turns
what a deck writes into the figures of the specification (`python3 -m paitra.post BENCH`), and
paitra/measure.py holds the measurements, with unit tests in tests/.

| Bench | What it runs |
|---|---|
| main | power-up, 130 us in the 0.4 V range, RANGE toggled, 15 us in the 0.8 V range; each output read where its sampling switch starts to open, over the last 5 cycles of each range |
| settle, idd | power-up with the clock held, then 12 us of sampling from 100 us; settling of REFP and REFN to span/2048 after the last kick, and the average supply current over the last 8 us |
| tc | power-up transient with the clock held at 13 temperatures from -40 C to 125 C (every 15 C, and 115 C), box-method TC of VREF; a temperature where VREF still moves over 20 uV in the last 10 us, or where VBG or the supply current is not the powered macro's, is refused |
| dc | VREF 180 us after a power-up from 0 V, one fixed-seed mismatch sample a run |
| powerup | two power-ups, from rest at 0 V and at -0.1 V, with a 2 us ramp; the difference of VREF 80 us after the ramp starts |
| psrr | AC from the supply source, REFP over the VDD pin |
| noise | .noise of VREF, 1 Hz to 1 MHz, integrated |
| startup | supply ramps of 1 us and 100 us with the sampling clock held; VREF within 0.5% and the largest npn13G2 VCE |
| startup_trip | two cores with the macro's loads: one in its loop for the operating VBG, one with VBG and VSENSE driven together from 0.3 V to 1.4 V, where startup_gate falling through half the supply marks the trip; the margin between the two and the trip's share of the operating current |
| still | (signoff/crossings.toml) a 400 us power-up with the clocks held; VREF, VBG and TOUT peak to peak over the last 150 us |
| stab_* | loop gain by Tian's method at each feedback loop with its real load |

ngspice has no periodic noise analysis, so vref_noise is an estimate from .noise at the operating
point. Every bench runs at ngspice's default gmin (1e-12 S). The static benches (psrr, noise, stab)
start Newton from nodesets taken at the end of a power-up at their own corner (the locked corners
pick their set by supply, and each crossing of signoff/crossings.toml by its parameter opset). Each
set holds the nodes of the extracted macro and of its schematic, so one file serves both netlists
(ngspice ignores, with a warning, a nodeset on a node that its netlist lacks). They refuse a run
whose operating point is not the powered-up macro (VBG off by more than 10% or less than 50 uA of
supply current), since ngspice falls back to a transient operating point when Newton fails. A
converging static run takes under a minute, so they time out after 2 minutes.

## Sign-off and commands

The project needs the `signoff` command (installed on the design machines, read `signoff help`),
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/paitra.toml` runs every
bench at tt, ss_cold and ff_hot and holds each figure to the specification's locked limits, which
signoff/paitra.limits.toml copies. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make main` | the main job: the whole macro at typical (main bench, tt) |
| `make check` | the tests: unit tests, generated-file check, the core's GDS and rule check, `signoff run` of the core and of the macro |
| `make bench BENCH=psrr CORNER=ss_cold` | one bench at one corner while designing |
| `make plots RUN=... LABEL=...` | the datasheet's plots (doc/plots) from a recorded `signoff run` folder, each naming the run |
| `make gds`, `make layout-rules` | the core's GDS, and our own check of LU.b and wide-line spacing on it |
| `make powerup`, `make mismatch-cold`, `make load-margin` | the powerup bench at the corners, dc with 20 samples at ss_cold, main with 4 pF loads |
| `make crossings` | each block's shortest bench at the crossed corners, written to doc/crossings.rst |
| `make mismatch-200` | the rows with samples (vref_sigma) with 200 samples at tt, seed 1 |
| `make output-sigma` | the dc bench in 40 samples at tt, seed 1, in both ranges; its summary line gives each output's and the span's sigma |
| `make startup-sweep` | the startup bench with supply ramps of 1 us, 10 us, 100 us and 1 ms at the three corners |
| `make startup-tilt` | 20 fixed-seed samples of a 400 us power-up at ss, 3.63 V, -40 C with best-case npn13G2 and worst-case rppd; VREF must sit still (under 0.1 mV peak to peak) |
| `make block-kicks` | the temperature amplifier, the REFP/REFN buffers, the AGND buffer (4 pF) and the VREF follower alone with their sampled loads |
| `make nodeset` | the static benches' nodesets from power-ups of the extracted macro and of its schematic at each corner, merged into one file a set |

.ci/run installs what it uses and calls `make check`. A whole .ci/run on a clean clone with an
empty HOME took 2645 s of wall time (44 minutes) and 230 CPU minutes on 8 cores on 2026-12-26
(commit abf6186, run D), against the 30 minutes that CI aims at; run E took 2819 s with the crossed
corners running beside it. In run D the macro's spec check took 1961 s and its two faults 596 s. The main bench holds it: with the extracted core and the RANGE
change at 130 us, its three corners ran 16, 20 and 14 minutes at tt, ss_cold and ff_hot, in
parallel, starting about 10 minutes into the macro's check. tc runs 28 times (vref_tc at
three supplies, vref_tc_mismatch in 10 samples, and the r1_short fault at every corner and supply),
each 180 us power-ups at 13 temperatures; no cheaper tc held its figure (doc/design_notes.rst, tc
no cheaper).

## Documents

doc/datasheet.rst gives the macro's figures and curves, doc/design_review.rst the review of the plan
and what covers each finding, and doc/design_notes.rst each failure met while designing, with its
cause and fix.
