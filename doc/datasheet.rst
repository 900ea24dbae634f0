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
   * - E
     - ``signoff run signoff/paitra.toml`` in the CI run on a clean clone
     - 2026-12-26, commit cd10ecc, extracted core, and the model
   * - D
     - the same on the circuit before the temperature amplifier's leakage replica was taken out
     - 2026-12-26, commit abf6186, extracted core, and the model
   * - O
     - ``make output-sigma`` (dc bench, 40 samples at tt in both ranges, seed 1)
     - 2026-12-26, extracted core, the circuit of run D
   * - M2
     - ``make mismatch-200`` (dc bench, 200 samples at tt, seed 1)
     - 2026-12-26, extracted core, the circuit of run D
   * - L
     - ``make load-margin`` (main with every sampled load at 4 pF)
     - 2026-12-26, extracted core, the circuit of run D
   * - C
     - ``signoff run signoff/paitra.toml`` in the CI run on a clean clone, the circuit before this
       cut's VREF follower, AGND buffer and temperature amplifier
     - 2026-12-25, commit 5d24d78, extracted core, and the model; its noise to 100 MHz is the
       noise bench of run E on commit 3e21f6b (the same circuit), 2026-12-26
   * - T
     - ``make startup-tilt`` (20 samples at ss, 3.63 V, -40 C, best-case npn13G2, worst-case rppd)
     - 2026-12-25, schematic of the same circuit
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
five cycles in each range of the main bench (extracted, run E).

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
     - 1.1904 / 1.1903 V
   * - AGND
     - 0.900 V
     - 0.8975 / 0.8975 V
     - 0.9000 / 0.9001 V
     - 0.8931 / 0.8931 V
   * - REFP
     - 1.100 / 1.300 V
     - 1.0955 / 1.2946 V
     - 1.0995 / 1.2995 V
     - 1.0887 / 1.2864 V
   * - REFN
     - 0.700 / 0.500 V
     - 0.6967 / 0.4976 V
     - 0.6996 / 0.4999 V
     - 0.6919 / 0.4940 V
   * - TOUT
     - 0.950 / 0.738 / 1.260 V
     - 0.9488 / 0.9488 V
     - 0.7489 / 0.7490 V
     - 1.2448 / 1.2448 V

Both windows now lie after the core has settled, 125 us to 130 us and 140 us to 145 us after
power-up, so the two ranges agree within 0.2 mV on VREF, AGND and TOUT at every corner.

