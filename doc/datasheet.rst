Paitra datasheet
================

Paitra is the reference macro of an automotive three-axis capacitive accelerometer front end in IHP
SG13G2. A Brokaw bandgap makes VBG, and from it Paitra delivers a buffered 1.20 V reference VREF,
a 0.90 V analog ground AGND, a REFP/REFN pair with a 0.4 V or 0.8 V span around AGND, and a PTAT
temperature output TOUT. It runs from one 3.3 V supply that it shares with the chip's DSP and
clock tree. There is no trim, so every offset on this page is untrimmed.

Each figure names its source and its run. *Schematic* means every block at transistor level with
the estimated wire loads. *Extracted* means the drawn core from its layout (capacitance only), with
the other blocks from their schematics. *Model* means the error model of paitra/model.py, whose
parameters come from block simulations at the same corner. Since the core is drawn, the macro's
benches simulate its extraction with the other blocks from their schematics; this page calls that
*extracted*. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Date and netlists
   * - C
     - ``signoff run signoff/paitra.toml`` in the CI run on a clean clone
     - 2026-12-25, commit 5d24d78, extracted core, and the model
   * - T
     - ``make startup-tilt`` (20 samples at ss, 3.63 V, -40 C, best-case npn13G2, worst-case rppd)
     - 2026-12-25, schematic of the same circuit
   * - R
     - ``signoff run signoff/paitra.toml --release``, the landed design before this cut's start-up
       and output source
     - 2026-12-25, commit adab94d, schematic and model
   * - M
     - ``make mismatch-200`` (dc bench, 200 samples at tt, seed 1), landed design
     - 2026-12-25, schematic
   * - S
     - ``make startup-sweep`` (ramps of 1 us, 10 us, 100 us and 1 ms), landed design
     - 2026-12-25, schematic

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
five cycles in each range of the main bench (extracted, run C).

.. list-table::
   :header-rows: 1

   * - Output
     - Nominal
     - tt
     - ss_cold
     - ff_hot
   * - VREF (0.4 V / 0.8 V range)
     - 1.200 V
     - 1.1959 / 1.1959 V
     - 1.2003 / 1.2003 V
     - 1.1889 / 1.1889 V
   * - AGND
     - 0.900 V
     - 0.8944 / 0.8944 V
     - 0.8947 / 0.8948 V
     - 0.8908 / 0.8908 V
   * - REFP
     - 1.100 / 1.300 V
     - 1.0955 / 1.2945 V
     - 1.0995 / 1.2995 V
     - 1.0887 / 1.2864 V
   * - REFN
     - 0.700 / 0.500 V
     - 0.6967 / 0.4976 V
     - 0.6996 / 0.4999 V
     - 0.6919 / 0.4940 V
   * - TOUT
     - 0.950 / 0.738 / 1.260 V
     - 0.9463 / 0.9464 V
     - 0.7263 / 0.7263 V
     - 1.2799 / 1.2800 V

Both windows now lie after the core has settled, 125 us to 130 us and 140 us to 145 us after
power-up, so the two ranges agree within 0.1 mV on VREF, AGND and TOUT at every corner.

Characteristics
---------------

