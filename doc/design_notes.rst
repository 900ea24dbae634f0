Design notes
============

Each entry is a failure met while the first transistor-level cut was built, with its cause and
the fix that is now in the netlist or bench. Figures are from schematic simulations in the
block's own bench unless a sign-off run is named.

Bandgap core
------------

Start-up stalled with VBG at 0.88 V
   The detector turned the injection off before the core amplifier had taken over, and the
   loop rested in a second state with VBG near 0.88 V. The detector now trips between 1.0 V and
   1.1 V, and the output stage sources 1.3 times the current it needs at VBG = 1.2 V.

Supply ripple through the start-up
   A start-up whose pull-up gate hung from VBG coupled VDD into VBG through the device's
   channel. The pull-up is a weak chain of PMOS gated from VSS, and only an NMOS gate sits on VBG.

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

AGND buffer
-----------

Bandwidth too low for the sampled load
   A w=40u l=1u input pair gave 790 kHz of unity-gain bandwidth and 7.2 mV of error at the
   sampling instant. A wider, shorter pair (w=80u l=0.5u) gives 1.16 MHz and 2.3 mV at tt.

Divider
-------

Filter capacitance
   26 pF meets the 27 kHz pole only at typical passives. The lowest resistance and capacitance
   come together at ff_hot, so the filter carries 32.4 pF (pole 26.0 kHz there, 21.5 kHz at tt).

Benches
-------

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
   window still sits close to it.

Switch injection read as a settling error
   The opening of the sampling switch was first taken where its NMOS gate crossed half supply.
   The PMOS gate, one inverter earlier, had already kicked REFN by 1.8 mV by then, so REFN read
   999 ns at tt in the 0.4 V range. The opening is now the instant either gate leaves its rail,
   and the output is read at the last simulated point before it.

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
