* sampled: the macro with every output sampled at 1 MHz, for settling and supply current
* It starts from the operating point, so the kicks land on settled references.
.include ../cells/paitra.spice
.include fixtures.spice
.param rng=1

VSUPPLY supply_src 0 dc {vdd}
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

XCLOCKS phi1_gate phi1_gate_b phi2_gate supply_src 0 sampling_clocks
VRANGE range_ideal 0 dc {rng*vdd}
XRANGE range_ideal range supply_src 0 logic_driver
XLOADS vref agnd refp refn tout phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_outputs

XDUT vdd_pin 0 range vref agnd refp refn tout paitra
.include nodeset.spice

.control
set wr_singlescale
set wr_vecnames
save v(phi1_gate) v(phi1_gate_b) v(refp) v(refn) i(vsense)
tran 1n 12u 0 5n
wrdata sampled.dat v(phi1_gate) v(phi1_gate_b) v(refp) v(refn) i(vsense)
.endc
.end