Every row of the specification. Where a row runs at several points (supplies, ranges, ramps), the
worst one at each corner is given, and the worst corner is marked in the last but one column.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 10 12 10 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Worst at
     - Source
     - Run
   * - main_tt: largest output error at the sampling instants
     - 1%
     - 0.62% (AGND)
     -
     -
     - tt
     - extracted
     - C
   * - main: the same at every corner
     - 3%
     - 0.62%
     - 1.58% (TOUT)
     - 1.57% (TOUT)
     - ss_cold
     - extracted
     - C
   * - vref_tc: box method, -40 C to 125 C, 2.97 V to 3.63 V
     - 60 ppm/C
     - 5.9
     - 31.1
     - 16.8
     - ss_cold, 3.63 V
     - extracted
     - C
   * - vref_tc_mismatch: the same in each of 10 samples at tt, 3.3 V
     - 60 ppm/C
     - 41.4
     -
     -
     - sample 7
     - extracted
     - C
   * - vref_sigma: 40 samples at tt
     - 10 mV
     - 8.42 mV
     -
     -
     - tt
     - extracted
     - C
   * - refp_psrr_10k, both ranges
     - 40 dB
     - 62.6
     - 60.2
     - 60.7
     - ss_cold, 0.8 V range
     - extracted
     - C
   * - refp_psrr_100k
     - 26 dB
     - 53.8
     - 53.7
     - 52.6
     - ff_hot, 0.8 V range
     - extracted
     - C
   * - refp_psrr_1m (stretch)
     - 20 dB
     - 45.0
     - 44.5
     - 46.0
     - ss_cold, 0.8 V range
     - extracted
     - C
   * - vref_noise: 1 Hz to 1 MHz at 125 C, estimate from .noise
     - 150 uV
     - 141.1
     - 143.4
     - 139.1
     - ss_cold
     - extracted
     - C
   * - refp_settle: to span/2048 after the 2 pF kick
     - 500 ns
     - 191
     - 247
     - 174
     - ss_cold, 0.8 V range
     - extracted
     - C
   * - refn_settle
     - 500 ns
     - 207
     - 229
     - 205
     - ss_cold, 0.4 V range
     - extracted
     - C
   * - idd: every output sampled
     - 150 uA
     - 112.0 uA
     -
     -
     - tt
     - extracted
     - C
   * - startup: VREF within 0.5% after a 1 us or 100 us ramp
     - 200 us
     - 62.7 us
     - 74.2 us
     - 53.6 us
     - ss_cold, 1 us
     - extracted
     - C
   * - npn_vce: largest VCE of any npn13G2
     - 1.5 V
     - 0.97 V
     - 1.06 V
     - 0.75 V
     - ss_cold, 1 us
     - extracted
     - C
   * - pm_core
     - 45 deg
     - 93.1
     - 90.1
     - 94.7
     - ss_cold
     - extracted
     - C
   * - pm_agnd
     - 45 deg
     - 90.2
     - 90.2
     - 90.3
     - ss_cold
     - extracted
     - C
   * - pm_vref
     - 45 deg
     - 62.5
     - 64.1
     - 60.3
     - ff_hot
     - extracted
     - C
   * - pm_refp, both ranges
     - 45 deg
     - 70.8
     - 73.0
     - 68.1
     - ff_hot, 0.4 V range
     - extracted
     - C
   * - pm_refn, both ranges
     - 45 deg
     - 59.0
     - 59.7
     - 57.2
     - ff_hot, 0.8 V range
     - extracted
     - C
   * - pm_tamp
     - 45 deg
     - 59.9
     - 58.8
     - 59.4
     - ss_cold
     - extracted
     - C
   * - model_vref: largest model minus macro VREF, -40 C to 125 C
     - 1.5 mV
     - 0.32
     - 0.33
     - 0.28
     - ss_cold
     - model and extracted
     - C
   * - tout_nonlin (stretch): TOUT after a line through -40 C and 125 C
     - 0.5 C
     - 1.69
     - 1.77
     - 1.63
     - ss_cold (missed)
     - model
     - C
   * - powerup (the project's row): VREF from -0.1 V against 0 V
     - 0.5 mV
     - 0.0017
     - 0.0075
     - 0.0002
     - ss_cold
     - extracted
     - C
   * - startup_margin (the project's row): operating VBG less the trip, 2.97 V / 3.63 V
     - 200 mV
     - 455.8 / 417.4
     - 311.2 / 274.6
     - 683.4 / 643.5
     - ss_cold, 3.63 V
     - extracted
     - C
   * - startup_ends (the project's row): startup after a 1 us ramp, 2.97 V / 3.63 V
     - 200 us
     - 67.1 / 59.0
     - 74.2 / 64.3
     - 60.0 / 53.6
     - ss_cold, 2.97 V
     - extracted
     - C

The README gives the landed design's schematic figures (run R) beside these.
REFP's rejection at 100 kHz reads 3 to 4 dB lower on the extracted core than on the schematic, and
VREF's noise about 6 uV higher than in run R, because the core's output source is twice as wide.

tout_nonlin misses its stretch limit. The kit's npn13G2 gives its emission coefficient a
temperature coefficient (tnf = 1.5e-4 per kelvin), so the pair's ΔVBE over VT ln 8 rises from
1.012 at -40 C to 1.042 at 125 C, VPTAT and TOUT bow upward, and the temperature amplifier carries
no curvature correction. The macro's own TOUT bows by 1.69 / 1.76 /
1.62 C in the same run (run C), within 0.01 C of the model.

Untrimmed offsets
-----------------

One sigma of each output at the corner's temperature. The model carries the kit's mismatch figures
through its gains: every npn13G2 instance draws its own emitter area (10%), MOS thresholds go as
4.5 mV um (PMOS) and 7 mV um (NMOS) over the square root of the gate area, and rppd draws its sheet
resistance, width and length. It counts the npn arrays, R1, R2, the base divider, the PMOS loads
(threshold and resistor), the core amplifier's input pair, each buffer's input pair, the V09 divider
and the REFP tree. It leaves out the mirrors and folding sources of the amplifiers.

.. list-table::
   :header-rows: 1

   * - Output (one sigma)
     - Model tt
     - Model ss_cold
     - Model ff_hot
     - Transistors, tt
   * - VREF
     - 7.58 mV
     - 5.95 mV
     - 10.07 mV
     - 8.42 mV (40 samples, run C); 9.26 mV (200 samples, run M, landed design)
   * - AGND
     - 5.66 mV
     - 4.42 mV
     - 7.53 mV
     -
   * - REFP, 0.4 / 0.8 V range
     - 7.09 / 8.39 mV
     - 5.63 / 6.67 mV
     - 9.34 / 11.05 mV
     -
   * - REFN, 0.4 / 0.8 V range
     - 4.79 / 3.62 mV
     - 3.93 / 3.04 mV
     - 6.16 / 4.55 mV
     -
   * - span, 0.4 / 0.8 V range
     - 3.08 / 5.45 mV
     - 2.65 / 4.46 mV
     - 3.79 / 7.02 mV
     -

At tt the Q1 array gives 6.98 mV of VREF's 7.58 mV, Q2 2.20 mV, the VREF refamp's pair 1.59 mV and
the core amplifier's pair 0.81 mV. The model reads 1.68 mV below the 200-sample run. To close
that, the devices it leaves out would have to add 5.3 mV in quadrature; where that comes from has
not been traced.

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
the same power-up at each temperature as the tc bench. Supply rejection combines the core block's
supply-to-V09 transfer with the REFP loop's gain from V09 and the REFP loop's own supply path; noise
adds the core block's VBG density and the follower's own at 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model tt / ss_cold / ff_hot
     - Transistors tt / ss_cold / ff_hot
     - Difference
   * - VREF, largest model minus macro over temperature
     - 0.32 / 0.33 / 0.28 mV (model_vref)
     - the macro's VREF at the tc bench's temperatures
     - model higher at every temperature and corner
   * - VREF box TC at the corner's supply
     - 6.44 / 29.66 / 17.13 ppm/C
     - 5.83 / 30.88 / 16.40 ppm/C (tc)
     - within 1.3 ppm/C
   * - REFP PSRR at 10 kHz, worse range
     - 62.5 / 60.1 / 60.6 dB
     - 62.6 / 60.2 / 60.7 dB
     - within 0.1 dB
   * - REFP PSRR at 100 kHz
     - 54.0 / 53.8 / 52.9 dB
     - 53.8 / 53.7 / 52.6 dB
     - model up to 0.3 dB higher
   * - REFP PSRR at 1 MHz
     - 47.0 / 46.0 / 48.8 dB
     - 45.0 / 44.5 / 46.0 dB
     - model 1.5 to 2.8 dB higher
   * - VREF noise, 1 Hz to 1 MHz at 125 C
     - 140.8 / 141.8 / 140.2 uV
     - 141.1 / 143.4 / 139.1 uV
     - within 1.7 uV
   * - VREF sigma at tt
     - 7.58 mV
     - 8.42 mV (40 samples, run C); 9.26 mV (200 samples, run M, landed design)
     - model low, see above
   * - TOUT nonlinearity
     - 1.69 / 1.77 / 1.63 C
     - 1.69 / 1.76 / 1.62 C
     - within 0.01 C

Every figure of this table is from run C: the model from its block runs at the corner, the
transistors from the macro with the extracted core. Of VREF's noise at 125 C, the core gives 87 uV
and the VREF follower 111 uV at tt (model). At 1 MHz the model's rejection is 1.5 dB to 2.8 dB
higher than the macro's. Its block runs take ideal
bias currents and an ideal supply, where the macro has the bias block, the board path and the wire
loads; which of these makes the difference was not run.

On the landed design a change of 1e-12 S to 1e-13 S in gmin moved model_vref at tt from 0.189 mV
to 0.201 mV and the macro's VREF by at most 38 uV, and reltol 1e-5 left it at 0.189 mV (``signoff
sim`` of the model bench at tt with each setting, 2026-12-25). On this cut's extracted macro at tt,
gmin 1e-13 S moves VREF by 37 uV and reltol 1e-5 by less than 1 uV, and leaves REFP's rejection at
10 kHz and the start-up margin unchanged within 0.01 dB and 0.05 mV.

Start-up
--------

The start-up pulls sense2 down through an NMOS injector whenever the core carries little current.
A quarter copy of load1 sinks the current of a weak PMOS chain at the injector's gate, so the
injector is off once Q1's collector current is a fraction of its operating value, whatever VDD. The
trip lies 274.6 mV below the operating VBG at ss_cold and 3.63 V, the nearest of the six corner and
supply points, and at 36% of the operating current (startup_margin, run C). In run T every one of
the 20 samples at ss, 3.63 V, -40 C with best-case npn13G2 and worst-case rppd holds VREF still
(0 mV peak to peak over the last 150 us of a 400 us power-up, against 0.1 mV). From 0 V and a 1 us
ramp, VREF is within 0.5% after 74.2 us at worst (ss_cold, 2.97 V, run C).

Run S, on the landed design with its former start-up: VREF within 0.5% of its final value, counted
from the end of the supply ramp, and the largest npn13G2 VCE. It has not been repeated on this cut.

.. list-table::
   :header-rows: 1

   * - Ramp
     - tt
     - ss_cold
     - ff_hot
   * - 1 us
     - 49.8 us, 0.97 V
     - 68.5 us, 1.06 V
     - 44.1 us, 0.79 V
   * - 10 us
     - 47.7 us, 0.97 V
     - 67.6 us, 1.06 V
     - 41.8 us, 0.79 V
   * - 100 us
     - 20.6 us, 0.86 V
     - 49.1 us, 0.98 V
     - 9.2 us, 0.69 V
   * - 1 ms
     - 0 us, 0.82 V
     - 0 us, 0.91 V
     - 0 us, 0.69 V

With a 1 ms ramp VREF is within 0.5% of its final value before the ramp ends, once VDD passes
2.14 V at tt, 2.63 V at ss_cold and 2.12 V at ff_hot.

Curves
------

Every plot is drawn by ``make plots`` from the folder of run C, and names that run.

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

.. figure:: plots/settle.png

   REFP and REFN after the last sampling kick, both ranges (extracted, settle bench).

.. figure:: plots/tout.png

   TOUT against temperature and its residual after a line through -40 C and 125 C (model).

.. figure:: plots/main.png

   The whole macro at tt: power-up, supply ripple, sampled loads and the RANGE change at 130 us
   (extracted, main bench).

.. figure:: plots/core_layout.png

   The drawn core (layout/core.py).

Notes
-----

VREF noise is an estimate from .noise at the operating point, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The supply current is the average over the last
8 us of a transient with every output sampled. The macro's benches simulate the core's extraction,
and the core's own sign-off (signoff/core.toml, run C) reads core_vbg 1189.4 to 1200.5 mV over
the three corners.
