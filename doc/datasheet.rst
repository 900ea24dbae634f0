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
parameters come from block simulations at the same corner. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Date and netlists
   * - R
     - ``signoff run signoff/paitra.toml --release``
     - 2026-12-25, commit adab94d, schematic and model
   * - X
     - ``make extracted-rows`` (tc and psrr with the extracted core), made before the class-AB
       temperature amplifier; the core and the REFP path have not changed since
     - 2026-12-25, extracted core
   * - XM
     - ``signoff sim build/extracted.toml model`` at the three corners (the model bench of
       ``make extracted-rows``)
     - 2026-12-25, commit d3c3d01, extracted core
   * - M
     - ``make mismatch-200`` (dc bench, 200 samples at tt, seed 1)
     - 2026-12-25, schematic
   * - S
     - ``make startup-sweep`` (ramps of 1 us, 10 us, 100 us and 1 ms)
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
five cycles in each range of the main bench (schematic, run R).

.. list-table::
   :header-rows: 1

   * - Output
     - Nominal
     - tt
     - ss_cold
     - ff_hot
   * - VREF (0.4 V / 0.8 V range)
     - 1.200 V
     - 1.1959 / 1.1956 V
     - 1.2049 / 1.2009 V
     - 1.1884 / 1.1883 V
   * - AGND
     - 0.900 V
     - 0.8935 / 0.8943 V
     - 0.8934 / 0.8959 V
     - 0.8903 / 0.8904 V
   * - REFP
     - 1.100 / 1.300 V
     - 1.0943 / 1.2942 V
     - 1.0977 / 1.3008 V
     - 1.0881 / 1.2859 V
   * - REFN
     - 0.700 / 0.500 V
     - 0.6958 / 0.4973 V
     - 0.6983 / 0.5002 V
     - 0.6914 / 0.4935 V
   * - TOUT
     - 0.950 / 0.738 / 1.260 V
     - 0.9455 / 0.9450 V
     - 0.7339 / 0.7267 V
     - 1.2778 / 1.2778 V

