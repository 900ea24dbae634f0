Design review
=============

Before any circuit was drawn, the plan was given with the specification to three reviewers who had
no part in it. They worked concrete cases through it by hand: ordinary operation, limits and mode
changes, and the budgets. The table keeps each finding with its failing case, its severity, the fix
taken into the plan, and the bench or run that now covers it. Rows R1 to R11 come from the review
of the plan, rows R12 to R20 from the review of the first transistor cut, and rows R21 to R30 from
the review of the landed macro. Figures of rows R1 to R20 are from the schematic (every block at
transistor level, ngspice's default gmin) of the landed design, in its release run R (``signoff
run signoff/paitra.toml --release``, commit adab94d, 2026-12-25), unless the row names another run.
Rows R21 to R30 cite run C, the sign-off of the CI run on commit 5d24d78 (extracted core, the other
blocks from their schematics), run X, ``signoff sim`` of the static benches on the extracted core
(2026-12-25, the circuit of run C), and run H, the schematic with and without rshunt
(2026-12-25). Rows R22, R23, R29 and R30, closed in the third cut, and rows R31 to R36 cite run E,
the sign-off of the CI run on commit cd10ecc (2026-12-26, extracted core), run D, the same on commit
abf6186, whose temperature amplifier still carried a leakage replica on its input, and runs M2, O
and L: ``make mismatch-200``, ``make output-sigma`` and ``make load-margin`` on the circuit of run D
(extracted, 2026-12-26). Rows R37 to R45 cite run S, the CI sign-off on a clean clone of commit 838e0c5
(2026-12-26, extracted core), named in the README. Where a finding is open, the row says so, and
signoff/pending lists what is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by, with figures
   * - R1
     - serious
     - vref_sigma at tt. The kit draws each npn13G2 instance with its own 10% sigma of area, so
       with Q1 as one instance and Q2 as eight, sigma(VREF) is about 25 mV.
     - Q1 and Q2 are 16 and 128 unit instances in a 12 x 12 common centroid (cells/core_pair.spice,
       typed out by cells/core_pair.py).
     - vref_sigma (dc bench, 40 fixed-seed samples at tt): 8.68 mV (limit 10 mV), run R; 200 samples
       (``make mismatch-200``): 9.26 mV. The error model gives 7.58 mV at tt, 6.98 mV of it from
       Q1's 16 units.
   * - R2
     - serious
     - pm_core. A degenerated PMOS mirror load makes the Brokaw cell a 40 dB stage with a pole near
       16 kHz ahead of the Miller amplifier, which leaves no phase margin.
     - Both collector loads are diode-connected and degenerated (rppd). The Miller amplifier is the
       only high-gain stage.
     - pm_core (stab_core, Tian's method): 84.0 deg at tt, 72.4 deg at ss_cold, 88.9 deg at ff_hot, run R.
   * - R3
     - serious
     - main_tt with sampled loads. A one-stage follower delivers the load's average current only
       with an input error of I/Gm, 16 mV on VREF and 12 mV on AGND at 10 uA.
     - VREF is driven by a refamp (two stages). The one-stage AGND buffer runs at about 20 uA.
     - main_tt and main (main bench): main_tt 0.72% on AGND (0.8935 V in the 0.4 V range, VREF
       1.1959 V); main 1.53% at ss_cold and 1.40% at ff_hot, both on TOUT, run R.
   * - R4
     - serious
     - main_tt. A time average of REFP, REFN and TOUT counts the dips after each kick, which no
       converter samples; REFP alone would read 4.3% low.
     - main.err_pct reads each output where its sampling switch starts to open (the last point
       before either gate leaves its rail), over the last five cycles before and after the RANGE
       change.
     - main_tt (main bench), and the unit tests of paitra/measure.py: main_tt 0.72%; main.err_pct is the largest error at the openings over six quantities, run R.
   * - R5
     - serious
     - main at ss_cold. TOUT with no decap and 8 uA collapses at each kick and needs 240 ns to
       570 ns to return; a one-stage tempamp would also carry about 110 mV of DC error.
     - tempamp is a two-stage Miller amplifier with a class-AB output (as the refamp, see R14) and
       4.8 pF of cmim on TOUT, as much as its margin allows.
     - main and pm_tamp: TOUT is the worst output of main at ss_cold (1.53%) and ff_hot (1.40%);
       pm_tamp 58.9 to 60.0 deg, the release run R of 2026-12-25 (README).
   * - R6
     - serious
     - refp_settle and refn_settle at ss_cold. At 0.71 of typical bias the REFP kick slews for
       255 ns and REFN, which follows REFP's tree, settles later still.
     - The REFP and REFN refamps keep a 30 uA pull-up, with the Miller capacitor at 0.54 pF and a
       13 kohm nulling resistor.
     - refp_settle and refn_settle (settle bench), both ranges: REFP 188 / 221 / 174 ns and REFN
       206 / 221 / 203 ns at tt / ss_cold / ff_hot, run R. The class-A first cut's 999 ns at ss_cold
       is R14.
   * - R7
     - serious
     - CI time. main at 180 us and a 100 us start-up ramp, with 1 MHz sampling and supply ripple,
       take 0.8 to 7 CPU-hours.
     - main runs 100 us, start-up holds the sampling clock, every bench has a ``minutes`` bound, and
       the CPU time per simulated microsecond of main is measured.
     - README (CPU time of main, CI wall time): main takes 3.2 CPU s per simulated microsecond at tt (100 us in 317 s user time); the CI time is in the README.
   * - R8
     - minor
     - main_tt on TOUT. VPTAT carries nf = 1.018, so a gain set from 2 (R1/R2) VT ln 8 reads 1.8%
       high; the zero-TC base voltage is near 1.16 V, not 1.20 V.
     - The tempamp gain (10 units over 8, G = 2.25) is set from the simulated VPTAT (0.424 V at tt).
       The core amplifier drives a base divider whose top is VBG = 1.20 V.
     - main_tt (TOUT reading): TOUT reads 0.9455 V at tt against 0.950 V (0.48% low), run R. The
       error model solves the pair from the kit's own npn13G2 and finds ΔVBE / (VT ln 8) = 1.022 at
       20 C, rising to 1.042 at 125 C (model bench).
   * - R9
     - minor
     - Area and start-up. A V09 filter for 20 dB at 100 kHz needs about 57,000 um2 of cmim and a
       19 us time constant for 0.8 dB more PSRR.
     - The V09 filter has its pole at or below 27 kHz (32.4 pF, 26.0 kHz at best-case passives).
     - refp_psrr_100k (psrr bench): 57.6 / 56.9 / 56.7 dB at tt / ss_cold / ff_hot (limit 26 dB),
       run R; the error model gives 57.8 / 57.0 / 57.0 dB.
   * - R10
     - minor
     - idd. Stopping the sampling leaves out the current that the outputs deliver, about 10 uA.
     - idd is averaged over the last 8 us of a transient with every output sampled.
     - idd (idd bench, both ranges): 108.6 uA at tt (limit 150 uA), run R.
   * - R11
     - minor
     - vref_tc. The TC split counted only the hbt corners, while the rppd corners move IREF by 10%;
       hbt wcs with rppd bcs tilts VREF by about 33 ppm/C.
     - The TC budget carries both. The crossed runs (slow and cold, fast and hot at low supply,
       passives against transistors) are made outside CI before the corners close.
     - vref_tc (tc bench) at the three corners: 6.6 / 30.1 / 17.6 ppm/C at tt / ss_cold / ff_hot,
       worst of three supplies, run R. At the crossings (``make crossings``, 2026-12-25): 31.8 ppm/C
       with rppd wcs and npn13G2 bcs, 44.8 ppm/C with rppd bcs and npn13G2 wcs, both at tt MOS and
       3.3 V, schematic.
   * - R12
     - serious
     - Power-up history at tt. With gmin = 1e-10 S VREF settled at 1200.3 mV from a supply that
       starts at 0 V and at 1214.8 mV from one that starts at -0.1 V: the larger gmin skewed the
       16:128 pair (126 pA across each unit) and made a second state.
     - gmin is gone from the [spice] options. Operating points come from nodesets taken at each
       corner's power-up, from power-ups (dc, tc, settle, idd, main, startup) and from ngspice's
       gmin stepping down to the default. A powerup bench compares the two supply histories.
     - powerup row (the project's, at most 0.5 mV): 0.0003 / 0.0035 / 0.0001 mV at tt / ss_cold /
       ff_hot; every row re-run at the default gmin; dc and psrr at tt unchanged within 0.04 mV and
       0.001 dB with gmin 1e-13 S or reltol 1e-5, ``signoff run`` and ``signoff sim`` of 2026-12-25.
   * - R13
     - serious
     - Operating point at the corners: none at ss, 3.63 V, -40 C, and none in 7 of 20 mismatch
       samples at ss_cold.
     - dc reads VREF after a 180 us power-up; the static benches take their nodesets from a
       power-up at their own corner. The crossings run by ``make crossings``.
     - ``make mismatch-cold`` (schematic, 2026-12-25): all 20 samples converge, sigma 8.00 mV,
       mean 1199.38 mV, worst sample 10019 at 1215.64 mV. ``make crossings`` (schematic,
       2026-12-25, doc/crossings.rst): 84 entries pass at the six crossings, none misses and none
       fails to run. The crossings pick their own nodesets, and tc and dc ramp their supply in 20 us.
       ``make mismatch-200`` (tt, 2026-12-25): all 200 samples power up, after one had stopped with
       the dc bench's former 1 us ramp.
   * - R14
     - serious
     - refn_settle at ss_cold, 0.4 V range: 999 ns. The class-A pull-up alone recharged the kick.
     - Class-AB refamp output with a PMOS gate clamp; 0.29 pF Miller capacitor with 15.6 kohm.
     - refp_settle 188 / 221 / 174 ns and refn_settle 206 / 221 / 203 ns at tt / ss_cold / ff_hot,
       worst of both ranges, run R.
   * - R15
     - serious
     - Load margin: a class-A pull-up has no current to spare above its quiescent one.
     - Class AB as in R14, in the refamps and in the temperature amplifier.
     - ``make load-margin`` (4 pF loads, schematic, 2026-12-25): 1.32% at tt, 2.04% at ss_cold and
       1.34% at ff_hot, AGND the worst output at each. With the class-A temperature amplifier
       ss_cold had read 7.88% on TOUT (doc/design_notes.rst, Load margin of TOUT).
   * - R16
     - moderate
     - Ideal elements inside the IP: 0 V loop probes in paitra, core and tempamp.
     - Loops open at pins (core VSENSE, tempamp SENSE, refamp and agndbuf INN) in bench-level copies.
     - stab benches (pm rows met at every corner); LVS of the core in signoff/core.toml matches.
   * - R17
     - moderate
     - VREF at the sampling instants at ss_cold read 1.2302 V (2.52% of main's 3%).
     - Class-AB VREF follower as in R14.
     - main: VREF reads 1.2049 V before the RANGE change and 1.2009 V after it at ss_cold (0.41%
       at most); main 1.53% there (TOUT), run R.
       vref_noise is 137.6 uV at ss_cold and 125 C (limit 150 uV), more than the first cut's 104.6 uV,
       because the class-AB follower's input pair is smaller. The error model splits it at tt into
       111 uV from the follower and 77 uV from the core (model bench, run R).
   * - R18
     - serious
     - Self-heating after extraction: the extracted npn13G2 keep the kit's default self-heating.
     - The schematic has no selft=0 either, and the operating point holds with self-heating at every
       corner.
     - every row at the default self-heating; core_vbg on the extracted core in signoff/core.toml
       (1196.0 / 1200.3 / 1189.2 mV). The macro's benches do not simulate the extracted core yet
       (signoff/pending, core_in_macro).
   * - R19
     - moderate
     - The kick overdrives a class-AB control: REFP falls to 0.21 V within 3 ns at ss_cold.
     - An NMOS diode from VDD clamps the PMOS output gate; the settle bench prints the supply current
       through the kick.
     - settle at ss_cold, 0.4 V range: peak supply current 875 uA, 78.2 uA averaged over the kick's
       cycle; REFP and REFN settle in 221 ns and 221 ns worst of both ranges, run R.
   * - R20
     - minor
     - Supply budget of the class-AB buffers.
     - 15 uA per refamp branch by branch, 106 uA at typical.
     - idd: 108.6 uA at tt (limit 150 uA), run R. That is 2.6 uA over the 106 uA budget, which
       the limit leaves room for.
   * - R21
     - serious
     - The start-up turned back on in normal operation. Its chain's current grows with VDD and its
       detector on VBG is weakest at ss and cold, so it tripped at VBG 1.18 V at ss, 3.63 V,
       -40 C, 20 mV under the operating VBG. Mismatch sample 10176 of seed 1 there (best-case
       npn13G2, worst-case rppd) oscillated at about 68 kHz with VREF 6.1 mV peak to peak.
     - A quarter copy of load1 sinks the chain's current at startup_gate, so the trip is the
       copy's current against the leak, not a voltage. The core's output source is twice as wide,
       so the loop holds VBG above the trip (doc/design_notes.rst).
     - startup_margin (project row, startup_trip bench, both supply ends, extracted core):
       455.8 / 417.4 mV at tt, 311.2 / 274.6 mV at ss_cold and 683.4 / 643.5 mV at ff_hot for
       2.97 / 3.63 V, against at least 200 mV (run C). At the tilted corner the trip is 278 mV below the
       operating VBG and at 36% of its current (schematic). ``make startup-tilt``: VREF 0 mV peak
       to peak in all 20 samples (schematic, 2026-12-25); sample 10176 reads 0 mV with the new
       start-up and 6.13 mV with the former one (still bench, schematic).
   * - R22
     - serious
     - Mismatch reached only vref_sigma. Sample 10176 gave a box TC of 49.8 ppm/C at tt and
       67.2 ppm/C at ff_hot, 3.63 V, and twelve samples gave TOUT a sigma of 17.7 mV.
     - The locked row vref_tc_mismatch: tc in each of 10 fixed-seed samples at tt. ``make
       output-sigma`` runs the dc bench, which now prints every output and the span, in 40
       fixed-seed samples at tt in both ranges, and the datasheet quotes each sigma beside the
       model's, which now counts every amplifier's mirror and current sources.
     - vref_tc_mismatch: 6.1 to 39.8 ppm/C over the 10 samples, the largest in sample 6, against 60 ppm/C (run E). ``make output-sigma`` (run O, extracted): VREF 8.08, AGND
       6.12, REFP 10.8 / 12.7, REFN 8.49 / 7.02, span 6.49 / 9.31 and TOUT 16.3 mV in the 0.4 /
       0.8 V range, against the model's 7.51, 5.74, 9.09 / 10.76, 7.56 / 6.39 and 5.90 / 8.24 mV
       (model bench at tt). The model carries no TOUT offset; TOUT's spread is the temperature
       amplifier's own 1u/2u mirror (8.8 mV of it, one device, by its gate sensitivity).
   * - R23
     - moderate
     - vref_noise is met from 1 Hz to 1 MHz, but VREF has no decap and its follower crosses near
       6 MHz, so the sampled VREF carries roughly 330 to 400 uV.
     - VREF has its own follower (vrefamp) on a 55 pF decap (R30), and the project row
       noise_wideband bounds VREF's noise from 1 Hz to 100 MHz at 125 C by the specification's
       150 uV. The noise bench prints AGND, REFP and REFN to both bandwidths beside it.
     - noise_wideband: 100.4 / 94.5 / 108.0 uV at tt / ss_cold / ff_hot (run E, extracted), against 421.3 / 410.2 /
       437.8 uV for the circuit of run C (the same bench on commit 3e21f6b, extracted). vref_noise
       to 1 MHz: 93.4 / 92.0 / 93.6 uV (run E) against 141.1 / 143.4 / 139.1 uV (run C).
   * - R24
     - serious
     - No operating point with the extracted core at tt and ff_hot. The 52 ring dummies were drawn
       with every terminal on VSS.
     - A VBIC npn13G2 with all four terminals on one net never passes ngspice's Newton iteration.
       The dummies are drawn from the kit cell without its emitter window, so the extraction finds
       no transistor in them and they load no net. At 125 C a second cause remained: the string of
       ten rppd units from VDD to cascode_source, whose joint nets fold ngspice's gmin stepping. That
       resistor is now one PCell of ten stripes. The static benches' nodesets come from power-ups
       of the extracted macro and of its schematic, merged.
     - psrr, noise and the six stab benches find the powered operating point on the extracted core
       at tt, ss_cold and ff_hot (run X, and the sign-off run C).
   * - R25
     - moderate
     - The extraction ties one net per rppd unit to ground by 1e15 ohm, which made the macro's
       transients five times slower.
     - rshunt=1e13 in the configuration's options.
     - On the schematic (run H) rshunt=1e13 moved VREF by 14.4 / 15.5 / 13.5 uV at tt / ss_cold /
       ff_hot, PSRR by at most 0.001 dB, noise by less than 0.01 uV and the phase margins by at
       most 0.001 degree where both runs converged. On the extracted macro at tt, 1e14 in place of
       1e13 moved VREF by 15 uV (listing bench).
   * - R26
     - serious
     - A disable copied from sense2 partly measures the injection and can hold the core near zero
       current at ff, 2.97 V, 125 C.
     - The disable copies load1 (sense1). sense2 carries an equal copy as its gate load.
     - startup_ends (project row, startup bench from 0 V, 1 us ramp, both supply ends): every
       corner starts, VREF within 0.5% after 67.1 / 59.0 us at tt, 74.2 / 64.3 us at ss_cold and
       60.0 / 53.6 us at ff_hot for 2.97 / 3.63 V (run C). At ff_hot and 2.97 V the trip is at VBG
       0.51 V, 15% of the operating current (startup_trip on the extracted core before the cascode
       gate's resistor was redrawn, 2026-12-25).
   * - R27
     - serious
     - With the core's layout key set, a fault that patches only the schematic goes blind.
     - r1_short and r2_short patch the schematic and layout/core.py alike and rebuild the GDS
       (``build`` of each [[fault]]). The model keeps the design values.
     - faults check of signoff/paitra.toml on the extracted core (run C): r1_short caught by
       vref_tc (86.6 ppm/C at ff_hot, 2.97 V), r2_short by model_vref (138.3 mV at ss_cold).
   * - R28
     - moderate
     - CI time with the extracted core, vref_tc_mismatch and the start-up rows.
     - tc was not made cheaper: shorter power-ups read VREF short at ss_cold, a 1 us step limit
       stopped in an npn13G2, and a DC temperature sweep finds no operating point. It has a 13th
       point at 115 C instead. The static benches time out after 2 minutes.
     - .ci/run on a clean clone, run C: 2593 s of wall time and 220 CPU minutes on 8 cores, over
       the 30 minutes aimed at. The main bench holds it (17 to 21 minutes a corner with the
       extracted core); the README says so.
   * - R29
     - moderate
     - More npn units alone do not bring VREF's sigma to 8.0 mV.
     - A DC source in series with each gate (every MOS of the macro, tt, schematic) ranked the MOS
       shares: the follower's 5u/2u and 7u/2u mirror gave 4.4 mV, the core amplifier's 4u/10u
       mirror 2.0 mV. VREF has its own follower (vrefamp, 0.52 mV input-referred in the model) and
       the core's mirror is 8u/20u. The MOS share of VREF is now 1.53 mV, against 5.26 mV. The
       model's offset sum counts each amplifier's pair, mirror and current sources by their gm.
     - ``make mismatch-200`` (run M2, extracted): VREF sigma 7.19 mV, against 9.26 mV for the
       landed design, and the model's 7.51 mV (4.4% above). vref_sigma, 40 samples: 6.74 mV (run E).
   * - R30
     - moderate
     - A decap alone does not band-limit a two-stage Miller follower: its noise bandwidth follows
       its GBW.
     - The new follower's own density was first brought from 90 to 37 nV/rtHz (the old one's
       mirror and pair, not its nulling resistor, made the noise), then compensated for 55 pF on
       VREF (11 cmim units, 36,620 um2; its 12 pF Miller capacitor takes 7,990 um2 more): loop
       crossing 0.56 to 0.82 MHz, output pole estimated at 1.7 to 1.9 times the GBW.
     - pm_vref 85.4 / 84.8 / 81.2 degrees (run E). noise_wideband as in R23. main at 2 pF: 0.48 / 1.50 / 1.22%, VREF read at -0.14 / +0.46 / -0.81% (VBG itself sits 0.8% low at ff_hot; run E).

The changes of the third cut (a follower of VREF's own, the MOS share of VREF's spread, AGND under a
4 pF load, TOUT's bow and VREF's upturn above 110 C) went first to one more reviewer, who had no part
in them and read only the specification, the plan and the changes. Rows R31 to R36 are that review.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by, with figures
   * - R31
     - moderate
     - The follower's 0.7 MHz, an output pole at 1.7 times the GBW on 60 pF and 15 uA do not fit
       together with the refamp's output stage: at 125 C its 8 uA give 238 uS, a pole at
       611 kHz, 1.22 times a 0.5 MHz GBW. A 24 pF Miller capacitor is not in the area.
     - vrefamp's output devices are 54u/0.5u and 216u/0.5u, near weak inversion at 8.5 uA, so their
       gm puts the pole near 1.1 MHz on 57 pF; the GBW is 0.58 to 0.63 MHz with a 12 pF Miller
       capacitor and a 20 kohm zero. The cell draws 14.9 uA at tt, 1.6 uA sigma over mismatch.
     - pm_vref (run E); vrefamp_block in ``make block-kicks`` prints the estimated pole and GBW.
   * - R32
     - moderate
     - Leakage units on Q1's collector make ff_hot the worst corner of vref_tc (24.6 ppm/C).
     - The units did not stay: with them no static bench found its operating point at 125 C
       (design notes). vref_tc is judged at every corner and supply as before.
     - vref_tc: 7.2 / 28.7 / 18.8 ppm/C at tt / ss_cold / ff_hot (run E); vref_upturn stays in signoff/pending.
   * - R33
     - moderate
     - 112 unit-sized leakage units would add about 50% to CI's CPU time.
     - 21 Nx=10 units were drawn instead, and then removed with R32.
     - CI time of run D: 2645 s of wall time (44 minutes) and 230 CPU minutes on 8 cores, against 2593 s for run C.
   * - R34
     - moderate
     - A predicted 7.84 mV leaves no statistical margin against 8.0 mV in a 200-sample run (standard
       error 0.39 mV).
     - The MOS share went from 5.26 to 1.53 mV, so the model predicts 7.51 mV.
     - ``make mismatch-200``: 7.19 mV (run M2).
   * - R35
     - minor
     - The AGND buffer's error at 4 pF is not the load current over Gm: its Gm at 20 uA is 162 uS,
       and the kick's recovery sets the figure.
     - Sized in its own kick bench (benches/agnd_kick.sp) at ss_cold: a 30 uA tail and a 160u/0.5u
       pair; class AB was not needed.
     - ``make load-margin`` (run L): AGND -0.35 / -0.24 / -0.78% at tt / ss_cold / ff_hot, where
       V09 itself sits at -0.8% at ff_hot; pm_agnd 90.1 / 90.0 / 90.2 degrees (run E).
   * - R36
     - minor
     - An 11% rhigh share of RF cancels only the tnf part of TOUT's bow, and rhigh's corners move G.
     - Three attempts (design notes). A seventh of RF in rhigh, with G centred between the rhigh
       corners, stays. The third attempt added a copy of the core's leakage on the amplifier's
       input and met the row (0.030 / 0.213 / 0.305 C, run D), but four static benches then found
       no operating point at the sf crossing, so it was taken out. tout_nonlin stays pending.
     - tout_nonlin 0.94 / 0.96 / 0.94 C (run E); TOUT in main -0.13 / +1.49 / -1.21% at tt / ss_cold / ff_hot (run E); the sf crossing's static benches
       with the final cell: every entry of the sf crossing passes, and all 84 of ``make crossings`` (schematic, 2026-12-26).

The plan of the modes (power-down of the buffers, the trimmed reference current, the logic and the
level shifters) went to one more reviewer, who had no part in it and read only the specification
and the plan. Rows R37 to R43 are that review. The modes are not built yet, so each of these rows is
open, and signoff/pending lists them as parts not built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by, with figures
   * - R37
     - serious
     - READY rises 18 us after reset with no knowledge of VDD or the core, while V09 still needs
       50 to 60 us to settle within span/2048 at tt, and it stays high through a VDD dip.
     - CORE_OK from a detector on a copy of the core's current, through an hv-input cell that
       reads 0 without VDD; READY and TREADY wait POWERUP_CYCLES (128 at 1 MHz) after it and fall
       with it.
     - open: ready_margin after power-up in both supply orders, and the logic bench with CORE_OK
       dips, come with the modes.
   * - R38
     - serious
     - One READY for every group stays 0 while the temperature amplifier is off, and overlapping
       wakes were undefined.
     - READY (REFP and REFN) and TREADY (TOUT), each from its own group's enable and wake count.
     - open: the logic bench (PD_TEMP alone, overlapping wakes, a request during the other's wake).
   * - R39
     - serious
     - A refamp pair whose tail turns off gives up its channel charge to V09 (about 19 fC for the
       landed 8u/2u pair; the pair is now 100u/1u), three times span/2048 on AGND.
     - The input pairs stay biased in power-down or take their inputs through always-on
       followers, with at most 5 fC per edge into V09 and 50 uV on VBG at a PD_TEMP edge.
     - open: wake and pd_disturb at every corner.
   * - R40
     - serious
     - A level shifter keeps its state when DVDD is removed with VDD up.
     - A DVDD-present detector forces every shifter to its default while DVDD is low.
     - open: nodvdd at tt and ss_cold.
   * - R41
     - moderate
     - The wake and nodvdd benches add about 80 CPU minutes at 0.3 CPU minutes per simulated
       microsecond.
     - nodvdd from the operating point, wake ending a few cycles after READY, the gate-level
       netlist in a recorded make target, and a table of CPU minutes per bench and corner.
     - The table stands in the README (run S); the new benches are open.
   * - R42
     - moderate
     - A new IREF pin would share its name with the net that carries the core's current into the
       bias block.
     - The internal net becomes ICORE in core and bias.
     - open: the first operating point of the macro with the new pins.
   * - R43
     - moderate
     - The trim register loads two to four CLK cycles after TRIM_WE rises, so TRIM may change
       inside that window.
     - TRIM steady from one cycle before TRIM_WE rises until it falls, TRIM_WE high for at least
       four cycles, written in the port table.
     - open: the logic bench changing TRIM at both ends of its window.

A design review of the landed macro read its benches and ran its CI (R44 and R45). Both rows are
closed in run S, the CI sign-off on a clean clone named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by, with figures
   * - R44
     - serious
     - The references that the converter samples were noisier than the accuracy they settle to.
       At tt and 125 C, from 1 Hz to 100 MHz, REFP - REFN carried 634 uV in the 0.4 V range and
       672 uV in the 0.8 V range against span/2048 (195 uV and 390 uV), because both refamps
       showed about 100 nV/rtHz to 10 MHz behind a loop at about 20 MHz.
     - The project row span_noise (REFP - REFN to 100 MHz at 125 C from .noise, over span/2048,
       the worse range, every corner). The refamps' contributors were found first (their 2 um
       mirrors 27% of the power, the pairs 19%, the control's sources 15%, the tree's unfiltered
       taps 9.5%): a 100u/1u pair near weak inversion on 8 uA, a 1:1 16u/4u mirror, cmim pairs on
       the taps, a 1.94 pF Miller cap for a loop at 4 to 8 MHz, and 9.6 pF on REFP and REFN. The
       second Miller cap on the PMOS gate of the first cut cost 25 dB of rejection at 1 MHz and was
       replaced by a weak PMOS clamp (design notes).
     - span_noise 0.890 / 0.837 / 0.955 at tt / ss_cold / ff_hot, so the span carries 173.9 /
       163.6 / 186.5 uV in the 0.4 V range and 193.3 / 182.7 / 206.1 uV in the 0.8 V range (run S).
       Held at every corner in run S: refp_settle 319 / 353 / 289 ns, refn_settle 335 / 382 / 310 ns,
       pm_refp 68.9 / 69.8 / 65.8 and pm_refn 68.6 / 70.5 / 65.3 degrees, REFP's rejection at least
       60.2, 54.4 and 47.6 dB at 10 kHz, 100 kHz and 1 MHz, main 0.48 / 1.50 / 1.22%, idd 132.8 uA.
       The cmim added is about 30,100 um2 (9.6 pF on each of REFP and REFN, the taps' pairs and
       each refamp's bias-line and Miller caps).
   * - R45
     - moderate
     - CI took 2791 s and 235 CPU minutes; tc ran 28 times, main spent 110 of its 145 us powering
       up, and the faults check ran nine tc runs after the spec check.
     - main from the operating point with its two windows only (17 us); settle and idd from one
       deck and post; r1_short aimed at the new project row vref_op (the dc bench at every
       corner); tc and the model's macro from DC sweeps of temperature, 0.1 to 0.3 ppm/C from the
       power-ups; dc from a supply sweep at the operating point; the benches at 125 C skip the
       failing first Newton. signoff runs each bench name on its own, so idd still repeats two of
       settle's runs.
     - CI on a clean clone with an empty HOME, run S: 1767 s of wall time, the macro's spec check
       1299 s and its faults 299 s, 150 minutes of one core in the spec check (the table in the
       README). tc 9.7 minutes in 19 runs, main 24.4 in 3, dc 5.4 in 43. vref_tc reads 7.2 / 28.7 /
       18.9 ppm/C against 7.2 / 28.7 / 18.8 from the power-ups, and every other row as before
       within its own spread.
