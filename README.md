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

Every row of the specification and the project's own rows, at the three corners. Where a row runs at
several points (supplies, ranges, ramps, samples), the worst one is given. Corners: tt is 3.3 V and
27 C, ss_cold 2.97 V and -40 C with slow MOS and worst-case passives and npn13G2, ff_hot 3.63 V and
125 C with fast MOS and best-case ones. Every figure comes from the macro with the core's extracted
layout (capacitance only) and the other blocks from their schematic netlists, at ngspice's default
gmin; signoff labels such a row "met on the schematic", since not every block is drawn. The run is
the `signoff run` of both configurations in the CI run on a clean clone with an empty HOME (commit
838e0c5, 2026-12-26), called run S below and in the datasheet; it ended in SIGNOFF PASS for the core
and for the macro, with every fault caught, in 1767 s of wall time. The same CI on commit 3eb5862,
whose changes since are documents, plots and the plot tool, ended the same way in 1721 s.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt: largest output error at the sampling instants | at most 1% | 0.48% (REFN) | | | met |
| main: the same at every corner | at most 3% | 0.48% | 1.50% (TOUT) | 1.22% (TOUT) | met |
| vref_tc: box TC, -40 C to 125 C, 2.97 V to 3.63 V | at most 60 ppm/C | 7.2 | 28.7 | 18.9 | met |
| vref_tc_mismatch: the same in each of 10 samples at tt | at most 60 ppm/C | 39.9 (sample 6) | | | met |
| vref_sigma: 40 mismatch samples | at most 10 mV | 6.74 mV | | | met |
| refp_psrr_10k, both ranges | at least 40 dB | 63.2 | 60.2 | 64.2 | met |
| refp_psrr_100k | at least 26 dB | 55.1 | 55.0 | 54.4 | met |
| refp_psrr_1m (stretch) | at least 20 dB | 48.6 | 47.6 | 49.5 | met |
| vref_noise: 1 Hz to 1 MHz at 125 C, from .noise | at most 150 uV | 93.4 | 92.0 | 93.6 | met |
| noise_wideband (project row): VREF, 1 Hz to 100 MHz at 125 C | at most 150 uV | 100.4 | 94.5 | 108.1 | met |
| span_noise (project row): REFP - REFN, 1 Hz to 100 MHz at 125 C, over span/2048, worse range | at most 1 | 0.890 | 0.837 | 0.955 | met |
| refp_settle: to span/2048 after the kick, both ranges | at most 500 ns | 319 | 353 | 289 | met |
| refn_settle | at most 500 ns | 335 | 382 | 310 | met |
| idd: sampled loads running | at most 150 uA | 132.8 uA | | | met |
| startup: VREF within 0.5% after a 1 us or 100 us ramp | at most 200 us | 63.8 | 75.3 | 54.7 | met |
| npn_vce: largest VCE of any npn13G2 | at most 1.5 V | 0.97 | 1.06 | 0.75 | met |
| pm_core | at least 45 deg | 92.6 | 89.8 | 94.2 | met |
| pm_agnd | at least 45 deg | 90.1 | 90.0 | 90.2 | met |
| pm_vref | at least 45 deg | 85.4 | 84.8 | 81.2 | met |
| pm_refp, both ranges | at least 45 deg | 68.9 | 69.8 | 65.8 | met |
| pm_refn, both ranges | at least 45 deg | 68.6 | 70.5 | 65.3 | met |
| pm_tamp | at least 45 deg | 59.4 | 58.7 | 58.4 | met |
| model_vref: largest model minus macro VREF, -40 C to 125 C | at most 1.5 mV | 0.31 | 0.31 | 0.26 | met |
| vref_op (project row): VREF at the operating point | 1182 to 1218 mV | 1195.9 | 1200.2 | 1188.5 | met |
| powerup (project row): VREF from -0.1 V against 0 V | at most 0.5 mV | 0.0019 | 0.0083 | 0.0003 | met |
| startup_margin (project row): operating VBG less the start-up's trip, worse supply | at least 200 mV | 416.8 | 274.1 | 642.7 | met |
| startup_ends (project row): startup after a 1 us ramp, worse supply | at most 200 us | 68.3 | 75.3 | 61.3 | met |
| tout_nonlin (stretch): TOUT after a line through -40 C and 125 C (model) | at most 0.5 C | 0.94 | 0.96 | 0.94 | missed (stretch, signoff/pending) |

