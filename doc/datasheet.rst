Paitra datasheet
================

Paitra is a bandgap reference macro in IHP SG13G2 for the analog front end of a three-axis
capacitive accelerometer. From one 3.3 V supply it delivers VREF (1.20 V), AGND (0.90 V), REFP and
REFN with a 0.4 V or 0.8 V span around AGND, and a PTAT temperature output TOUT. There is no trim,
and every offset below is untrimmed.

Every figure on this page comes from the schematic (every block at transistor level, with the
estimated wire loads, no layout yet), from the run named under each table. No figure comes from the
error model or an extracted layout yet.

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

CHARACTERISTICS_TABLE

Curves
------

.. figure:: plots/vref_tc.png

   VREF against temperature at the three corners and three supplies (schematic, tc bench, PLOT_RUN).

.. figure:: plots/refp_psrr.png

   REFP supply rejection against frequency, both ranges (schematic, psrr bench, PLOT_RUN).

.. figure:: plots/main.png

   The whole macro at tt: power-up, supply ripple, sampled loads and the RANGE change at 80 us
   (schematic, main bench, PLOT_RUN).

Notes
-----

VREF noise is an estimate from .noise at the operating point, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The supply current is the average over the last
8 us of a transient with every output sampled. The class-A output stages draw a constant current,
so the sampled loads do not raise it.
