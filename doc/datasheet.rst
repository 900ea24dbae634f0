Paitra datasheet
================

Paitra is the reference macro of an automotive three-axis capacitive accelerometer front end in IHP
SG13G2. A Brokaw bandgap makes VBG, and from it Paitra delivers a buffered 1.20 V reference VREF,
a 0.90 V analog ground AGND, a REFP/REFN pair with a 0.4 V or 0.8 V span around AGND, and a PTAT
temperature output TOUT. It runs from one 3.3 V supply that it shares with the chip's DSP and
clock tree. There is no trim, so every offset on this page is untrimmed.

Each figure names its source and its run. *Extracted* means the drawn core from its layout
(capacitance only) with the other blocks from their schematics, which is what every bench of the
macro simulates. *Schematic* means every block at transistor level with the estimated wire loads.
*Model* means the error model of paitra/model.py, whose parameters come from block simulations at
the same corner. Every run on this page is of the circuit it describes:

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Date and netlists
   * - S
     - ``signoff run`` of signoff/core.toml and signoff/paitra.toml in the CI run on a clean clone
       with an empty HOME
     - 2026-12-26, commit 838e0c5, extracted core, and the model
   * - O
     - ``make output-sigma`` (dc bench, 40 samples at tt in both ranges, seed 1)
     - 2026-12-26, extracted core
   * - M2
     - ``make mismatch-200`` (dc bench, 200 samples at tt, seed 1)
     - 2026-12-26, extracted core
   * - MC
     - ``make mismatch-cold`` (dc bench, 20 samples at ss_cold, seed 1)
     - 2026-12-26, extracted core
   * - L
     - ``make load-margin`` (main with every sampled load at 4 pF)
     - 2026-12-26, extracted core
   * - SW
     - ``make startup-sweep`` (ramps of 1 us, 10 us, 100 us and 1 ms)
     - 2026-12-26, extracted core
   * - T
     - ``make startup-tilt`` (20 samples at ss, 3.63 V, -40 C, best-case npn13G2, worst-case rppd)
     - 2026-12-26, schematic
   * - G
     - psrr, noise and dc at tt with gmin 1e-13 S, and again with reltol 1e-5 (copies of
       signoff/paitra.toml with that option)
     - 2026-12-26, extracted core

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Value
     - Load
   * - VDD
     - supply
     - 2.97 V to 3.63 V
     -
   * - VSS
     - ground
     - 0 V
     -
   * - RANGE
     - input, 3.3 V CMOS
     - 0 selects the 0.4 V span, 1 the 0.8 V span; may change at any time
     - gate only
   * - VREF
     - output
     - 1.20 V
     - 2 pF sampled at 1 MHz
   * - AGND
     - output
     - 0.90 V
     - 2 pF sampled at 1 MHz
   * - REFP
     - output
     - 1.10 V (RANGE = 0) or 1.30 V (RANGE = 1)
     - 2 pF sampled at 1 MHz
   * - REFN
     - output
     - 0.70 V (RANGE = 0) or 0.50 V (RANGE = 1)
     - 2 pF sampled at 1 MHz
   * - TOUT
     - output
     - 3.165 mV/K x T: 0.738 V at -40 C, 0.950 V at 27 C, 1.260 V at 125 C
     - 2 pF sampled at 1 MHz

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 2.97 V to 3.63 V, fed through 1 ohm and 5 nH with digital-like ripple in the benches
   * - Temperature
     - -40 C to 125 C
   * - Loads
     - each output sampled by a 2 pF capacitor at 1 MHz, discharged to VSS in the other phase
   * - Corners
     - tt (3.3 V, 27 C, typical devices and passives), ss_cold (2.97 V, -40 C, slow MOS,
       worst-case rppd, cmim and npn13G2), ff_hot (3.63 V, 125 C, fast MOS, best-case passives and
       npn13G2)

Outputs
-------

Each output as a converter holds it: read where its sampling switch starts to open, over the last
five cycles before the RANGE change (0.4 V range) and before the end of the main bench (0.8 V
range), from the operating point with the supply ripple running (extracted, run S).