The span's noise in uV is given for each output and range in the datasheet (span_noise 0.955 at
ff_hot is 186.5 uV against 195.3 uV in the 0.4 V range). The core alone (signoff/core.toml, same
run) passes DRC and LVS and reads core_vbg 1196.2 / 1200.5 / 1189.4 mV on its extraction. The
planted faults are caught: r1_short moves VREF to 1171.9 / 1181.8 / 1156.2 mV, outside vref_op at
every corner, and r2_short puts model_vref at 137.8 / 138.3 / 137.3 mV.

signoff/pending lists what gates nothing but is not done. Under the project's own key vref_upturn,
VREF still turns up above 110 C, so vref_tc at ss_cold is about 28.7 ppm/C against the 22 ppm/C
aimed at (the specification's limit is 60 ppm/C). The stretch row tout_nonlin is missed after
three attempts (doc/design_notes.rst, Temperature output nonlinearity). crossing_ff_low_hot keeps
the benches that find no operating point at ff, 2.97 V, 125 C outside CI, and modes the later
work (power-down, trimmed reference current and their logic), which is not built.

## Running it

A fresh clone needs ngspice 45, the `signoff` command and the IHP SG13G2 kit under `$PDK_ROOT`, with
numpy, scipy, pytest, matplotlib and klayout for Python. Two commands cover most work:

| Command | What it does |
|---|---|
| `make main` | the main job: builds the core's GDS, then runs the whole macro at typical (main bench, tt) |
| `make check` | the tests: unit tests, generated-file check, the core's GDS and rule check, `signoff run` of the core and of the macro |

`make bench BENCH=psrr CORNER=ss_cold` runs one bench at one corner while designing, and also builds
the GDS first.

## CPU time

.ci/run installs what it uses and calls `make check`. In run S it took 1767 s of wall time on this
machine's 8 cores: about 3 minutes for the installs, the unit tests, the core's GDS and its rule
check, 4 minutes for the core's sign-off, 1299 s for the macro's spec check and 299 s for its two
faults. The table gives each bench's minutes of one core at each corner in that run, read from the
file times of each run's folder while eight runs shared the machine, with the number of runs in
brackets. main at ff_hot is the longest single run; the hot corner's devices take more Newton
iterations a step.

| Bench | tt | ss_cold | ff_hot | Total |
|---|---|---|---|---|
| tc (vref_tc at three supplies, and vref_tc_mismatch) | 5.4 (13) | 2.3 (3) | 1.9 (3) | 9.7 |
| dc (vref_sigma in 40 samples, vref_op) | 3.8 (41) | 0.3 (1) | 1.4 (1) | 5.4 |
| main | 5.1 | 5.5 | 13.8 | 24.4 |
| settle | 3.3 (2) | 3.4 (2) | 5.5 (2) | 12.2 |
| idd | 3.3 (2) | | | 3.3 |
| noise | 6.6 | 5.1 | 7.9 | 19.7 |
| psrr | 0.5 (2) | 0.3 (2) | 3.6 (2) | 4.4 |
| stab_core, stab_agnd, stab_vref, stab_tamp | 2.3 (4) | 1.3 (4) | 12.4 (4) | 16.0 |
| stab_refp, stab_refn | 1.7 (4) | 1.2 (4) | 16.0 (4) | 18.9 |
| startup (startup, npn_vce, startup_ends) | 3.8 (4) | 4.2 (4) | 3.9 (4) | 11.8 |
| startup_trip | 4.1 (2) | 3.7 (2) | 3.8 (2) | 11.6 |
| powerup | 1.3 | 1.8 | 1.5 | 4.6 |
| model | 1.7 | 1.7 | 4.3 | 7.8 |
| spec check | | | | 149.6 |
| fault r1_short (dc) | 0.1 | 0.3 | 1.0 | 1.4 |
| fault r2_short (model) | 2.0 | 1.7 | 4.8 | 8.6 |

The CI run of the design review on commit f16bf70 (on another machine, 2791 s of wall time and
235 CPU minutes) gave tc 58.5 CPU minutes in 19 runs, main 53.4 in 3, dc 10.5, settle 7.0, noise 5.6,
startup 3.9, the stability benches 13.2 together and the rest under 4 each, and its faults check
reran tc nine times for r1_short. Since then main starts at the operating point and keeps its two
windows, tc and the model's macro sweep temperature in DC, dc sweeps the supply at the operating
point, r1_short is caught by vref_op on three dc runs, and the noise bench skips the failing first
Newton at 125 C. The noise bench now solves ten operating points (every output, the span, and
REFP, REFN and the span in the 0.8 V range), and one ngspice run on this machine takes two to three
times as long as on the review's (the dc bench's power-up took 16 s there and 40 s here), so the two
columns do not compare bench for bench. signoff runs each bench name on its own, so the idd rows
still repeat two of settle's runs, from the same deck and post.