With every sampled load at 4 pF (run L, on the circuit of run D) the largest error is 0.67% at tt
(VREF), 0.94% at ss_cold and 1.57% at ff_hot (TOUT at both). AGND reads 0.8969 / 0.8978 / 0.8930 V there, within 0.8% at
every corner; at ff_hot most of that is V09 itself, which follows VBG 0.8% low at 125 C.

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
     - 0.48% (REFN)
     -
     -
     - tt
     - extracted
     - E
   * - main: the same at every corner
     - 3%
     - 0.48%
     - 1.50% (TOUT)
     - 1.22% (TOUT)
     - ss_cold
     - extracted
     - E
   * - vref_tc: box method, -40 C to 125 C, 2.97 V to 3.63 V
     - 60 ppm/C
     - 7.2
     - 28.7
     - 18.8
     - ss_cold, 3.63 V
     - extracted
     - E
   * - vref_tc_mismatch: the same in each of 10 samples at tt, 3.3 V
     - 60 ppm/C
     - 39.8
     -
     -
     - sample 6
     - extracted
     - E
   * - vref_sigma: 40 samples at tt
     - 10 mV
     - 6.74 mV
     -
     -
     - tt
     - extracted
     - E
   * - refp_psrr_10k, both ranges
     - 40 dB
     - 61.6
     - 59.6
     - 59.8
     - ss_cold, 0.8 V
     - extracted
     - E
   * - refp_psrr_100k
     - 26 dB
     - 53.8
     - 53.7
     - 52.6
     - ff_hot, 0.8 V
     - extracted
     - E
   * - refp_psrr_1m (stretch)
     - 20 dB
     - 44.8
     - 44.3
     - 45.7
     - ss_cold, 0.8 V
     - extracted
     - E
   * - vref_noise: 1 Hz to 1 MHz at 125 C, estimate from .noise
     - 150 uV
     - 93.4 uV
     - 92.0 uV
     - 93.6 uV
     - ff_hot
     - extracted
     - E
   * - noise_wideband (the project's row): VREF, 1 Hz to 100 MHz at 125 C
     - 150 uV
     - 100.4 uV
     - 94.5 uV
     - 108.0 uV
     - ff_hot
     - extracted
     - E
   * - refp_settle: to span/2048 after the 2 pF kick
     - 500 ns
     - 197 ns
     - 247 ns
     - 172 ns
     - ss_cold, 0.8 V
     - extracted
     - E
   * - refn_settle
     - 500 ns
     - 207 ns
     - 228 ns
     - 201 ns
     - ss_cold, 0.4 V
     - extracted
     - E
   * - idd: every output sampled
     - 150 uA
     - 123.8 uA
     -
     -
     - tt, 0.4 V
     - extracted
     - E
   * - startup: VREF within 0.5% after a 1 us or 100 us ramp
     - 200 us
     - 63.7 us
     - 75.3 us
     - 54.7 us
     - ss_cold, 1 us
     - extracted
     - E
   * - npn_vce: largest VCE of any npn13G2
     - 1.5 V
     - 0.97 V
     - 1.06 V
     - 0.75 V
     - ss_cold
     - extracted
     - E
   * - pm_core
     - 45 deg
     - 92.6
     - 89.8
     - 94.2
     - ss_cold
     - extracted
     - E
   * - pm_agnd
     - 45 deg
     - 90.1
     - 90.0
     - 90.2
     - ss_cold
     - extracted
     - E
   * - pm_vref
     - 45 deg
     - 85.4
     - 84.8
     - 81.2
     - ff_hot
     - extracted
     - E
   * - pm_refp, both ranges
     - 45 deg
     - 70.8
     - 73.0
     - 68.1
     - ff_hot, 0.4 V
     - extracted
     - E
   * - pm_refn, both ranges
     - 45 deg
     - 59.0
     - 59.7
     - 57.2
     - ff_hot, 0.8 V
     - extracted
     - E
   * - pm_tamp
     - 45 deg
     - 59.4
     - 58.7
     - 58.4
     - ff_hot
     - extracted
     - E
   * - model_vref: largest model minus macro VREF, -40 C to 125 C
     - 1.5 mV
     - 0.31 mV
     - 0.31 mV
     - 0.26 mV
     - ss_cold
     - model and extracted
     - E
   * - tout_nonlin (stretch): TOUT after a line through -40 C and 125 C
     - 0.5 C
     - 0.94 C
     - 0.96 C
     - 0.94 C
     - ss_cold, missed
     - model
     - E
   * - powerup (the project's row): VREF from -0.1 V against 0 V
     - 0.5 mV
     - 0.0019
     - 0.0083
     - 0.0003
     - ss_cold
     - extracted
     - E
   * - startup_margin (the project's row): operating VBG less the trip, 2.97 V / 3.63 V
     - 200 mV
     - 454.9 / 416.8
     - 310.5 / 274.1
     - 682.4 / 642.7
     - ss_cold, 3.63 V
     - extracted
     - E
   * - startup_ends (the project's row): startup after a 1 us ramp, 2.97 V / 3.63 V
     - 200 us
     - 68.3 / 60.0
     - 75.3 / 65.3
     - 61.3 / 54.7
     - ss_cold, 2.97 V
     - extracted
     - E

The README gives the figures of the earlier circuits beside these.

tout_nonlin misses its stretch limit. The kit's npn13G2 gives its emission coefficient a
temperature coefficient (tnf = 1.5e-4 per kelvin), so the pair's ΔVBE over VT ln 8 rises from
1.012 at -40 C to 1.042 at 125 C, and above 95 C the Q2 array's substrate leakage lifts VPTAT
further. A seventh of the gain network's upper leg is rhigh, so the gain falls by about 200 ppm/K
and takes out most of the first part, which leaves 0.94 / 0.96 / 0.94 C at tt / ss_cold / ff_hot
(model, run E) against 1.69 / 1.77 / 1.63 C before; the macro's own TOUT bows by 0.94 / 0.96 / 0.95 C. A copy of the leakage on the amplifier's input
met the row (0.03 / 0.21 / 0.30 C in run D), but the macro then found no operating point in four
static benches at the sf crossing, so it was taken out (design notes).

VREF still turns up above 110 C, by 0.78 / 1.47 / 0.26 mV from 110 C to 125 C at tt / ss_cold
(2.97 V) / ff_hot (3.63 V) in the tc bench (run E), against 0.88 / 1.54 / 0.42 mV in run C. The Q2
array's 112 extra units leak about 89 pA each to the substrate at 125 C, and R1 sees that. vref_tc
at ss_cold is therefore 28.7 ppm/C, where about 20 ppm/C would be left without the upturn; the
limit is 60 ppm/C.

Noise at the sampler
--------------------

The specification bounds VREF's noise from 1 Hz to 1 MHz. The converter's sampler, a 2 pF
capacitor behind a CMOS switch, has tens of MHz of bandwidth, so the voltage it holds carries the
output's noise integrated far beyond 1 MHz: to 100 MHz is the figure that the converter sees. VREF
has a 55 pF decap and a follower whose loop crosses near 0.7 MHz, so its noise hardly grows beyond
1 MHz. AGND sits on 20 pF behind a one-stage buffer. REFP and REFN keep their fast refamps (loop at
5 MHz or more for the settling rows) and no decap, so their noise keeps growing to tens of MHz. RMS
noise at 125 C in the 0.4 V range, from the noise bench (.noise at the operating point, extracted
core, run E), beside the same bench on the circuit of run C (commit 3e21f6b):

.. list-table::
   :header-rows: 1

   * - Output, 125 C
     - 1 Hz to 1 MHz, tt / ss_cold / ff_hot
     - 1 Hz to 100 MHz, tt / ss_cold / ff_hot
     - 1 Hz to 100 MHz, circuit of run C
   * - VREF
     - 93.4 / 92.0 / 93.6 uV
     - 100.4 / 94.5 / 108.0 uV
     - 421.3 / 410.2 / 437.8 uV
   * - AGND
     - 43.7 / 43.1 / 44.6 uV
     - 48.2 / 47.1 / 49.7 uV
     - 52.8 / 52.2 / 53.9 uV
   * - REFP
     - 143.4 / 147.8 / 139.3 uV
     - 469.0 / 461.5 / 485.1 uV
     - 469.4 / 461.9 / 485.4 uV
   * - REFN
     - 139.7 / 144.7 / 135.1 uV
     - 509.1 / 488.5 / 534.4 uV
     - 509.2 / 488.7 / 534.5 uV

Only VREF's noise has a limit. The project's row noise_wideband holds VREF to the specification's
150 uV from 1 Hz to 100 MHz. REFP and REFN carry about 0.5 mV to the sampler's bandwidth, which no
row bounds; a decap there would cost the settling rows their margin.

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
core: 40 samples in each range (``make output-sigma``, run O) and 200 samples in the 0.4 V range
(``make mismatch-200``, run M2).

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
     - 9.09 / 10.76 mV
     - 8.01 / 9.47 mV
     - 10.94 / 12.93 mV
     - 10.8 / 12.7 mV
     - 8.51 mV (0.4 V)
   * - REFN, 0.4 / 0.8 V range
     - 7.56 / 6.39 mV
     - 7.04 / 6.08 mV
     - 8.49 / 6.96 mV
     - 8.49 / 7.02 mV
     - 7.00 mV (0.4 V)
   * - span, 0.4 / 0.8 V range
     - 5.90 / 8.24 mV
     - 5.69 / 7.62 mV
     - 6.30 / 9.35 mV
     - 6.49 / 9.31 mV
     - 5.52 mV (0.4 V)
   * - TOUT
     - not modelled
     -
     -
     - 16.3 mV
     - 16.3 mV

The model reads 4.4% above the 200-sample run for VREF, 3.4% for AGND and 7 to 8% for REFP, REFN
and the span. Forty samples estimate a sigma to about 11%, so the 40-sample column is the coarser
check. At tt the Q1 array gives most of VREF's spread; the MOS devices add 1.53 mV in quadrature
(gate-source run, schematic), most of it the core amplifier's mirror and input pair. REFP's and
REFN's spread is mostly their refamps' 5:7 mirror (2 um long). TOUT's 16.3 mV (about 5 K) is mostly
the temperature amplifier's own 1u/2u mirror, which no row bounds.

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
     - 0.31 / 0.31 / 0.26 mV (model_vref)
     - the macro's VREF at the tc bench's temperatures
     - within 0.3 mV
   * - VREF box TC at the corner's supply
     - 7.77 / 27.48 / 19.02 ppm/C
     - 7.20 / 28.66 / 18.74 ppm/C (tc)
     - within 1 ppm/C
   * - REFP PSRR at 10 kHz, worse range
     - 61.5 / 59.5 / 59.8 dB
     - 61.6 / 59.6 / 59.8 dB
     - within 0.1 dB
   * - REFP PSRR at 100 kHz
     - 54.1 / 53.8 / 52.9 dB
     - 53.8 / 53.7 / 52.6 dB
     - model up to 0.3 dB higher
   * - REFP PSRR at 1 MHz
     - 46.9 / 45.9 / 48.5 dB
     - 44.8 / 44.3 / 45.7 dB
     - model 1.6 to 2.9 dB higher
   * - VREF noise, 1 Hz to 1 MHz at 125 C
     - 95.1 / 92.6 / 97.1 uV
     - 93.4 / 92.0 / 93.6 uV
     - model up to 3.5 uV higher
   * - VREF sigma at tt
     - 7.51 mV
     - 7.19 mV (200 samples, run M2); 6.74 mV (40 samples, run E); 8.08 mV (40 samples, run O)
     - model 4.4% above the 200-sample run
   * - TOUT nonlinearity
     - 0.941 / 0.960 / 0.945 C
     - 0.944 / 0.962 / 0.946 C
     - within 0.003 C

Every figure of this table is from run E unless it names another: the model from its block runs at
the corner, the transistors from the macro with the extracted core. Of VREF's noise at 125 C, the
core gives 84 uV and the VREF follower 44 uV at tt (model), where the former follower gave 111 uV.
At 1 MHz the model's rejection is 1.6 dB to 2.9 dB higher than the macro's. Its block runs take
ideal bias currents and an ideal supply, where the macro has the bias block, the board path and the
wire loads; which of these makes the difference was not run.

On the landed design a change of 1e-12 S to 1e-13 S in gmin moved model_vref at tt from 0.189 mV
to 0.201 mV and the macro's VREF by at most 38 uV, and reltol 1e-5 left it at 0.189 mV (``signoff
sim`` of the model bench at tt with each setting, 2026-12-25). On this cut's extracted macro at tt,
gmin 1e-13 S moves VREF by 36 uV and reltol 1e-5 by less than 1 uV, and leaves REFP's rejection
(10 kHz, 100 kHz and 1 MHz) and VREF's noise to 1 MHz and to 100 MHz unchanged in their printed
digits (listing, psrr and noise benches, 2026-12-26).

Start-up
--------

The start-up pulls sense2 down through an NMOS injector whenever the core carries little current.
A quarter copy of load1 sinks the current of a weak PMOS chain at the injector's gate, so the
injector is off once Q1's collector current is a fraction of its operating value, whatever VDD. The
trip lies 274.1 mV below the operating VBG at ss_cold and 3.63 V, the nearest of the six corner and
supply points (startup_margin, run E), at 36% of the operating current (run C). In run T every one of
the 20 samples at ss, 3.63 V, -40 C with best-case npn13G2 and worst-case rppd holds VREF still
(0 mV peak to peak over the last 150 us of a 400 us power-up, against 0.1 mV). From 0 V and a 1 us
ramp, VREF is within 0.5% after 75.3 us at worst (ss_cold, 2.97 V, run E). Run T was made on the
circuit of run C; the core and its start-up have not changed since but for the core amplifier's
mirror.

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

Every plot is drawn by ``make plots`` from the folder of a sign-off run, and names that run. They come from run D, whose temperature amplifier still carried the leakage replica, so
the TOUT curves show that circuit (residual 0.03 to 0.30 C). The other curves are of a circuit that
differs from run E's only in the temperature amplifier.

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
and the core's own sign-off (signoff/core.toml, run E) reads core_vbg 1189.4 to 1200.5 mV over
the three corners.