.. list-table::
   :header-rows: 1

   * - Output
     - Nominal
     - tt
     - ss_cold
     - ff_hot
   * - VREF (0.4 V / 0.8 V range)
     - 1.200 V
     - 1.1984 / 1.1984 V
     - 1.2055 / 1.2055 V
     - 1.1903 / 1.1904 V
   * - AGND
     - 0.900 V
     - 0.8975 / 0.8975 V
     - 0.9001 / 0.9001 V
     - 0.8931 / 0.8931 V
   * - REFP
     - 1.100 / 1.300 V
     - 1.0958 / 1.2950 V
     - 1.0999 / 1.2998 V
     - 1.0891 / 1.2871 V
   * - REFN
     - 0.700 / 0.500 V
     - 0.6969 / 0.4976 V
     - 0.6996 / 0.4996 V
     - 0.6923 / 0.4942 V
   * - span
     - 0.400 / 0.800 V
     - 0.3989 / 0.7974 V
     - 0.4003 / 0.8002 V
     - 0.3968 / 0.7929 V
   * - TOUT
     - 0.950 / 0.738 / 1.260 V
     - 0.9489 / 0.9488 V
     - 0.7490 / 0.7490 V
     - 1.2450 / 1.2448 V

The largest errors are REFN in the 0.8 V range at tt (0.48%), TOUT at ss_cold (1.50%) and TOUT at
ff_hot (1.22%). At ff_hot VBG itself sits 0.8% low at 125 C, which AGND, REFP and REFN follow.

With every sampled load at 4 pF (run L) the largest error is 0.68% at tt (VREF), 1.12% at ss_cold and
1.33% at ff_hot (TOUT at both), against main's 3%. AGND reads 0.8968 / 0.8979 / 0.8929 V there.

Characteristics
---------------

Every row of the specification and the project's own rows. Where a row runs at several points
(supplies, ranges, ramps, samples), the worst one at each corner is given. Every figure is from
run S, extracted, unless the row says model.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Worst at
   * - main_tt: largest output error at the sampling instants
     - 1%
     - 0.48% (REFN)
     - 
     - 
     - tt, 0.8 V
   * - main: the same at every corner
     - 3%
     - 0.48%
     - 1.50% (TOUT)
     - 1.22% (TOUT)
     - ss_cold
   * - vref_tc: box method, -40 C to 125 C, 2.97 V to 3.63 V
     - 60 ppm/C
     - 7.2
     - 28.7
     - 18.9
     - ss_cold, 3.63 V
   * - vref_tc_mismatch: the same in each of 10 samples at tt, 3.3 V
     - 60 ppm/C
     - 39.9
     - 
     - 
     - sample 6
   * - vref_sigma: 40 samples at tt
     - 10 mV
     - 6.74 mV
     - 
     - 
     - tt
   * - refp_psrr_10k, both ranges
     - 40 dB
     - 63.2
     - 60.2
     - 64.2
     - ss_cold, 0.8 V
   * - refp_psrr_100k
     - 26 dB
     - 55.1
     - 55.0
     - 54.4
     - ff_hot, 0.8 V
   * - refp_psrr_1m (stretch)
     - 20 dB
     - 48.6
     - 47.6
     - 49.5
     - ss_cold, 0.8 V
   * - vref_noise: 1 Hz to 1 MHz at 125 C, estimate from .noise
     - 150 uV
     - 93.4 uV
     - 92.0 uV
     - 93.6 uV
     - ff_hot
   * - noise_wideband (project row): VREF, 1 Hz to 100 MHz at 125 C
     - 150 uV
     - 100.4 uV
     - 94.5 uV
     - 108.1 uV
     - ff_hot
   * - span_noise (project row): REFP - REFN, 1 Hz to 100 MHz at 125 C, over span/2048
     - 1
     - 0.890
     - 0.837
     - 0.955
     - ff_hot, 0.4 V
   * - refp_settle: to span/2048 after the 2 pF kick
     - 500 ns
     - 319 ns
     - 353 ns
     - 289 ns
     - ss_cold, 0.4 V
   * - refn_settle
     - 500 ns
     - 335 ns
     - 382 ns
     - 310 ns
     - ss_cold, 0.4 V
   * - idd: every output sampled
     - 150 uA
     - 132.8 uA
     - 
     - 
     - tt, 0.4 V
   * - startup: VREF within 0.5% after a 1 us or 100 us ramp
     - 200 us
     - 63.8 us
     - 75.3 us
     - 54.7 us
     - ss_cold, 1 us
   * - npn_vce: largest VCE of any npn13G2
     - 1.5 V
     - 0.97 V
     - 1.06 V
     - 0.75 V
     - ss_cold
   * - pm_core
     - 45 deg
     - 92.6
     - 89.8
     - 94.2
     - ss_cold
   * - pm_agnd
     - 45 deg
     - 90.1
     - 90.0
     - 90.2
     - ss_cold
   * - pm_vref
     - 45 deg
     - 85.4
     - 84.8
     - 81.2
     - ff_hot
   * - pm_refp, both ranges
     - 45 deg
     - 68.9
     - 69.8
     - 65.8
     - ff_hot, 0.4 V
   * - pm_refn, both ranges
     - 45 deg
     - 68.6
     - 70.5
     - 65.3
     - ff_hot, 0.4 V
   * - pm_tamp
     - 45 deg
     - 59.4
     - 58.7
     - 58.4
     - ff_hot
   * - model_vref: largest model minus macro VREF, -40 C to 125 C (model and extracted)
     - 1.5 mV
     - 0.31 mV
     - 0.31 mV
     - 0.26 mV
     - ss_cold
   * - tout_nonlin (stretch): TOUT after a line through -40 C and 125 C (model)
     - 0.5 C
     - 0.94 C
     - 0.96 C
     - 0.94 C
     - ss_cold, missed
   * - vref_op (project row): VREF at the operating point
     - 1182 to 1218 mV
     - 1195.9 mV
     - 1200.2 mV
     - 1188.5 mV
     - ff_hot
   * - powerup (project row): VREF from -0.1 V against 0 V
     - 0.5 mV
     - 0.0019
     - 0.0083
     - 0.0003
     - ss_cold
   * - startup_margin (project row): operating VBG less the trip, worse supply
     - 200 mV
     - 416.8
     - 274.1
     - 642.7
     - ss_cold, 3.63 V
   * - startup_ends (project row): startup after a 1 us ramp, worse supply
     - 200 us
     - 68.3
     - 75.3
     - 61.3
     - ss_cold, 2.97 V

