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
 VDD ------>| start-up   Brokaw pair 16:128   core amplifier   |-- VBG --+--> refamp (follower) ------------> VREF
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

Figures from the schematic netlists (every block at transistor level with estimated wire loads,
no layout extracted yet), from `signoff run signoff/paitra.toml` of 2026-12-25. Where a row is run
at several points (supplies, ranges, ramps), the worst one is given. Corners: tt is 3.3 V and
27 C, ss_cold 2.97 V and -40 C with slow MOS and worst-case passives and npn13G2, ff_hot 3.63 V and
125 C with fast MOS and best-case ones.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt: largest output error at the sampling instants | at most 1% | 0.65% (TOUT) | | | met |
| main: the same at every corner | at most 3% | 0.65% | 2.52% (VREF) | 1.07% (TOUT) | met |
| vref_tc: box TC, -40 C to 125 C, 2.97 V to 3.63 V | at most 60 ppm/C | 7.4 | 27.8 | 18.4 | met |
| vref_sigma: 40 mismatch samples | at most 10 mV | 7.66 mV | | | met |
| refp_psrr_10k | at least 40 dB | 67.1 | 62.1 | 68.8 | met |
| refp_psrr_100k | at least 26 dB | 56.2 | 54.9 | 56.9 | met |
| refp_psrr_1m (stretch) | at least 20 dB | 42.9 | 42.5 | 43.4 | met |
| vref_noise: 1 Hz to 1 MHz at 125 C, from .noise | at most 150 uV | 103.7 | 104.6 | 103.4 | met |
| refp_settle: to span/2048 after the kick | at most 500 ns | 396 | 468 | 294 | met |
| refn_settle | at most 500 ns | 363 | 999 (0.4 V range) | 329 | open |
| idd: sampled loads running | at most 150 uA | 133.7 uA | | | met |
| startup: VREF within 0.5% after the ramp | at most 200 us | 49.9 | 73.2 | 44.1 | met |
| npn_vce: largest VCE of any npn13G2 | at most 1.5 V | 0.97 | 1.06 | 0.79 | met |
| pm_core | at least 45 deg | 84.3 | 72.5 | 89.1 | met |
| pm_agnd | at least 45 deg | 90.2 | 90.2 | 90.3 | met |
| pm_vref | at least 45 deg | 64.6 | 64.0 | 64.2 | met |
| pm_refp, both ranges | at least 45 deg | 67.5 | 66.4 | 67.1 | met |
| pm_refn, both ranges | at least 45 deg | 63.8 | 63.3 | 63.0 | met |
| pm_tamp | at least 45 deg | 72.0 | 71.5 | 71.8 | met |
| model_vref (model against transistors) | at most 1.5 mV | | | | not built |
| tout_nonlin (model, stretch) | at most 0.5 C | | | | not built |

The run ends in SIGNOFF OPEN: refn_settle misses at ss_cold in the 0.4 V range, and the error
model does not exist yet. signoff/pending lists both, with the parts not built yet (the core's
layout, the error model, the second circuit fault and the layout fault, the crossed-corner runs).
Note that VREF carries most of the ss_cold error of main: its follower runs at half bias and has
not recovered from the kick when the switch opens (1.230 V read in the 0.4 V range).

## Cells

