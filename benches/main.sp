* main: whole macro from its operating point, supply ripple, sampled outputs, RANGE change at 7 us
* The power-up is judged by the startup and powerup benches, so main starts at the operating point
* and keeps only its two windows: the 0.4 V range up to 7 us, the 0.8 V range up to 17 us.
.include ../cells/paitra.spice
.include fixtures.spice
.include ripple.spice
.include nodeset.spice
.param rng=0

* shared rail: DSP ripple, board path
VSUPPLY supply_dc 0 dc {vdd}
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

* converter side: clocks, RANGE, sampling capacitors
XCLOCKS phi1_gate phi1_gate_b phi2_gate supply_src 0 sampling_clocks
VRANGE range_ideal 0 PWL(0 0 7u 0 7.01u {vdd})
XRANGE range_ideal range supply_src 0 logic_driver
XLOADS vref agnd refp refn tout phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_outputs

XDUT vdd_pin 0 range vref agnd refp refn tout paitra

.control
set wr_singlescale
set wr_vecnames
save v(phi1_gate) v(phi1_gate_b) v(vref) v(agnd) v(refp) v(refn) v(tout) v(xdut.vbg) i(vsense)
tran 2n 17u 0 10n
wrdata main.dat v(phi1_gate) v(phi1_gate_b) v(vref) v(agnd) v(refp) v(refn) v(tout) v(xdut.vbg) i(vsense)
.endc
.end