## The error model

paitra/model.py solves the Brokaw cell at each temperature from block runs of the core's own
devices (one npn13G2 unit swept in VBE, the core's rppd resistors at their bias), adds the VREF
follower's offset from its own block run, and drives TOUT through the temperature amplifier's
block transfer. It also carries the kit's mismatch figures through the circuit's gains to untrimmed
sigmas of every output but TOUT, counting each amplifier's pair, mirror and current sources by their
gm, and combines the core's, the V09 filter's and the REFP loop's supply paths into REFP's
rejection. For noise it takes the core's VBG density, passes it through the V09 filter and each
range's gains to REFP and REFN (where it is common to both, so the span sees only the difference of
the two transfers), and adds the follower's own density to VREF and the refamps' and tree's own
densities to REFP, REFN and the span. paitra/model_bench.py is the model bench: one command bench
that runs the block decks of benches/model/ through the sign-off's header and netlist at its
corner, sweeps the macro's temperature as the tc bench does, and prints the model against the
macro. doc/datasheet.rst sets each model figure beside the transistor figure it predicts.

Two planted slips in the core are drawn in the schematic and in layout/core.py alike, so LVS still
matches, and both faults rebuild the core's GDS. tests/faults/r2_short.patch draws R2 140 um for
168 um: the model keeps its design values while the extracted macro's VREF moves by about 138 mV, so
model_vref catches it. tests/faults/r1_short.patch draws R1 5% short, which moves VREF by 2% to 3%
at every corner, and the project row vref_op catches it.

## Cells

| Cell | File | Contents |
|---|---|---|
| core | cells/core.spice, cells/core_pair.spice | Brokaw pair (16 and 128 unit npn13G2 in a 12 x 12 common centroid), rppd R1, R2 and base divider, degenerated diode loads, NMOS cascodes, folded Miller amplifier, start-up (injector on sense2, disabled by a quarter copy of load1 against a weak leak), IREF copy |
| bias | cells/bias.spice | cascoded NMOS mirrors of IREF for each amplifier |
| divider | cells/divider.spice | rppd divider from VBG to V09 = 0.90 V, 32.4 pF cmim filter (pole 21.5 kHz at tt) |
| refamp | cells/refamp.spice | two-stage Miller amplifier with a 100u/1u PMOS pair near weak inversion on an 8 uA tail, a 1:1 16u/4u mirror with a twin of the control source, class-AB output (NMOS and PMOS common-source devices under a floating control, about 10 uA quiescent), NMOS and weak PMOS gate clamps, 1.94 pF Miller capacitor; loop at 4 to 8 MHz; used for REFP and REFN |
| vrefamp | cells/vrefamp.spice | VREF's follower: two-stage Miller amplifier with a 200u/1u weak-inversion PMOS pair, 1:1 8u/16u mirror, a twin of the class-AB control source on the mirror diode, 12 pF Miller capacitor, about 15 uA; compensated for the 55 pF on VREF, so its loop crosses near 0.7 MHz |
| reftree | cells/reftree.spice | 13-unit and 11-unit rppd trees from REFP, a cmim pair in the tree's own ratio on each tap, RANGE inverter, transmission gates into the refamp inputs |
| agndbuf | cells/agndbuf.spice | one-stage PMOS-input OTA, 30 uA cascoded tail, 160u/0.5u pair, about 31 uA |
| tempamp | cells/tempamp.spice | two-stage PMOS-input Miller amplifier with a class-AB output like the refamp's (about 4 uA quiescent), TOUT = G x VPTAT with G = 2.248 at 27 C falling about 200 ppm/K (a seventh of RF in rhigh), 4.8 pF on TOUT |
| paitra | cells/paitra.spice | the macro, with cmim decaps on VBG (20 pF), VREF (55 pF), AGND (20 pF), REFP and REFN (9.6 pF each) and TOUT (4.8 pF) and the estimated wire loads between blocks |

