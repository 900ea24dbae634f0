Design notes
============

Each entry is a failure met while the first transistor-level cut was built, with its cause and
the fix that is now in the netlist or bench. Figures are from schematic simulations in the
block's own bench unless a sign-off run is named.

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

Sampling clocks drifting into overlap
   A PWL clock whose last point sat at 0.99 us repeated with a 0.99 us period, so the two
   phases drifted together. The macro's benches use PULSE sources with a 1 us period.