tout_nonlin misses its stretch limit. The kit's npn13G2 gives its emission coefficient a
temperature coefficient (tnf = 1.5e-4 per kelvin), so the pair's delta VBE over VT ln 8 rises from
1.012 at -40 C to 1.042 at 125 C, and above 95 C the Q2 array's substrate leakage lifts VPTAT
further. A seventh of the gain network's upper leg is rhigh, so the gain falls by about 200 ppm/K
and takes out most of the first part. VREF also turns up above 110 C, since R1 sees the same
leakage, which leaves vref_tc at ss_cold near 28.7 ppm/C where about 20 ppm/C would remain without
it (limit 60 ppm/C). The attempts on both are in doc/design_notes.rst.

Noise at the sampler
--------------------

The converter's sampler, a 2 pF capacitor behind a CMOS switch, has tens of MHz of bandwidth, so
the voltage it holds carries each output's noise integrated far beyond the specification's 1 MHz.
The table gives every output to 1 MHz and to 100 MHz, and the span REFP - REFN that the converter
divides by, at 125 C from .noise at the operating point (extracted, run S). The span is also given
in LSB at 10 bits (span/1024): the settling rows hold it to half an LSB, and the project row
span_noise holds its noise to the same half LSB.

.. list-table::
   :header-rows: 1

   * - Output, 125 C
     - 1 Hz to 1 MHz, tt / ss_cold / ff_hot
     - 1 Hz to 100 MHz, tt / ss_cold / ff_hot
   * - VREF
     - 93.4 / 92.0 / 93.6 uV
     - 100.4 / 94.5 / 108.1 uV
   * - AGND
     - 43.7 / 43.1 / 44.6 uV
     - 48.2 / 47.1 / 49.7 uV
   * - REFP, 0.4 V range
     - 70.9 / 71.3 / 70.8 uV
     - 152.0 / 144.2 / 161.5 uV
   * - REFN, 0.4 V range
     - 61.1 / 62.5 / 59.9 uV
     - 154.3 / 145.0 / 165.6 uV
   * - span, 0.4 V range
     - 52.7 / 53.6 / 52.2 uV
     - 173.9 / 163.6 / 186.5 uV
   * - span, 0.4 V range, LSB at 10 bits (391 uV)
     - 0.13 / 0.14 / 0.13
     - 0.45 / 0.42 / 0.48
   * - REFP, 0.8 V range
     - 92.9 / 93.2 / 93.1 uV
     - 175.9 / 167.3 / 186.5 uV
   * - REFN, 0.8 V range
     - 59.6 / 60.9 / 58.3 uV
     - 144.4 / 135.8 / 154.6 uV
   * - span, 0.8 V range
     - 80.8 / 80.9 / 81.1 uV
     - 193.3 / 182.7 / 206.1 uV
   * - span, 0.8 V range, LSB at 10 bits (781 uV)
     - 0.10 / 0.10 / 0.10
     - 0.25 / 0.23 / 0.26

