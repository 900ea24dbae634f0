* sampled: the macro from its operating point with every output sampled at 1 MHz, for settling and supply current
* The start-up is the startup bench's concern, so this one begins at the operating point and
* samples for 12 us. Sampling has reached its periodic state well before the last kick.
.include ../cells/paitra.spice
.include fixtures.spice
.include nodeset.spice
.param rng=1

VSUPPLY supply_src 0 dc {vdd}
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

XCLOCKS phi1_gate phi1_gate_b phi2_gate supply_src 0 sampling_clocks start=0
VRANGE range_ideal 0 dc {rng*vdd}
XRANGE range_ideal range supply_src 0 logic_driver
XLOADS vref agnd refp refn tout phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_outputs

XDUT vdd_pin 0 range vref agnd refp refn tout paitra

.control
set wr_singlescale
set wr_vecnames
save v(phi1_gate) v(phi1_gate_b) v(refp) v(refn) v(xdut.vbg) i(vsense)
tran 1n 12u 0 20n
wrdata sampled.dat v(phi1_gate) v(phi1_gate_b) v(refp) v(refn) v(xdut.vbg) i(vsense)

* supply current through the last full kick, which starts as phase 1 closes at 10.02 us
meas tran kick_peak max i(vsense) from=10.02u to=11.02u
meas tran kick_avg avg i(vsense) from=10.02u to=11.02u
let kick_peak_ua = kick_peak * 1e6
let kick_avg_ua = kick_avg * 1e6
echo "kick_peak_ua = $&kick_peak_ua"
echo "kick_avg_ua = $&kick_avg_ua"
.endc
.end