| Cell | File | Contents |
|---|---|---|
| core | cells/core.spice, cells/core_pair.spice | Brokaw pair (16 and 128 unit npn13G2 in a 12 x 12 common centroid), rppd R1, R2 and base divider, degenerated diode loads, NMOS cascodes, folded Miller amplifier, start-up, IREF copy |
| bias | cells/bias.spice | cascoded NMOS mirrors of IREF for each amplifier |
| divider | cells/divider.spice | rppd divider from VBG to V09 = 0.90 V, 32.4 pF cmim filter (pole 21.5 kHz at tt) |
| refamp | cells/refamp.spice | two-stage Miller amplifier, PMOS input, NMOS second stage with a 30 uA pull-up; used for VREF, REFP and REFN |
| reftree | cells/reftree.spice | 13-unit and 11-unit rppd trees from REFP, RANGE inverter, transmission gates into the refamp inputs |
| agndbuf | cells/agndbuf.spice | one-stage PMOS-input OTA at about 20 uA |
| tempamp | cells/tempamp.spice | two-stage PMOS-input Miller amplifier, TOUT = 2.25 x VPTAT, with 4.8 pF on TOUT |
| paitra | cells/paitra.spice | the macro, with cmim decaps on VBG, AGND and TOUT and the estimated wire loads |

cells/core_pair.spice is typed out by cells/core_pair.py, and benches/ripple.spice by
tools/ripple.py; `make generated-check` compares both with their generators. benches/nodeset.spice
holds starting guesses for the operating point, written by tools/nodeset.py from a tt run. Every
other netlist is written by hand.

## Benches

Each bench is a plain ngspice deck in benches/. The whole-macro benches feed VDD through 1 ohm and
5 nH from a source that carries seeded digital-like ripple, drive RANGE and the 1 MHz
non-overlapping sampling clocks through hv inverters, and load each output with a 2 pF cmim that a
CMOS switch connects in one phase and an NMOS discharges to VSS in the other. paitra/post.py turns
what a deck writes into the figures of the specification (`python3 -m paitra.post BENCH`), and
paitra/measure.py holds the measurements, with unit tests in tests/.

| Bench | What it runs |
|---|---|
| main | power-up, 80 us in the 0.4 V range, RANGE toggled, 20 us in the 0.8 V range; each output read where its sampling switch starts to open, over the last 5 cycles of each range |
| settle, idd | power-up with the clock held, then 12 us of sampling from 100 us; settling of REFP and REFN to span/2048 after the last kick, and the average supply current over the last 8 us |
| tc | power-up transient with the clock held at 12 temperatures from -40 C to 125 C, box-method TC of VREF; a temperature where VREF still moves over 20 uV in the last 10 us is refused |
| dc | operating point, one fixed-seed mismatch sample a run |
| psrr | AC from the supply source, REFP over the VDD pin |
| noise | .noise of VREF, 1 Hz to 1 MHz, integrated |
| startup | supply ramps of 1 us and 100 us with the sampling clock held; VREF within 0.5% and the largest npn13G2 VCE |
| stab_* | loop gain by Tian's method at each feedback loop with its real load |

ngspice has no periodic noise analysis, so vref_noise is an estimate from .noise at the operating
point. The static benches refuse a run whose operating point is not the powered-up macro (VBG off by
more than 10% or less than 50 uA of supply current), since ngspice falls back to a transient
operating point when Newton fails.

## Sign-off and commands

The project needs the `signoff` command (installed on the design machines, read `signoff help`),
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/paitra.toml` runs every
bench at tt, ss_cold and ff_hot and holds each figure to the specification's locked limits, which
signoff/paitra.limits.toml copies. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make main` | the main job: the whole macro at typical (main bench, tt) |
| `make check` | the tests: unit tests, generated-file check and the whole `signoff run` |
| `make bench BENCH=psrr CORNER=ss_cold` | one bench at one corner while designing |
| `make plots` | the datasheet's plots from the last `signoff run` |

.ci/run installs what it uses and calls `make check`. The main bench at tt takes 3.2 CPU seconds
per simulated microsecond (100 us in 317 s of user time on one thread, measured on 2026-12-24 with
the same deck). A whole .ci/run on a clean clone took 688 s of wall time and 57 CPU minutes on
8 cores on 2026-12-25, ending in SIGNOFF OPEN.

## Documents

doc/datasheet.rst gives the macro's figures and curves, doc/design_review.rst the review of the plan
and what covers each finding, and doc/design_notes.rst each failure met while designing, with its
cause and fix.