span_noise holds each range's span to span/2048, half an LSB at 10 bits: 195 uV in the 0.4 V range
and 390 uV in the 0.8 V range. The 0.4 V range sets the row at every corner, with 8.7 uV to spare
at ff_hot.

VREF sits on 55 pF behind a follower whose loop crosses near 0.7 MHz, so its noise hardly grows
beyond 1 MHz. REFP and REFN each carry 9.6 pF, and their refamps' loops cross at 4 to 8 MHz, the
bandwidth that the settling rows need. REFN follows a tap of REFP's tree, so V09's noise and much of
REFP's own reach both outputs together and drop out of the span. No single device sets the rest.
In a block run of the two refamps with their tree at 125 C (``benches/refamp_noise.sp``, schematic,
ideal V09 and bias, tt and ff_hot) the span's power splits as follows: the two input pairs 29% to
31%, the two mirrors 18% to 20%, the class-AB stacks and output devices 15% to 18%, the two control
sources and their twins 13% to 15%, the tree 7% in the 0.4 V range and 13% in the 0.8 V range, and
the REFN refamp's nulling resistor about 5%.

The model adds VBG's density from the core block, through the V09 filter and each range's gains,
to the refamps' and the tree's own densities from a block run of the two refamps with their tree:

.. list-table::
   :header-rows: 1

   * - Span, 1 Hz to 100 MHz at 125 C
     - Model tt / ss_cold / ff_hot
     - Transistors tt / ss_cold / ff_hot
   * - REFP, 0.4 V range
     - 151.2 / 143.9 / 160.9 uV
     - 152.0 / 144.2 / 161.5 uV
   * - REFN, 0.4 V range
     - 153.4 / 145.4 / 163.7 uV
     - 154.3 / 145.0 / 165.6 uV
   * - span, 0.4 V range
     - 173.6 / 164.0 / 186.3 uV
     - 173.9 / 163.6 / 186.5 uV
   * - REFP, 0.8 V range
     - 175.0 / 166.8 / 185.9 uV
     - 175.9 / 167.3 / 186.5 uV
   * - REFN, 0.8 V range
     - 143.7 / 136.2 / 152.9 uV
     - 144.4 / 135.8 / 154.6 uV
   * - span, 0.8 V range
     - 192.9 / 182.9 / 205.9 uV
     - 193.3 / 182.7 / 206.1 uV
   * - span to 1 MHz, 0.4 / 0.8 V range, tt
     - 52.7 / 80.8 uV
     - 52.7 / 80.8 uV

The model reads within 1.2% of the transistors everywhere (run S, model bench and noise bench). V09
carries 38.5 / 37.4 / 40.0 uV of the core's and the divider's noise (model), which the span sees
only through the difference of REFP's and REFN's gains from V09.

Untrimmed offsets
-----------------

One sigma of each output at the corner's temperature. The model carries the kit's mismatch figures
through its gains: every npn13G2 instance draws its own emitter area (10%), MOS thresholds go as
4.5 mV um (PMOS) and 7 mV um (NMOS) over the square root of the gate area, and rppd draws its sheet
resistance, width and length. It counts the npn arrays, R1, R2, the base divider, the PMOS loads
(threshold and resistor), the V09 divider, the REFP tree, and each amplifier's input pair, mirror
and the current sources whose currents the pair must balance, each weighted by its gm over the
pair's (the weights come from a DC source in series with each gate at tt, schematic). It carries
no offset to TOUT. The transistor figures are the dc bench's mismatch runs at tt on the extracted
core: 40 samples in each range (run O) and 200 samples in the 0.4 V range (run M2).

