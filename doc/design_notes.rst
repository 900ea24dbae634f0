Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix that is now
in the netlist or bench. Figures are from schematic simulations in the block's own bench unless a
sign-off run is named. The entries under "Operating point at the default gmin", "Class-AB
reference buffer" and "Core layout" come from the second cut (2026-12-25). The entries dated
2026-12-26 come from the third cut, which widened the margins of noise, spread, AGND under load
and TOUT's bow, and from the fourth, which quieted the reference buffers at the sampler and cut
the sign-off's time.

Bandgap core
------------

Start-up stalled with VBG at 0.88 V
   The detector turned the injection off before the core amplifier had taken over, and the
   loop rested in a second state with VBG near 0.88 V. The detector now trips between 1.0 V and
   1.1 V, and the output stage sources 1.3 times the current it needs at VBG = 1.2 V.

Start-up turned back on near the operating point
   The first start-up disabled its injector through an NMOS detector on VBG against a chain of
   four long PMOS gated from VSS. The chain's current grows with VDD and the detector is weakest
   at ss and cold, so the injection tripped at VBG 1.02 V at tt but at 1.18 V at ss, 3.63 V,
   -40 C, 20 mV under the operating VBG. Mismatch sample 10176 of seed 1 there, with best-case
   npn13G2 and worst-case rppd, never settled: VBG and VREF swung 6.1 mV peak to peak at about
   68 kHz and TOUT 10.8 mV (the still bench on the former core reads 6.13 mV for VREF). A copy of
   the core's current now holds the start-up off. A quarter copy of load1 (5u/10u with four times
   the degeneration) feeds an NMOS diode, and its 2:1 mirror sinks the chain's current at
   startup_gate. The copy reads sense1, which carries only Q1's collector current, because the
   injector pulls on sense2 and a copy of sense2 would partly measure the injection. sense2
   carries an equal copy as its gate load, so both sense nodes still track VDD alike. The trip is
   where the copy overcomes the chain, and benches/startup_trip.sp finds it on a core whose VBG
   and VSENSE are driven together: VBG 0.91 V at ss, 3.63 V, -40 C (278 mV below the operating
   VBG, 36% of the operating current) and 0.50 V at ff, 2.97 V, 125 C (14%). The same sample 10176
   now sits still, and so do the 20 samples of ``make startup-tilt``.

Start-up fell back after the injection stopped
   With the new disable, a 1 us ramp at ss_cold (2.97 V) took VBG to 1.12 V, then VBG sank back
   to 0.80 V over 20 us until the start-up turned on again, and VREF was still moving 100 us
   after the ramp. The core's output source (1.5 times load2's width) could not hold VBG's
   resistive loads, the base divider and the V09 divider (about 2 uA at 1.2 V), once the branch
   current was below about half its operating value, and the new trip sits lower than the old
   one. A weaker injector (20 um to 60, 100 and 200 um long) made it worse: more restarts, and no
   start within 100 us at 200 um. The output source is now twice as wide with half the
   degeneration (60u/10u, 12 fingers, 154 um of rppd), so it sources about three times the load
   at the operating point and the loop holds VBG above the trip. VREF then reaches 0.5% in 72 us
   at ss_cold and 2.97 V, with one dip after the release (startup bench, schematic). The NMOS
   output sinks the excess, about 3 uA more at tt, and pm_core rose from 84.0 to 94.1 degrees at
   tt (stab_core, schematic). The wider source also adds noise above the core loop's crossover:
   vref_noise at 125 C rose from 135.1 / 137.6 / 133.0 uV to 140.9 / 143.3 / 138.9 uV at tt /
   ss_cold / ff_hot (schematic), and the model bench puts the core's share at 87 uV at tt against
   77 uV before.

Supply ripple through the start-up
   A start-up whose pull-up gate hung from VBG coupled VDD into VBG through the device's
   channel. The pull-up is a weak chain of PMOS gated from VSS, and no start-up gate sits on VBG.

PSRR at 1 MHz
   The gates of the sources that feed the folding stage and the output stage followed the sense
   node, which carries the loop signal. They are now filtered (pbias) and tied to VDD by cmim.
   Both sense nodes carry a capacitor to VDD, sized so that they track VDD equally, because an
   unequal pair turned ripple above 300 kHz into a differential input.

Noise at 125 C
   With a small Miller capacitor the loop bandwidth passed 50 kHz and the integrated VREF noise
   exceeded its budget. The Miller capacitor is 30 pF (six cmim of 57.7 um), which holds the
   crossover near 18 kHz at tt.

Copies of the branch current
   IREF and the amplifier bias copy the sense2 side, which carries the PTAT branch current.

Operating point of the npn13G2 at 125 C
   The VBIC model's self-heating network returned NaN at 125 C and stopped the operating point.
   Every npn13G2 instance carries selft=0. The pair runs below 3 uA per side, so self-heating is
   negligible.

Leakage units on Q1's collector (2026-12-26)
   VREF at ss_cold, 2.97 V rises 1.5 mV from 110 C to 125 C, because Q2's 112 extra units leak
   about 89 pA each from collector to substrate at 125 C and the loads balance collector currents.
   An npn13G2 with base and emitter on the base net leaks like an active unit (88.8 against 89 pA
   at 125 C, every hbt corner), and an Nx=10 unit like 5.2 of them, so 21 Nx=10 units on
   collector1 were drawn. On the extracted core vref_tc at ss_cold fell from 30.9 to 20.2 ppm/C
   and at ff_hot rose to 24.4 ppm/C (the leakage had hidden its falling tilt), but no static bench
   found its operating point at 125 C any more, on the schematic or the extracted core: dynamic
   and true gmin stepping and source stepping all failed. Three units converge and eight do not,
   and neither base and emitter on VSS, nor emitter on VSS, nor collector, base and emitter on one
   net, nor 1 Mohm in series with the collector, nor the self-heating nodes' nodesets helped. The
   units were taken out again, and the upturn stays open (signoff/pending, vref_upturn).