cells/core_pair.spice is typed out by cells/core_pair.py, and benches/ripple.spice by
tools/ripple.py; `make generated-check` compares both with their generators. benches/nodeset.spice,
nodeset_thermal.spice and nodeset_125c.spice hold the starting guesses of every bench that begins
at the operating point, written by tools/nodeset.py (`make nodeset`) from power-ups of
benches/listing.sp at each locked corner and each crossing. Every other netlist is written by hand.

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
| main | from the operating point: 7 us of sampling in the 0.4 V range, RANGE toggled, 10 us in the 0.8 V range; each output read where its sampling switch starts to open, over the last 5 cycles of each range |
| settle, idd | one deck and one post: 12 us of sampling from the operating point; settling of REFP and REFN to span/2048 after the last full kick, and the average supply current over the last 8 us |
| tc | DC sweeps of temperature, 5 C apart, from 30 C down to -40 C and from 20 C up to 125 C, clocks held; box-method TC of VREF. Each sweep's first point is dropped, every point must show the powered macro's VBG and supply current, and the two sweeps must agree at 25 C |
| dc | every output at the operating point, from a supply sweep over the last 20 mV, one fixed-seed mismatch sample a run |
| powerup | two power-ups, from rest at 0 V and at -0.1 V, with a 2 us ramp; the difference of VREF 80 us after the ramp starts |
| psrr | AC from the supply source, REFP over the VDD pin |
| noise | .noise at 125 C of VREF, AGND, REFP, REFN and the span REFP - REFN, 1 Hz to 100 MHz, integrated to 1 MHz and to 100 MHz; REFP, REFN and the span in both ranges |
| startup | supply ramps of 1 us and 100 us with the sampling clock held; VREF within 0.5% and the largest npn13G2 VCE |
| startup_trip | two cores with the macro's loads: one in its loop for the operating VBG, one with VBG and VSENSE driven together from 0.3 V to 1.4 V, where startup_gate falling through half the supply marks the trip; the margin between the two and the trip's share of the operating current |
| still | (signoff/crossings.toml) a 400 us power-up with the clocks held; VREF, VBG and TOUT peak to peak over the last 150 us |
| stab_* | loop gain by Tian's method at each feedback loop with its real load |

ngspice has no periodic noise analysis, so every noise figure is an estimate from .noise at the
operating point. Every bench runs at ngspice's default gmin (1e-12 S). The static benches (psrr,
noise, stab) and the benches that start at the operating point (main, settle, idd, tc, dc) start
Newton from nodesets taken at the end of a power-up at their own corner (the locked corners pick
their set by supply, and each crossing of signoff/crossings.toml by its parameter opset). Each set
holds the nodes of the extracted macro and of its schematic, so one file serves both netlists
(ngspice ignores, with a warning, a nodeset on a node that its netlist lacks). At 125 C Newton fails
from those guesses and gmin stepping finds the operating point, so the noise bench, which runs at
125 C at every corner and solves ten operating points, skips the first attempt
(`.option noopiter`); that halves its time and leaves every figure as it was.
ngspice falls back to a transient operating point when gmin and source stepping fail too, which can
leave the bandgap in any state, so a run whose VBG or supply current is not the powered macro's is
refused, at the start and end of a transient and at every point of a sweep.

## Sign-off and commands