.. list-table::
   :header-rows: 1

   * - Output (one sigma)
     - Model tt
     - Model ss_cold
     - Model ff_hot
     - Transistors, tt, 40 samples (run O)
     - Transistors, tt, 200 samples (run M2)
   * - VREF
     - 7.51 mV
     - 5.85 mV
     - 10.01 mV
     - 8.08 mV
     - 7.19 mV
   * - AGND
     - 5.74 mV
     - 4.53 mV
     - 7.59 mV
     - 6.12 mV
     - 5.55 mV
   * - REFP, 0.4 / 0.8 V range
     - 7.00 / 8.28 mV
     - 5.51 / 6.53 mV
     - 9.27 / 10.96 mV
     - 7.38 / 8.92 mV
     - 6.72 mV (0.4 V)
   * - REFN, 0.4 / 0.8 V range
     - 4.57 / 3.36 mV
     - 3.66 / 2.73 mV
     - 5.99 / 4.35 mV
     - 4.92 / 3.52 mV
     - 4.42 mV (0.4 V)
   * - span, 0.4 / 0.8 V range
     - 2.79 / 5.24 mV
     - 2.31 / 4.20 mV
     - 3.56 / 6.86 mV
     - 2.85 / 5.70 mV
     - 2.67 mV (0.4 V)
   * - TOUT
     - not modelled
     - 
     - 
     - 16.1 mV
     - 14.8 mV

The model reads 3% to 5% above the 200-sample run for every modelled output. Forty samples estimate
a sigma to about 11%, so the 40-sample column is the coarser check. At tt the Q1 array gives most of
VREF's spread, and V09 carries it into AGND, REFP and REFN. REFN follows a tap of REFP's tree, so
the span keeps only the part of that spread which REFP's gain from V09 adds, and the refamps'
own offsets (about 1.0 mV each at their inputs, mostly the 16u/4u mirror) add to it. TOUT's spread
(about 5 K) is mostly the temperature amplifier's own 1u/2u mirror, which no row bounds.

The model against the transistors
---------------------------------

The model solves the Brokaw cell at each temperature from block runs of the core's own devices:
one npn13G2 unit swept in VBE with its collector 0.2 V above its base (collector, base and emitter
currents, so nf, beta and the substrate leakage come from the kit's model), and the core's rppd
resistors at their bias. With equal collector currents IC in Q1 (16 units) and Q2 (128 units),

.. code-block:: text

   VBE1(IC/16) - VBE2(IC/128) = IE2 R2
   VPTAT = R1 (IE1 + IE2),   VB = VBE1 + VPTAT
   VBG = VB (1 + Rtop/Rbottom) + (IB1 + IB2) Rtop
   VREF = VBG + the VREF follower's offset (block run)

and TOUT is the temperature amplifier's block transfer at that VPTAT. The macro's VREF comes from
the same DC sweeps of temperature as the tc bench. Supply rejection combines the core block's
supply-to-V09 transfer with the REFP loop's gain from V09 and the REFP loop's own supply path.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model tt / ss_cold / ff_hot
     - Transistors tt / ss_cold / ff_hot
     - Difference
   * - VREF, largest model minus macro over temperature
     - 0.31 / 0.31 / 0.26 mV (model_vref)
     - the macro's VREF from the DC sweeps
     - within 0.32 mV
   * - VREF box TC at the corner's supply
     - 7.77 / 27.48 / 19.02 ppm/C
     - 7.20 / 28.62 / 18.72 ppm/C (tc)
     - within 1.2 ppm/C
   * - REFP PSRR at 10 kHz, worse range
     - 63.2 / 60.3 / 64.2 dB
     - 63.2 / 60.2 / 64.2 dB
     - within 0.1 dB
   * - REFP PSRR at 100 kHz
     - 55.4 / 55.2 / 54.8 dB
     - 55.1 / 55.0 / 54.4 dB
     - model up to 0.4 dB higher
   * - REFP PSRR at 1 MHz
     - 51.5 / 51.3 / 51.9 dB
     - 48.6 / 47.6 / 49.5 dB
     - model 2.4 to 3.7 dB higher
   * - VREF noise, 1 Hz to 1 MHz at 125 C
     - 95.1 / 92.6 / 97.1 uV
     - 93.4 / 92.0 / 93.6 uV
     - model up to 3.5 uV higher
   * - VREF noise, 1 Hz to 100 MHz at 125 C
     - 105.0 / 98.2 / 112.9 uV
     - 100.4 / 94.5 / 108.1 uV
     - model up to 4.9 uV higher
   * - TOUT nonlinearity
     - 0.941 / 0.960 / 0.945 C
     - 0.942 / 0.962 / 0.945 C
     - within 0.002 C

Every figure of this table is from run S: the model from its block runs at the corner, the
transistors from the macro with the extracted core. Of VREF's noise at 125 C, the core gives 84 uV
and the VREF follower 44 uV at tt (model). At 1 MHz the model's rejection is 2.4 dB to 3.7 dB higher
than the macro's. Its block runs take ideal bias currents and an ideal supply, where the macro has
the bias block, the board path and the wire loads; which of these makes the difference was not run.

The figures do not move with the simulator's tolerances. At tt on the extracted macro, gmin at
1e-13 S in place of ngspice's default 1e-12 S moves VREF by 37 uV (1195.831 mV against 1195.868 mV,
dc bench) and leaves REFP's rejection at 10 kHz, 100 kHz and 1 MHz within 0.001 dB and the noise of
VREF, REFP, REFN and the span to 1 MHz and to 100 MHz within 0.01 uV; reltol at 1e-5 in place of the
configuration's 1e-4 leaves all of them in their printed digits (run G). The noise bench's
``noopiter`` only skips Newton's failing first attempt at 125 C: at ff_hot psrr read 65.314 /
57.265 / 55.588 dB and the noise bench VREF 93.589 uV and span_noise 0.955 both with and without it.