At ss_cold the 0.4 V range is read 75 us to 80 us after power-up, still on the tail of the core's
start-up, which is why VREF reads 4 mV higher there than in the 0.8 V range (signoff/pending,
main_ss_cold_window).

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
     - 0.72% (AGND)
     -
     -
     - tt
     - schematic
     - R
   * - main: the same at every corner
     - 3%
     - 0.72%
     - 1.53% (TOUT)
     - 1.40% (TOUT)
     - ss_cold
     - schematic
     - R
   * - vref_tc: box method, -40 C to 125 C, 2.97 V to 3.63 V
     - 60 ppm/C
     - 6.6
     - 30.1
     - 17.6
     - ss_cold, 3.63 V
     - schematic
     - R
   * - vref_tc with the extracted core
     - 60 ppm/C
     - 6.1
     - 30.9
     - 16.9
     - ss_cold
     - extracted
     - X
   * - vref_sigma: 40 samples at tt
     - 10 mV
     - 8.68 mV
     -
     -
     -
     - schematic
     - R
   * - refp_psrr_10k, both ranges
     - 40 dB min
     - 62.3
     - 60.1
     - 60.0
     - ff_hot, 0.8 V
     - schematic
     - R
   * - refp_psrr_100k
     - 26 dB min
     - 57.6
     - 56.9
     - 56.7
     - ff_hot, 0.8 V
     - schematic
     - R
   * - refp_psrr_1m (stretch)
     - 20 dB min
     - 45.5
     - 44.8
     - 46.8
     - ss_cold, 0.8 V
     - schematic
     - R
   * - vref_noise: 1 Hz to 1 MHz at 125 C, estimate from .noise
     - 150 uV
     - 135.1
     - 137.6
     - 133.0
     - ss_cold
     - schematic
     - R
   * - refp_settle: to span/2048 after the 2 pF kick
     - 500 ns
     - 188
     - 221
     - 174
     - ss_cold, 0.8 V
     - schematic
     - R
   * - refn_settle
     - 500 ns
     - 206
     - 221
     - 203
     - ss_cold, 0.4 V
     - schematic
     - R
   * - idd: every output sampled
     - 150 uA
     - 108.6 uA
     -
     -
     - tt, 0.4 V
     - schematic
     - R
   * - startup: VREF within 0.5% after a 1 us or 100 us ramp
     - 200 us
     - 49.8
     - 68.5
     - 44.1
     - ss_cold, 1 us
     - schematic
     - R
   * - npn_vce: largest VCE of any npn13G2
     - 1.5 V
     - 0.97
     - 1.06
     - 0.79
     - ss_cold, 1 us
     - schematic
     - R
   * - pm_core
     - 45 deg min
     - 84.0
     - 72.4
     - 88.9
     - ss_cold
     - schematic
     - R
   * - pm_agnd
     - 45 deg min
     - 90.2
     - 90.2
     - 90.3
     - ss_cold
     - schematic
     - R
   * - pm_vref
     - 45 deg min
     - 62.6
     - 64.2
     - 60.4
     - ff_hot
     - schematic
     - R
   * - pm_refp, both ranges
     - 45 deg min
     - 70.9
     - 73.0
     - 68.2
     - ff_hot, 0.4 V
     - schematic
     - R
   * - pm_refn, both ranges
     - 45 deg min
     - 59.1
     - 59.8
     - 57.2
     - ff_hot, 0.8 V
     - schematic
     - R
   * - pm_tamp
     - 45 deg min
     - 60.0
     - 58.9
     - 59.5
     - ss_cold
     - schematic
     - R
   * - model_vref: largest model minus macro VREF, -40 C to 125 C
     - 1.5 mV
     - 0.19
     - 0.15
     - 0.27
     - ff_hot
     - model and schematic
     - R
   * - model_vref against the extracted core
     - 1.5 mV
     - 0.11 (see below)
     - 0.11
     - 0.15
     - ff_hot
     - model and extracted
     - XM
   * - refp_psrr_10k / 100k / 1m with the extracted core
     - 40 / 26 / 20 dB min
     - no operating point
     - 55.5 / 50.7 / 44.5
     - no operating point
     - ss_cold
     - extracted
     - X
   * - tout_nonlin (stretch): TOUT after a line through -40 C and 125 C
     - 0.5 C
     - 1.69
     - 1.77
     - 1.63
     - ss_cold
     - model
     - R
   * - powerup (the project's row): VREF from -0.1 V against 0 V
     - 0.5 mV
     - 0.0003
     - 0.0035
     - 0.0001
     - ss_cold
     - schematic
     - R

With the extracted core the model bench stopped at tt in its core block's AC run, where ngspice
found no operating point and fell back to a transient one, as the psrr bench does with the extracted
core at tt and ff_hot. The 0.11 mV at tt is computed by paitra.model_bench from the block and macro
files that the same run had written before it stopped; at ss_cold and ff_hot the bench completed.

tout_nonlin misses its stretch limit. The kit's npn13G2 gives its emission coefficient a
temperature coefficient (tnf = 1.5e-4 per kelvin), so the pair's ΔVBE over VT ln 8 rises from
1.012 at -40 C to 1.042 at 125 C, VPTAT and TOUT bow upward, and the temperature amplifier carries
no curvature correction. The macro's own TOUT bows by 1.69 / 1.76 /
1.62 C in the same run, within 0.01 C of the model.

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
     - 8.68 mV (40 samples, run R); 9.26 mV (200 samples, run M)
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
     - 0.19 / 0.15 / 0.27 mV (model_vref)
     - the macro's VREF at the tc bench's 12 temperatures
     - model higher at every temperature and corner
   * - VREF box TC at the corner's supply
     - 6.43 / 29.68 / 17.12 ppm/C
     - 6.44 / 29.83 / 17.22 ppm/C (tc, run R)
     - within 0.15 ppm/C
   * - REFP PSRR at 10 kHz, worse range
     - 62.3 / 60.0 / 60.0 dB
     - 62.3 / 60.1 / 60.0 dB
     - within 0.1 dB
   * - REFP PSRR at 100 kHz
     - 57.8 / 57.0 / 57.0 dB
     - 57.6 / 56.9 / 56.7 dB
     - model up to 0.3 dB higher
   * - REFP PSRR at 1 MHz
     - 47.2 / 46.1 / 49.0 dB
     - 45.5 / 44.8 / 46.8 dB
     - model 1.3 to 2.3 dB higher
   * - VREF noise, 1 Hz to 1 MHz at 125 C
     - 134.8 / 135.9 / 134.2 uV
     - 135.1 / 137.6 / 133.0 uV
     - within 1.7 uV
   * - VREF sigma at tt
     - 7.58 mV
     - 8.68 mV (40 samples), 9.26 mV (200)
     - model low, see above
   * - TOUT nonlinearity
     - 1.69 / 1.77 / 1.63 C
     - 1.69 / 1.76 / 1.62 C
     - within 0.01 C

Of VREF's noise at 125 C, the core gives 77 uV and the VREF follower 111 uV at tt (model). At
1 MHz the model's rejection is 1.3 dB to 2.3 dB higher than the macro's. Its block runs take ideal
bias currents and an ideal supply, where the macro has the bias block, the board path and the wire
loads; which of these makes the difference was not run.

A change of 1e-12 S to 1e-13 S in gmin moves model_vref at tt from 0.189 mV to 0.201 mV and the
macro's VREF by at most 38 uV; reltol 1e-5 leaves it at 0.189 mV (``signoff sim`` of the model
bench at tt with each setting, 2026-12-25).

Start-up
--------

Run S: VREF within 0.5% of its final value, counted from the end of the supply ramp, and the largest
npn13G2 VCE.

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

Every plot is drawn by ``make plots`` from the folder of run R, and names that run.

.. figure:: plots/vref_tc.png

   VREF against temperature at the three corners and three supplies (schematic, tc bench).

.. figure:: plots/vref_model.png

   VREF of the macro and of the model against temperature, and their difference (model and
   schematic, model bench).

.. figure:: plots/refp_psrr.png

   REFP supply rejection against frequency, both ranges, with the model's curve (schematic, psrr
   bench; model, model bench).

.. figure:: plots/vref_noise.png

   VREF output noise density at 125 C, with the model's (schematic, noise bench; model, model bench).

.. figure:: plots/settle.png

   REFP and REFN after the last sampling kick, both ranges (schematic, settle bench).

.. figure:: plots/tout.png

   TOUT against temperature and its residual after a line through -40 C and 125 C (model).

.. figure:: plots/main.png

   The whole macro at tt: power-up, supply ripple, sampled loads and the RANGE change at 80 us
   (schematic, main bench).

.. figure:: plots/core_layout.png

   The drawn core (layout/core.py).

Notes
-----

VREF noise is an estimate from .noise at the operating point, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The supply current is the average over the last
8 us of a transient with every output sampled. The macro's benches simulate the core's schematic;
the extracted core enters only the runs marked X and the core's own sign-off (signoff/core.toml),
where core_vbg reads 1196.0 / 1200.3 / 1189.2 mV at tt / ss_cold / ff_hot.
