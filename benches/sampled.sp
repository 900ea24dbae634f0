* sampled: the macro with every output sampled at 1 MHz, for settling and supply current
* The supply ramps up with the clocks held, and sampling starts at 100 us, after the slowest
* start-up (73 us at ss_cold). The operating point at zero supply always converges, where the
* powered one stopped Newton at some corners and ranges.
.include ../cells/paitra.spice
.include fixtures.spice
.param rng=1

VSUPPLY supply_src 0 PWL(0 0 2u {vdd})
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

XCLOCKS phi1_gate phi1_gate_b phi2_gate supply_src 0 sampling_clocks start=100u
VRANGE range_ideal 0 dc {rng*vdd}
XRANGE range_ideal range supply_src 0 logic_driver
XLOADS vref agnd refp refn tout phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_outputs

XDUT vdd_pin 0 range vref agnd refp refn tout paitra

.control
set wr_singlescale
set wr_vecnames
save v(phi1_gate) v(phi1_gate_b) v(refp) v(refn) i(vsense)
tran 1n 112u 0 20n
wrdata sampled.dat v(phi1_gate) v(phi1_gate_b) v(refp) v(refn) i(vsense)

* supply current through the last full kick, which starts as phase 1 closes at 110.02 us
meas tran kick_peak max i(vsense) from=110.02u to=111.02u
meas tran kick_avg avg i(vsense) from=110.02u to=111.02u
let kick_peak_ua = kick_peak * 1e6
let kick_avg_ua = kick_avg * 1e6
echo "kick_peak_ua = $&kick_peak_ua"
echo "kick_avg_ua = $&kick_avg_ua"
.endc
.end