Start-up
--------

The start-up pulls sense2 down through an NMOS injector whenever the core carries little current.
A quarter copy of load1 sinks the current of a weak PMOS chain at the injector's gate, so the
injector is off once Q1's collector current is a fraction of its operating value, whatever VDD.
The trip lies 274.1 mV below the operating VBG at ss_cold and 3.63 V, the nearest of the six corner
and supply points, at 37% of the operating current (startup_margin, run S). In run T every one of
the 20 samples at ss, 3.63 V, -40 C with best-case npn13G2 and worst-case rppd holds VREF still
(0 mV peak to peak over the last 150 us of a 400 us power-up, against 0.1 mV). From 0 V and a 1 us
ramp, VREF is within 0.5% after 75.3 us at worst (ss_cold, 2.97 V, run S).

Run SW gives VREF within 0.5% of its final value, counted from the end of the supply ramp, and the
largest npn13G2 VCE, at each corner's own supply:

.. list-table::
   :header-rows: 1

   * - Ramp
     - tt
     - ss_cold
     - ff_hot
   * - 1 us
     - 63.8 us, 0.97 V
     - 75.3 us, 1.06 V
     - 54.7 us, 0.75 V
   * - 10 us
     - 61.4 us, 0.97 V
     - 73.2 us, 1.06 V
     - 52.2 us, 0.75 V
   * - 100 us
     - 33.8 us, 0.88 V
     - 49.9 us, 0.99 V
     - 18.8 us, 0.69 V
   * - 1 ms
     - 0 us, 0.82 V
     - 0 us, 0.91 V
     - 0 us, 0.69 V

With a 1 ms ramp VREF is within 0.5% of its final value before the ramp ends.

Curves
------

Every plot is drawn by ``make plots`` from the folder of run S, and names it.

.. figure:: plots/vref_tc.png

   VREF against temperature at the three corners and three supplies (extracted, tc bench).

.. figure:: plots/vref_model.png

   VREF of the macro and of the model against temperature, and their difference (model and
   extracted, model bench).

.. figure:: plots/refp_psrr.png

   REFP supply rejection against frequency, both ranges, with the model's curve (extracted, psrr
   bench; model, model bench).

.. figure:: plots/vref_noise.png

   VREF output noise density at 125 C, with the model's (extracted, noise bench; model, model bench).

.. figure:: plots/span_noise.png

   Span (REFP - REFN) noise density at 125 C in both ranges, with the model's (extracted, noise
   bench; model, model bench).

.. figure:: plots/settle.png

   REFP and REFN after the last sampling kick, both ranges (extracted, settle bench).

.. figure:: plots/tout.png

   TOUT against temperature and its residual after a line through -40 C and 125 C (model).

.. figure:: plots/main.png

   The whole macro at tt from its operating point: supply ripple, sampled loads and the RANGE
   change at 7 us (extracted, main bench).

.. figure:: plots/core_layout.png

   The drawn core (layout/core.py).

Notes
-----

Every noise figure is an estimate from .noise at the operating point, because ngspice has no
periodic noise analysis and its devices are silent in a transient. The supply current is the
average over the last 8 us of a transient with every output sampled. The core's own sign-off
(signoff/core.toml, run S) reads core_vbg 1196.2 / 1200.5 / 1189.4 mV at tt / ss_cold / ff_hot over the three corners.
