* main: whole macro from power-up, supply ripple, sampled outputs, RANGE change at 130 us
.include ../cells/paitra.spice
.include fixtures.spice
.include ripple.spice

* shared rail: ramp, DSP ripple, board path
VSUPPLY supply_dc 0 PWL(0 0 2u {vdd})
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

* converter side: clocks, RANGE, sampling capacitors
XCLOCKS phi1_gate phi1_gate_b phi2_gate supply_src 0 sampling_clocks
VRANGE range_ideal 0 PWL(0 0 130u 0 130.01u {vdd})
XRANGE range_ideal range supply_src 0 logic_driver
XLOADS vref agnd refp refn tout phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_outputs

XDUT vdd_pin 0 range vref agnd refp refn tout paitra

.control
set wr_singlescale
set wr_vecnames
save v(phi1_gate) v(phi1_gate_b) v(vref) v(agnd) v(refp) v(refn) v(tout)
tran 2n 145u 0 10n
wrdata main.dat v(phi1_gate) v(phi1_gate_b) v(vref) v(agnd) v(refp) v(refn) v(tout)
.endc
.end