NMOS mirror of the core amplifier (2026-12-26)
   A DC source in series with each gate (every MOS of the macro, tt, schematic) showed the
   core amplifier's 4u/10u mirror as the largest MOS share of VREF's spread after the follower
   (1.41 mV per device, gate sensitivity 1.28 against the pair's 1.15). It is now 8u/20u, which
   halves that share at the same inversion level.

Temperature amplifier
---------------------

Phase margin of 20 to 44 degrees
   The 470 kohm tap of the gain network, loaded by the input pair's gate and the poly's own
   capacitance, made a pole near 3 MHz inside the loop. A 0.38 pF cmim across the upper gain
   leg cancels it, and the margin is now 68 to 69 degrees at every corner (block bench).

TOUT overshot by about 135 mV after each sampling kick at ss_cold
   The kick drives the NMOS second stage off and the pull-up slews, while the input stage winds
   its output down to the rail. On recovery TOUT overshot, +18% at the sampling instant. More
   tail current helped at tt only. A 0.5 uA clamp now holds the first-stage output just below
   the level that turns the second stage off, and its reference diode runs at 1/20 of the
   driver's current density so the level tracks over corners. Its leakage costs about 2 mV.
   The class-AB output later replaced this clamp (see Load margin of TOUT).

Decap on TOUT
   10 pF on TOUT cut the margin to 58 degrees at tt and left the sampled TOUT 3.2% high at
   ss_cold. The macro carries 4.8 pF there.

Reference buffers
-----------------

FB lagged REFP after the kick
   The tree's own distributed capacitance with 1 um wide units, and a top capacitor sized by
   guess, left FB behind REFP and gave 200 to 300 mV of overshoot. The units are now 0.5 um wide
   and the capacitors across the upper part of each tree are sized from an AC check of FB/REFP,
   flat within about 1% up to 10 MHz.

Overshoot after the kick
   The first stage winds up while the pull-up slews the discharged 2 pF back up from about
   0.27 V. A resistor between the first-stage output and the mirror, and a PMOS steering clamp,
   each cost gain or offset and were dropped. More bandwidth helped instead: the Miller
   capacitor went from 0.8 pF to 0.54 pF and the nulling resistor to 13 kohm.

Pull-up current
   A 22 uA pull-up left REFP and REFN outside the settling band when the switch opened at
   ss_cold (566 to 603 ns). The pull-up stays at 30 uA, so one refamp draws 35 uA at tt.

Supply current over the limit
   Three refamps at 35 uA put the macro over 150 uA. The VREF follower, which has no settling
   row, now takes half of the bias current from the bias block.

VREF follower noise (2026-12-26)
   The refamp as VREF's follower showed 90 nV/rtHz at 1 MHz and 125 C alone, and with no decap its
   loop crossed near 6 MHz, so VREF carried about 400 uV to 100 MHz. .noise's contributors put 54%
   of the power in the 5u/2u and 7u/2u mirror, which sits in moderate inversion with a gm close to
   the pair's, and 39% in the 8u/2u pair, which at 1.25 uA a side is not in weak inversion either.
   The nulling resistor gave 2.2 nV/rtHz and the control source 20 nV/rtHz. VREF now has its own
   follower (cells/vrefamp.spice): a 200u/1u pair in weak inversion on a 4 uA tail, a 1:1 8u/16u
   mirror with under a third of the pair's gm, a twin of the control source on the mirror diode,
   caps on the bias lines, 12 pF Miller with 20 kohm, and 55 pF on VREF. Alone it gives 37 nV/rtHz
   in band, and VREF to 100 MHz read 102.7 uV at tt (schematic). The same mirror gave 5.9 mV of the
   old follower's offset sigma, against 0.58 mV for the new one (24 block samples).

Span noise at the sampler (2026-12-26)
   At 125 C the span REFP - REFN carried 634 uV from 1 Hz to 100 MHz in the 0.4 V range against
   span/2048 = 195 uV (noise bench, tt, extracted core). .noise of the two buffers and their tree
   from an ideal V09 (benches/refamp_noise.sp, tt) gave 630 uV and put about 27% of the power in
   the two 5:7 mirrors of 2 um length, 19% in the 8u/2u pairs, 15% in the class-AB control's
   sources and 9.5% in the tree, whose TAPN and FB taps saw about 100 kohm with no capacitor. The
   loop crossed near 20 MHz, so that density ran to tens of MHz. The pair is now 100u/1u near weak
   inversion on an 8 uA tail, the mirror 1:1 at 16u/4u with a twin of the control source on its
   diode, the bias lines carry caps, each tap carries a cmim pair in the tree's own ratio, and
   REFP and REFN carry 9.6 pF each. A decap of 20 pF or more put the output pole below the loop's
   crossover and slowed the settling to about 460 ns. The span reads 163 to 185 uV in the 0.4 V
   range and 179 to 203 uV in the 0.8 V range over the corners (block bench, 125 C), and 163.6 to
   186.5 uV and 182.7 to 206.1 uV in the macro (CI sign-off of commit 838e0c5, extracted core).

REFP rejection at 1 MHz (2026-12-26)
   The first low-noise cut held its PMOS output gate with a second Miller cap (0.73 pF with
   31 kohm) from gate_p to the output, which kept the floating control from swinging gate_p by
   0.3 V after the kick. It also tied gate_p to the output, so every supply step reached the output
   PMOS's VGS: REFP's rejection at 1 MHz fell from 44 dB to 18.7 dB at ss_cold in the 0.8 V range
   (stretch limit 20 dB). Splitting the block's supply showed the output PMOS alone at -17.9 dB
   and the rest at -38 dB. A cap from gate_p to VDD gave the rejection back (1.35 pF: 20.5 dB,
   7.35 pF: 28.7 dB) but held gate_p so firmly that the PMOS could no longer turn off after the
   kick, and REFP missed the settling band. A smaller second Miller cap traded the rejection
   against the phase margin (0.34 pF: 24.4 dB but 39 degrees at ff_hot). The second cap is now
   gone, a weak PMOS diode (1u/2u) damps gate_p from VDD, and the first-stage Miller cap is
   1.94 pF. In the CI sign-off on a clean clone of commit 838e0c5 (extracted core) REFP's rejection
   at 1 MHz reads 47.6 to 55.6 dB, the two loops 65.3 to 78.2 degrees and the settling 284 to
   382 ns over the corners and ranges. A 2u/1u diode settled 60 ns faster in the block bench but
   carried about 0.4 uA at rest and pulled REFP and REFN 2.5 mV to 4.6 mV low.

AGND buffer
-----------

Bandwidth too low for the sampled load
   A w=40u l=1u input pair gave 790 kHz of unity-gain bandwidth and 7.2 mV of error at the
   sampling instant. A wider, shorter pair (w=80u l=0.5u) gives 1.16 MHz and 2.3 mV at tt.

4 pF sampled load (2026-12-26)
   With every sampled load at 4 pF (``make load-margin``) AGND read 1.32% off at tt, 2.04% at
   ss_cold and 1.34% at ff_hot. The buffer's Gm at 20 uA is about 162 uS, so the average load
   current over Gm does not explain it: the 150 mV step on 24 pF and its recovery within the
   phase set the error. In the buffer's own bench (benches/agnd_kick.sp) a 30 uA tail took it to
   0.14 / 0.47 / 0.04%, and a 160u/0.5u pair, which keeps the pair near weak inversion at 15 uA a
   side, to 0.05 / 0.27 / 0.01%. A 240u pair or 32 uA gained under 0.1% more. In the macro
   (main_4pf, schematic) AGND then reads -0.36 / -0.23 / -0.80%. At ff_hot the rest is V09
   itself (0.8921 V, because VBG is 1.189 V at 125 C), not the buffer.

Divider
-------

Filter capacitance
   26 pF meets the 27 kHz pole only at typical passives. The lowest resistance and capacitance
   come together at ff_hot, so the filter carries 32.4 pF (pole 26.0 kHz there, 21.5 kHz at tt).

Class-AB reference buffer
-------------------------

Systematic offset of the class-AB control
   The first class-AB refamp took its 1 uA control current from a separate NMOS sink of 0.5 um
   length. Its narrow-width and short-channel errors against the PMOS sources gave REFN an offset
   of 10.6 mV and REFP 1.1% high at ss_cold. The control now returns its current into the
   first-stage node through a 5:7 NMOS mirror fed from the same bias diode as the tail, and every
   PMOS source is made of 1u/2u fingers. The offset is below 1 mV at tt.

Quiescent current of the output stage
   With the floating devices at 0.5 um the outputs ran 14 uA to 19 uA instead of about 8 uA,
   because those devices sit at about 2 V more VDS than their diode copies. At 1 um length the
   quiescent current is about 10 uA at tt.

Output gates driven out of the control's range by the kick
   The empty 2 pF pulls REFP from 1.105 V to about 0.21 V within 3 ns at ss_cold. Without help the
   floating control then drags the PMOS output gate to the first-stage node, and only its 1 uA
   brings it back. An NMOS diode from VDD now holds that gate within about 1.1 V of VDD (its
   leakage at rest is pA), and the Miller capacitor is 0.29 pF with 15.6 kohm. refp_settle is
   148 ns and 220 ns at ss_cold in the two ranges, and refn_settle 217 ns and 147 ns (settle bench,
   schematic, against 468 ns and 999 ns for the class-A buffer).

Load margin of TOUT
   With every sampled load doubled to 4 pF (make load-margin, schematic, 2026-12-25) the refamp
   outputs held: main read 1.32% at tt and 2.22% at ff_hot. At ss_cold it read 7.88%, all of it on
   TOUT (0.685 V against 0.738 V). The temperature amplifier still had its class-A output, whose
   6 uA pull-up at ss_cold cannot return the 3 pC of a 4 pF kick within the 466 ns sampling phase.
   In benches/tempamp_kick.sp the held TOUT read -7.6% there and dipped to 0.416 V.

   The tempamp now has a class-AB output like the refamp: a floating control of 1 uA, two 0.5 uA
   bias stacks, and a diode clamp on the PMOS output gate. The first stage's clamp went, and its
   mirror became 1:3, since the control returns its 1 uA into that node. Three steps led there,
   all in the block bench with 4 pF at ss_cold:

   - Eight output fingers held TOUT at -0.43% with 65/64/64 degrees of margin, but the tempamp
     drew 10.2 uA at tt. Six fingers draw 8.84 uA (including its 1 uA bias diode, against 11.45 uA
     for the class-A cell) and hold -0.55% with 59 to 60 degrees.
   - Without the gate clamp the kick pulled the PMOS gate down with the first stage, and only
     the control's 1 uA brought it back. TOUT overshot to 1.077 V (+340 mV) with 459 uA peaks.
     The clamp holds the gate within 1.02 V to 1.1 V of VDD.
   - With the kick no longer pulling TOUT low, G = 2.2635 would have read 2.3% high at ff_hot.
     The bottom units went from 194.9 um to 198.1 um (G = 2.2431).

   main_4pf then read 1.32% at tt, 2.03% at ss_cold and 1.34% at ff_hot, AGND being the worst
   output at each (signoff sim of main_4pf, 2026-12-25). TOUT still creeps by 0.2% to 0.3% over
   about 400 ns after each kick, which fits the doublet of the feedforward capacitor across the
   1 Mohm top of the gain network. That is small against 3% and left as it is.

   The block-bench figures in this entry (-7.6%, -0.43% and -0.55%) read TOUT where the NMOS gate
   crossed 2% of the supply, the deck's own measure at the time. The block bench now goes through
   ``python3 -m paitra.post kick`` (``make block-kicks``), which reads at the earlier gate's
   departure as main does, and it has not been rerun with 4 pF.

Operating point at the default gmin
-----------------------------------

A larger gmin made a second state
   Every bench ran with gmin = 1e-10 S, which puts about 126 pA across each npn13G2 unit. Against
   20 nA in a Q2 unit that skewed the pair, moved VBG by 4 mV and made a second stable state
   14.5 mV higher, reached from a supply that starts at -0.1 V. gmin is gone from the [spice]
   options, with itl1 = 3000, and every bench runs at ngspice's default of 1e-12 S. VREF at tt moved
   from 1200.3 mV to 1195.5 mV (dc bench at tt without mismatch, schematic).

Mismatch samples without an operating point
   At the default gmin, Newton from the nodesets failed in samples 28 and 35 of the 40 at tt
   ('temperature limiting function received NaN' in the npn13G2 self-heating network), and gmin
   stepping, source stepping and ngspice's own 10 us transient operating point all failed after
   it. The dc bench now reads VREF at the end of a 180 us power-up from 0 V, as tc does, and its
   post script refuses a run where VREF still moves more than 20 uV in the last 10 us. Sample 28
   then settles in 12 s.

A nodeset on VBG stopped the stability benches
   stab_core and stab_vref at tt found no operating point, even from nodesets copied from a
   converged run of the same circuit. With the nodeset on VBG removed, Newton converged in 4.7 s.
   A guess on a loop's output holds the amplifier against its own feedback while the other nodes
   are held. VBG and the five buffer outputs are left free, because the outputs did the same at
   ff_hot in the 0.4 V range.

No operating point at ss_cold with the class-AB buffers
   With the class-AB refamp, psrr and the stab benches found no operating point at ss_cold from
   the nodesets taken at tt, nor from none at all. Nodesets taken at the end of a power-up at
   ss_cold itself let Newton converge there in 3.5 s. benches/listing.sp powers the static benches'
   macro up at each corner and range, and tools/nodeset.py writes benches/nodeset.spice (corner
   temperatures) and benches/nodeset_125c.spice (125 C, for the noise bench) from those runs. The
   locked corners differ in supply, so each file picks its set by {vdd}. At ff_hot Newton still
   needs ngspice's dynamic gmin stepping, which ends at the default gmin.

Self-heating nodes at ff_hot
   With guesses on every node, psrr and noise at ff_hot (0.4 V range) stopped with NaN in the
   npn13G2 temperature limiter, and with the self-heating nodes (npn13G2 t, rppd dt) left free,
   stab_core and stab_tamp at ff_hot did. Both sets converge at tt and ss_cold. The self-heating
   guesses now sit in benches/nodeset_thermal.spice, which only stab_core and stab_tamp include.
   This is an empirical choice, and a change of circuit can move it. It did at ff, 2.97 V and
   125 C (a crossing): stab_refp in the 0.8 V range hit the same NaN without the self-heating
   guesses, and gmin stepping, source stepping and the transient operating point all failed. With
   them it converges there (73.4 deg) and gives the same margins as before at the three locked
   corners (70.9 / 73.0 / 68.2 deg worst), so stab_refp now includes them too.

ngspice's transient operating point
   Where every other step failed, ngspice's 10 us transient operating point returned a state with
   VBG at 0.11 V and the supply current at -0.1 uA (psrr at ff_hot in the 0.4 V range). The static
   benches' check of VBG and supply current refused it. Its supply ramping option left every
   source at zero, so it is not used.

Power-up from -0.1 V
   An operating point at a supply of -0.1 V stopped Newton at ss_cold in the npn13G2 self-heating
   network. Both runs of the powerup bench now start from rest (uic) and hold their start for
   1 us before the 2 us ramp. At ss_cold the two runs then differ by 0.004 mV at 80 us after the
   ramp starts (schematic).

TOUT low at tt
   Without the larger gmin, VPTAT fell and TOUT read 0.9398 V at tt against 0.950 V, so main read
   1.13% against main_tt's 1% (schematic, 2026-12-25). TOUT is read at the sampling instants,
   where it reads 0.72% high at ss_cold and 0.67% high at ff_hot. The eight bottom units of the
   tempamp's gain network are now 1.1% shorter than the ten top ones, which lifts the gain from
   2.25 to 2.2635 and centres TOUT over the corners. main_tt then read 0.72% (AGND) and TOUT
   0.9447 V at tt, 0.7477 V at ss_cold and 1.2758 V at ff_hot (``signoff run`` of 2026-12-25).
   The class-AB output later removed the low reading after the kick, and G was set again to
   2.2431 (see Load margin of TOUT).

Core layout
-----------

Fault build lost a kit module (2026-12-26)
   In one CI run the r2_short fault did not build: the faults rebuild the core's GDS at the same
   time, and the kit's PCell library writes each module's preprocessed copy into the temp folder
   under a fixed name and deletes it after loading, so one build removed the other's copy
   (FileNotFoundError on via_stack_code_pre.py). layout/core.py now points Python's temp folder
   at a folder of its own for each build and removes it at exit. Three builds at once then
   wrote the same layout.

Via pads under the minimum metal area
   Via pads of 0.3 um gave M2.d, M3.d and M4.d errors. They are 0.4 um.

Long PMOS with one well tie
   A 21 um PMOS with an ntap at one end gave LU.a. Every PMOS row carries an ntap rail.

NWell enclosure of the ntap rail and SalBlock space
   NW.e1 (0.5 um to 0.6 um against 0.62 um) and 141 Sal.b errors (0.40 um between the SalBlocks of
   neighbouring resistor units against 0.42 um). The NWell reaches 0.8 um beyond the rail, and the
   resistor pitch is w + 0.9 um.

Wide-line check that saw nothing
   The first tools/layout_rules.py checked the wide parts of a layer against the whole layer, and
   the wide part overlaps its own layer, so it never found a pair and 7 of its tests failed. It
   now runs a space check on the whole layer and keeps the pairs with an edge on a wide part.

Extracted core five times slower
   signoff's extraction writes the body of every rppd unit as a node of its own, tied to ground
   only by 1e15 ohm and carrying about 7 fF of coupling capacitance (155 such nodes in the core).
   A single rppd PCell with nothing else gives one too, so no drawing error makes them. A 200 us
   power-up of the macro took 47 s with the extracted core against 9 s with those nodes and their
   capacitors removed. rshunt=1e13 in the configuration's options conditions them. On the
   schematic it moved VREF by 13.5 to 15.5 uV and left PSRR, noise and the phase margins within
   0.001 dB, 0.01 uV and 0.001 degree at tt, ss_cold and ff_hot (``signoff sim --schematic`` of
   the listing, psrr, noise and stab benches with and without it, 2026-12-25). On the extracted
   macro at tt, 1e14 in its place moved VREF by 14 uV.

No operating point with the extracted core
   With the extracted core, psrr found its operating point only at ss_cold. A VBIC npn13G2 with all
   four terminals on one net never passes ngspice's Newton iteration (its substrate node goes NaN
   through the self-heating branch), and the 52 ring dummies were drawn that way. Moving their
   collectors or emitters to other nets failed the same way at 125 C. The dummies are now the
   kit's npn13G2 cell without its emitter window, so the extraction finds no transistor in them and
   LVS compares the same 144 devices. Outside a device the contact bars need 0.05 um of Metal1
   around them (CntB.h1), so the dummy's Metal1 bars are 0.01 um wider on each side. The static
   benches' nodesets now come from power-ups of the extracted macro and of its schematic, merged
   (``make nodeset``). psrr and every stab bench then find the operating point at tt and ss_cold.

   At 125 C none did: psrr and the stab benches at ff_hot, and noise at every corner. Every
   npn13G2 with self-heating returns NaN on ngspice's first Newton iteration at 125 C, so the
   nodesets never act and ngspice goes straight to dynamic gmin stepping. On the extracted core
   that stalled near 3.4e-8 S, where on the schematic it completes. The difference was the string
   of ten rppd units from VDD to cascode_source, the source resistor of the cascode gate's
   branch: its nine joint nets sit near VDD, and at that gmin they drain more than the branch's
   own current, so the stepping path folds. Splitting that one resistor of the schematic into
   pieces reproduced the failure, and merging the extracted string into one device removed it.
   It is now drawn as one rppd PCell of ten stripes of 75.94 um, which LVS reads as 770 um with
   its nine bends (the kit's model takes 766 um for it, 0.5% less). psrr, noise and every stab bench then find the powered operating
   point at all three corners on the extracted core, from nodesets regenerated by ``make
   nodeset`` (2026-12-25). ngspice's transient operating point does reach the powered state from a
   DC supply, but it keeps the npn13G2 conductances of its last time step, C/dt terms included,
   and read PSRR at 10 kHz about 20 dB low on the schematic (40.3 dB against 63.1 dB at tt), so it
   is not used.

Benches
-------

Crossings record hid points that ran
   The first tools/crossings.py printed nothing for a row where one point had failed, because
   signoff judges a row only whole. That hid refp_settle's 999 ns at ff_low_hot in the 0.8 V
   range. The record now lists the figures of the points that ran, without a verdict.

Charge injection of the bench's sampling switch
   A single hv NMOS switch put 1 mV to 5 mV onto REFP as it opened, which alone held the
   settling figure near 500 ns. The benches use a CMOS switch, and the settling time is read
   up to the opening, since the converter holds the value there.

Floating plate in the operating point
   With both switches of a sampled load off, its plate floats and the operating point fell
   back to a transient one. The static benches hold the sampling phase, so every plate is
   driven.

Main bench too short for the start-up
   A 60 us main bench with the RANGE change at 30 us read 36.6% of error at tt, because VBG
   reaches 0.5% of its value about 54 us after a 1 us ramp and the V09 filter adds about 7 us.
   main now runs 100 us and changes RANGE at 80 us, and reads the last five sampling instants
   before 80 us and before 100 us. At ss_cold the start-up takes 73 us, so that corner's first
   window still sits close to it: VREF reads 1.2049 V there against 1.2009 V in the second window
   (CI's signoff run of 2026-12-25), after a peak of 1.2067 V near 70 us. The new start-up
   releases the core lower, and the core loop (crossover 14.5 kHz at ss_cold) then takes about
   50 us to settle: a 100 us main at ss_cold read 2.69% (TOUT 0.7181 V and AGND 0.8821 V in the
   first window, still rising). main now changes RANGE at 130 us and stops at 145 us, and the
   supply ripple runs to 146 us. At ss_cold the two windows then agree within 0.07 mV on VREF,
   AGND and TOUT, and main reads 1.68% (TOUT) there (schematic, 2026-12-25). The bench costs
   about 40% more: 11 min 45 s at ss_cold on the schematic.

tc no cheaper
   With tc run 28 times a sign-off, four ways to cut its cost were tried. Power-ups shorter than
   about 150 us read VREF 20 uV short at ss_cold and -40 C. A 1 us step limit halved the time
   but stopped with a time step too small in an npn13G2 at three of nine corner and supply
   points. A DC supply ramp at each temperature found no operating point at 0.495 V. A DC
   temperature sweep cannot start from a power-up in the same run, since ngspice seeds a sweep
   only from nodesets read with the deck. tc keeps its 180 us power-ups and gained a point at
   115 C, where VREF's minimum at ff_hot lies (the 15 C grid read it 40 uV high, 0.2 ppm/C low),
   and each point must now show the powered macro's VBG and supply current as well. Since the
   supply ramps in 20 us, a 300 ns step limit runs all nine points (2026-12-26): it reads VREF
   the same as 100 ns at every temperature at tt, 3.3 V, and 7.20 / 28.61 to 28.71 / 18.74 to
   18.79 ppm/C at tt / ss_cold / ff_hot, where the sign-off on the 100 ns limit read 7.2 / 28.7 /
   18.8. The tc bench and the model's macro power-ups now take that limit.

Main bench spent most of its time powering up (2026-12-26)
   main ran 145 us at every corner, of which the power-up and VREF's last 0.5% took 110 us, and
   it held the sign-off's longest run (16 to 21 minutes of CPU a corner). The startup, startup_ends
   and powerup rows judge the power-up, so main now starts at the operating point from the
   static benches' nodesets, samples in the 0.4 V range to 7 us, changes RANGE and reads the
   0.8 V range up to 17 us. At tt it read the same outputs as the 145 us run to 0.1 mV (REFN
   0.696698 V against 0.6967 V, err_pct 0.472% against 0.48%). Windows that end a few us earlier
   or later move an output by up to 0.1 mV, the ripple's own spread: ending the 0.8 V range at
   17 us rather than 22 us moved err_pct by 0.0003% at tt and 0.0017% at ff_hot. At ff_hot main
   still took 17 minutes of CPU for 22 us, against 8 at tt, because each step of the fast, hot
   devices needs more Newton iterations. The settle and idd benches start from the operating point as well, and
   a run whose VBG or supply current at its start or end is not the powered macro's is refused.

Operating points at 125 C (2026-12-26)
   At 125 C Newton fails from the nodesets at every corner, and ngspice's dynamic gmin stepping
   then finds the operating point in about 50 s, against 5 s where Newton converges. The noise
   bench solves ten operating points, so it took 11 minutes at ff_hot. With ``.option noopiter``
   ngspice goes to gmin stepping at once: 29 s against 56 s for one operating point of psrr at
   ff_hot, to the same VBG and supply current, and the noise bench now carries it. The same option
   inside ``.if (vdd > 3.5)`` in the shared static macro, meant for ff_hot alone, was applied at
   every corner, since ngspice does not gate an option card with .if: at tt the gmin stepping of
   stab_refn met NaN in the npn13G2 temperature limiter and ran past its time, where Newton alone
   converges in 25 s, and stab_tamp did the same at ff_hot (CI sign-off on a clean clone,
   2026-12-26). Every other bench keeps Newton's first attempt.

Operating point at the ff, 2.97 V, 125 C crossing (2026-12-26, open)
   With main, settle, idd, tc and dc starting from the nodesets instead of a power-up, ``make
   crossings`` on the schematic found no operating point within the benches' time at ff, 2.97 V
   and 125 C for tc's first sweep point, settle in the 0.4 V range (where ngspice's transient
   operating point failed as well), psrr, stab_refp and stab_refn in the 0.8 V range, stab_agnd and
   stab_vref. The same benches converge at the locked corners and at the five other crossings, and
   dc converged there (VREF 1188.2 mV). A rerun of that crossing with the machine otherwise idle
   left the same benches without a result after 13 minutes. tc and settle fail there because they
   no longer power up; psrr and the stability benches started from the nodesets before as well,
   and passed at that crossing with the former refamp. The crossing's nodesets (opset 2) come from
   a power-up of the same netlist, so the trouble lies in Newton and gmin stepping at 125 C from
   them with the new refamp; it is listed in signoff/pending and not mended.

Switch injection read as a settling error
   The opening of the sampling switch was first taken where its NMOS gate crossed half supply.
   The PMOS gate, one inverter earlier, had already kicked REFN by 1.8 mV by then, so REFN read
   999 ns at tt in the 0.4 V range. The opening is now the instant either gate leaves its rail,
   and the output is read at the last simulated point before it.

Gate coupling before the 2% crossing
   The opening was later taken where either gate crossed 2% of the supply from its rail. At ff,
   2.97 V and 125 C (a crossing) the PMOS gate edge is fast enough that REFP had already taken
   0.45 mV through the switch's gate overlap by then, above the 0.39 mV band of the 0.8 V range, so
   refp_settle read 999 ns. At the locked corners the same coupling put 0.06 mV to 0.29 mV into
   the held value. Each edge is still found at the 2% crossing, and the event is now the last
   point before the gate leaves its level of 5 ns earlier by 0.1% of the supply. Read again from
   the same records, refp_settle at that crossing is 92.7 ns and every other settling figure is
   0.5 ns to 0.7 ns longer, since the kick now starts at its first movement too.

Nodesets picked by supply at the crossings
   The static benches picked their nodesets by supply, which tells the locked corners apart but
   gave ss at 3.63 V and -40 C the guesses of ff_hot. There psrr found no operating point and
   four stability benches ran out of time. Each crossing now carries a parameter (opset) that
   picks a set of its own, written by tools/nodeset.py from a power-up at that crossing.

Power-up listing stopped at ss, 3.63 V, -40 C
   The listing's power-up with a 200 ns largest step stopped at 8.6 us in the 0.8 V range with
   a time step too small in an npn13G2 of the core, after the VBIC temperature limiter received
   NaN. With the 100 ns largest step of the dc bench it completes in both ranges (VREF
   1200.1 mV), so the listing now uses that step.

A tc power-up stopped at ff, 2.97 V and -10 C
   After the tempamp became class AB, the tc bench at that crossing stopped at -10 C, 1.74 us into
   its 1 us supply ramp, with a time step too small in an npn13G2 of the core after the VBIC
   temperature limiter received NaN. The other eleven temperatures ran. Three tries:

   - Running the failed temperature again with a 50 ns largest step gave 1.19117 V there, between
     1.19114 V at -25 C and 1.19107 V at 5 C. signoff still counted the run as failed, because
     the first attempt's error stays in the log, and rightly so.
   - A 50 ns step for every temperature passed that crossing but stopped tt at 3.3 V and 125 C,
     0.24 us after the ramp, in the same way.
   - A supply ramp of 20 us with the 100 ns step runs both cases (1.19117 V and 1.19509 V, the
     same as the runs that completed), and the tc bench now uses it. The start-up from fast ramps
     is the startup bench's concern.

A dc power-up stopped in one mismatch sample of 200
   ``make mismatch-200`` with the dc bench's 1 us supply ramp gave 199 samples; sample 10067
   stopped at 1.76 us with NaN in an npn13G2's temperature limiter and a timestep of 1e-19 s. That
   is the failure the tc bench met at ff, 2.97 V and -10 C. The dc bench now ramps the supply in
   20 us as tc does, and sample 10067 then powers up to 1188.72 mV.

Operating point of the whole macro
   Newton stopped with NaN in the first iterations at some corners and ranges (ss_cold in the
   0.8 V range, tt at 125 C), gmin and source stepping failed, and ngspice fell back to a 10 us
   transient operating point that left the bandgap off: PSRR read 11 dB and the supply current
   9.5 pA. Starting guesses for about 70 nodes (benches/nodeset.spice, supply-side nodes relative
   to VDD and the RANGE-moved nodes with their shift) and itl1 = 3000 let Newton converge at the
   three corners. Guesses from 27 C for the nodes that move with temperature stopped Newton at
   -40 C and 125 C, so they are left out, and the noise bench, which runs at 125 C at every
   corner, takes them from a 125 C run (benches/nodeset_125c.spice). Every static bench now
   writes VBG and the supply current of its operating point, and its post script refuses a run
   that is not powered up. The noise bench holds the 0.4 V range, because the 0.8 V range at
   125 C and tt still gave no operating point, and VREF does not see RANGE.

   Three benches no longer need a powered operating point. The settle and idd benches ramp the
   supply from zero and start sampling at 100 us. The tc bench replaced its DC sweep of
   temperature, whose first point still failed at one supply or another of each corner, by a
   power-up transient of 180 us at each of 12 temperatures. Its post script refuses a
   temperature where VREF still moves more than 20 uV over the last 10 us.

Ripple PWL with repeated time points
   The ripple generator printed times with four significant digits, so above 10 us some PWL
   points fell on the same time and ngspice warned of non-increasing time points. It now prints
   times in ns with four decimals, and benches/ripple.spice was regenerated.

A 10% slip of R1 left the core wandering at ss_cold
   The planted fault first drew R1 10% short. At ss_cold, -40 C and 3.63 V the faulted core never
   settled: VREF moved by about 2 mV with a period near 40 us, so the tc bench refused the run and
   the fault counted as no catch. The planted slip is now 5% (72 ppm/C at tt, 90 ppm/C at ff_hot,
   45 ppm/C at ss_cold). The unfaulted core settles at every corner, but the wander shows that the
   loop has little to spare with VBG near 1.17 V at the cold corner, which the corner work must
   look at.

Sampling clocks drifting into overlap
   A PWL clock whose last point sat at 0.99 us repeated with a 0.99 us period, so the two
   phases drifted together. The macro's benches use PULSE sources with a 1 us period.

Error model
-----------

Substrate leakage of the Q2 array at 125 C
   The first model took each emitter current as IC (1 + 1/beta). It followed the macro within
   0.18 mV from -40 C to 95 C at tt, but read VPTAT 0.67 mV low and VREF 0.89 mV low at 125 C.
   At 125 C about 85 pA of each unit's collector current leaks to the substrate, 0.4% of a Q2
   unit's current. The loads balance collector currents, so Q1's emitters carry 112 units' more
   leakage than Q2's, and R1 sees it. The unit's block run now records its emitter current, and
   the model uses that. The largest difference at tt fell to 0.19 mV.

Offsets short of the mismatch run (2026-12-26)
   The model's offset sum counted each buffer's input pair alone and read VREF's sigma at 7.58 mV
   against 9.26 mV in 200 transistor samples. A DC source in series with each gate of the macro
   (tt, schematic) showed the missing part: the follower's 2 um mirror alone gave 4.4 mV of VREF's
   spread, the core amplifier's mirror 2.0 mV. The model now counts each amplifier's pair, mirror
   and the current sources that the pair must balance, each weighted by its gm over the pair's from
   that run. On the circuit of run D it reads 7.51 mV against 7.19 mV in ``make mismatch-200``.

Unit sweep stopped near zero current
   The unit transistor's VBE sweep from 0.2 V stopped at -40 C with worst-case npn13G2, where the
   self-heating network returned NaN near zero current. Swept from the top it stopped at
   125 C and tt near 0.27 V instead. The sweep now follows VBE down with temperature (from 0.50 V
   at 27 C, 2.1 mV/C) and runs from the top, so it never goes below about a nanoampere per unit.

Core block without an operating point
   The core alone, with its bias, divider and decap, found no operating point at ss_cold from
   guesses on VBG, VPTAT and V09, and at tt and 125 C none from guesses taken from the model's own
   solution. The model bench now powers the core block up from 0 V at -40 C, 27 C and 125 C
   and hands every node's final voltage to the AC and noise runs as nodesets.

Follower noise run
   The follower's .noise at 125 C stopped with too many iterations while its input source had no
   AC value. The input source now carries an AC magnitude of 1, which the noise result does not
   depend on.

Core block's AC run with the extracted core at tt
   With the extracted core (``make extracted-rows``), the core block found no operating point at
   27 C from the power-up's nodesets. ngspice reported a singular matrix at an rppd body node,
   fell back to a transient operating point and left VBG at 1.157 V, and the noise run at 125 C
   rested at 0.772 V. The bench now treats a transient operating point as a failed run. This is the
   same trouble as psrr with the extracted core at tt and ff_hot, and it stays open with
   core_in_macro.

A faulted core refused as not powered
   The model bench first refused any block run whose VBG lay more than 10% from 1.2 V. With R2
   drawn one unit short the core sits at 1.33 V, so the planted fault gave no value instead of a
   missed row. The band is now 0.9 V to 1.5 V, which still refuses the state near zero current.

Temperature output nonlinearity
   TOUT after a straight line through -40 C and 125 C bowed by 1.69 C at tt (model) against the
   stretch row's 0.5 C. The kit's npn13G2 gives its emission coefficient a temperature coefficient
   (tnf = 1.5e-4 per kelvin), and the pair's ΔVBE over VT ln 8 rises from 1.012 at -40 C to 1.042
   at 125 C, so VPTAT and TOUT = G x VPTAT curve upward. Above 95 C VPTAT also turns up, because
   the Q2 array's substrate leakage reaches R1. Three attempts were made (2026-12-26, model bench
   on the schematic, tt, and a block deck of the temperature amplifier driven with the model's
   VPTAT at ss_cold and ff_hot):

   1. About a quarter of RF drawn in rhigh (tc1 -2300 ppm/K), so G falls with temperature: 0.53 C
      at tt, 0.65 C at ss_cold and 0.54 C at ff_hot. rhigh's own second-order coefficient works
      against the correction, and a smooth gain law cannot follow the leakage turn above 95 C.
      rhigh's 25% sheet corners against rppd's 10% moved G by +2.1% and -2.7%, which would put
      TOUT 4.4% low at 125 C, ff_hot.
   2. 6.6 Mohm of rhigh from TOUT to the feedback tap, a current of rhigh's law into the tap:
      0.43 C at tt, but 0.57 C at ss_cold and at ff_hot, where the rhigh corners pull the
      correction the wrong way, and TOUT -2.5% at ff_hot.
   3. A seventh of RF in rhigh for the nf term, and a copy of the core's leakage on the input:
      four npn13G2 units pull XPIN's gate below VPTAT through 5.8 Mohm of rhigh, by 1.8 mV at
      125 C, 0.5 mV at 110 C and under 50 uV below 65 C: 0.030 / 0.213 / 0.304 C at tt / ss_cold /
      ff_hot, TOUT +1.30% at ss_cold and -1.48% at ff_hot in main, pm_tamp 60.3 / 59.5 / 59.4
      degrees (the CI sign-off on commit abf6186). With it, at the sf crossing (schematic),
      stab_core, stab_tamp and stab_refn (0.4 V range) found no operating point and psrr (0.4 V
      range) did not finish; with the four units deleted each of them converges. An off
      npn13G2 on a high-impedance node is the same trouble as the core's leakage units. The
      replica was taken out, and the seventh of RF in rhigh stays: 0.94 / 0.96 / 0.94 C (model
      bench, extracted core, 2026-12-26). The row stays missed (signoff/pending).
