Paitra datasheet
================

Paitra is a bandgap reference macro in IHP SG13G2 for the analog front end of a three-axis
capacitive accelerometer. From one 3.3 V supply it delivers VREF (1.20 V), AGND (0.90 V), REFP and
REFN with a 0.4 V or 0.8 V span around AGND, and a PTAT temperature output TOUT. There is no trim,
and every offset below is untrimmed.

Every figure on this page comes from the schematic (every block at transistor level, with the
estimated wire loads, no layout yet), from the run named under each table. No figure comes from the
error model or an extracted layout yet.

Note that the tables and plots below are those of the first cut (class-A reference buffers,
simulated with gmin = 1e-10 S) and have not been redrawn for the class-AB buffers and the default
gmin. The README's results table holds the current figures; this page is rebuilt with the error
model.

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
     - 0 selects the 0.4 V span, 1 the 0.8 V span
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
     - 1.10 V or 1.30 V
     - 2 pF sampled at 1 MHz
   * - REFN
     - output
     - 0.70 V or 0.50 V
     - 2 pF sampled at 1 MHz
   * - TOUT
     - output
     - 3.165 mV/K x T (0.950 V at 27 C)
     - 2 pF sampled at 1 MHz

Operating conditions
--------------------

The corners are tt (3.3 V, 27 C, typical devices and passives), ss_cold (2.97 V, -40 C, slow MOS,
worst-case rppd, cmim and npn13G2) and ff_hot (3.63 V, 125 C, fast MOS, best-case passives and
npn13G2). Rows that name a temperature or a supply are run there at each corner.

Characteristics
---------------

Schematic figures from ``signoff run signoff/paitra.toml`` of 2026-12-25, at the three corners.
Where a row runs at several points (supplies, ranges, ramps), the worst one is given.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - VREF
     - sampled, read at the switch opening, 0.4 V / 0.8 V range
     - 1.2010 / 1.2006 V
     - 1.2302 / 1.2265 V
     - 1.1927 / 1.1927 V
     -
   * - AGND
     - as above
     - 0.8966 / 0.8974 V
     - 0.8971 / 0.8996 V
     - 0.8929 / 0.8930 V
     -
   * - REFP
     - as above
     - 1.0991 / 1.2999 V
     - 1.1026 / 1.3064 V
     - 1.0927 / 1.2916 V
     -
   * - REFN
     - as above
     - 0.6996 / 0.5002 V
     - 0.7024 / 0.5026 V
     - 0.6955 / 0.4969 V
     -
   * - TOUT
     - as above (nominal 0.950, 0.738 and 1.260 V)
     - 0.9444 / 0.9438 V
     - 0.7488 / 0.7402 V
     - 1.2736 / 1.2735 V
     -
   * - Largest output error, whole macro
     - main bench
     - 0.65%
     - 2.52%
     - 1.07%
     - 1% at tt, 3%
   * - VREF temperature coefficient
     - box method, -40 C to 125 C, 2.97 V to 3.63 V
     - 7.4 ppm/C
     - 27.8 ppm/C
     - 18.4 ppm/C
     - 60 ppm/C
   * - VREF sigma, untrimmed
     - 40 fixed-seed mismatch samples
     - 7.66 mV
     -
     -
     - 10 mV
   * - REFP PSRR
     - 10 kHz, worse range
     - 67.1 dB
     - 62.1 dB
     - 68.8 dB
     - 40 dB
   * - REFP PSRR
     - 100 kHz, worse range
     - 56.2 dB
     - 54.9 dB
     - 56.9 dB
     - 26 dB
   * - REFP PSRR
     - 1 MHz, worse range
     - 42.9 dB
     - 42.5 dB
     - 43.4 dB
     - 20 dB (stretch)
   * - VREF noise
     - 1 Hz to 1 MHz at 125 C, estimate from .noise
     - 103.7 uV
     - 104.6 uV
     - 103.4 uV
     - 150 uV
   * - REFP settling to span/2048
     - 2 pF kick, worse range
     - 396 ns
     - 468 ns
     - 294 ns
     - 500 ns
   * - REFN settling to span/2048
     - 2 pF kick, worse range
     - 363 ns
     - not settled (0.4 V range)
     - 329 ns
     - 500 ns
   * - Supply current
     - every output sampled
     - 133.7 uA
     - 93.6 uA
     - 198.6 uA
     - 150 uA at tt
   * - Start-up
     - VREF within 0.5% after a 1 us or 100 us ramp, worse one
     - 49.9 us
     - 73.2 us
     - 44.1 us
     - 200 us
   * - Largest npn13G2 VCE
     - through start-up and after
     - 0.97 V
     - 1.06 V
     - 0.79 V
     - 1.5 V
   * - Phase margin, core / AGND / VREF
     - Tian's method, real loads
     - 84 / 90 / 65 deg
     - 72 / 90 / 64 deg
     - 89 / 90 / 64 deg
     - 45 deg
   * - Phase margin, REFP / REFN / TOUT
     - worse range
     - 67 / 64 / 72 deg
     - 66 / 63 / 71 deg
     - 67 / 63 / 72 deg
     - 45 deg

The supply current at ss_cold and ff_hot comes from ``signoff sim signoff/paitra.toml tc settle idd
--corner tt,ss_cold,ff_hot`` of 2026-12-24 on the same netlists, because the sign-off run holds the
supply current at tt alone.

Curves
------

.. figure:: plots/vref_tc.png

   VREF against temperature at the three corners and three supplies (schematic, tc bench, signoff run of 2026-12-25).

.. figure:: plots/refp_psrr.png

   REFP supply rejection against frequency, both ranges (schematic, psrr bench, signoff run of 2026-12-25).

.. figure:: plots/main.png

   The whole macro at tt: power-up, supply ripple, sampled loads and the RANGE change at 80 us
   (schematic, main bench, signoff run of 2026-12-25).

Notes
-----

VREF noise is an estimate from .noise at the operating point, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The supply current is the average over the last
8 us of a transient with every output sampled. The class-A output stages draw a constant current,
so the sampled loads do not raise it.