The project needs the `signoff` command (installed on the design machines, read `signoff help`),
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/paitra.toml` runs every
bench at tt, ss_cold and ff_hot and holds each figure to the specification's locked limits, which
signoff/paitra.limits.toml copies. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, with its reason.

| Command | What it does |
|---|---|
| Command | What it does |
|---|---|
| `make plots RUN=... LABEL=...` | the datasheet's plots (doc/plots) from a recorded `signoff run` folder, each naming the run |
| `make gds`, `make layout-rules` | the core's GDS, and our own check of LU.b and wide-line spacing on it |
| `make powerup` | the powerup bench at the three corners |
| `make mismatch-cold` | the dc bench with 20 samples at ss_cold |
| `make mismatch-200` | the rows with samples (vref_sigma) with 200 samples at tt, seed 1 |
| `make output-sigma` | the dc bench in 40 samples at tt, seed 1, in both ranges; its summary line gives each output's and the span's sigma |
| `make load-margin` | main with every sampled load at 4 pF, at the three corners |
| `make startup-sweep` | the startup bench with supply ramps of 1 us, 10 us, 100 us and 1 ms at the three corners |
| `make startup-tilt` | 20 fixed-seed samples of a 400 us power-up at ss, 3.63 V, -40 C with best-case npn13G2 and worst-case rppd; VREF must sit still (under 0.1 mV peak to peak) |
| `make block-kicks` | the temperature amplifier, the REFP/REFN buffers, the AGND buffer (4 pF) and the VREF follower alone with their sampled loads |
| `make crossings` | each block's shortest bench at the crossed corners, written to doc/crossings.rst |
| `make nodeset` | the nodesets from power-ups of the extracted macro and of its schematic at each corner, merged into one file a set |

Results of these targets on this circuit (extracted core unless the row says schematic), made on
2026-12-26 from commit 838e0c5 or its plot and document successors, which do not change a circuit
or a bench:

| Target | Result |
|---|---|
| `make output-sigma` (run O) | sigma of VREF 8.08, AGND 6.12, REFP 7.38 / 8.92, REFN 4.92 / 3.52, span 2.85 / 5.70, TOUT 16.1 mV in the 0.4 / 0.8 V range |
| `make mismatch-200` (run M2) | all 200 samples converge; sigma of VREF 7.19 mV (model 7.51 mV), AGND 5.55, REFP 6.72, REFN 4.42, span 2.67, TOUT 14.8 mV |
| `make mismatch-cold` (run MC) | all 20 samples converge; sigma of VREF 6.98 mV, AGND 5.36, REFP 6.31, REFN 4.24, span 2.63, TOUT 13.3 mV |
| `make load-margin` (run L) | main at 4 pF: 0.68% (VREF) / 1.12% (TOUT) / 1.33% (TOUT) at tt / ss_cold / ff_hot, within 3% |
| `make startup-sweep` (run SW) | every ramp at every corner within 200 us; worst 75.3 us (ss_cold, 1 us ramp); the largest npn13G2 VCE 1.06 V |
| `make startup-tilt` (run T, schematic) | every one of 20 samples holds VREF at 0 mV peak to peak over the last 150 us (limit 0.1 mV) |
| `make crossings` (schematic) | doc/crossings.rst: 74 entries pass, none miss, and 10 failed to run, all at ff, 2.97 V, 125 C, where tc, settle (0.4 V range), psrr, stab_refp and stab_refn (0.8 V range), stab_agnd and stab_vref find no operating point from the nodesets in their time; every other crossing passes whole (signoff/pending, crossing_ff_low_hot) |
| gmin and reltol (run G) | at tt, gmin 1e-13 S moves VREF by 37 uV and leaves REFP's rejection and every noise figure within 0.001 dB and 0.01 uV; reltol 1e-5 moves none of them in its printed digits |
| `make block-kicks` (schematic blocks, ideal inputs and bias) | REFP and REFN held within 0.26% of nominal at the switch openings; AGND at 4 pF -0.05 / -0.27 / +0.01% at tt / ss_cold / ff_hot; VREF's follower loop at 86.6 / 86.2 / 80.7 degrees and its own noise 35.6 / 32.7 / 43.9 uV to 1 MHz; TOUT held +0.06 / +2.83 / -2.88% off the nominal law from an ideal VPTAT, because the gain moves with the rhigh corners against the core's VPTAT (main reads TOUT within 1.5% in the macro) |

## Documents

doc/datasheet.rst gives the macro's figures and curves, doc/design_review.rst the review of the plan
and what covers each finding, and doc/design_notes.rst each failure met while designing, with its
cause and fix.
