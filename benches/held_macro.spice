* The macro powered from supply_src through the board path, sampling clock held: switches open,
* capacitors discharged, RANGE low unless the run sets rng. The deck drives supply_src.
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

XI1 0 phi1_gate_b supply_src 0 hv_inverter
XI2 phi1_gate_b phi1_gate supply_src 0 hv_inverter
XD2 supply_src phi2_gate supply_src 0 logic_driver
.param rng=0
VRANGE range_ideal 0 {rng*vdd}
XRANGE range_ideal range supply_src 0 logic_driver
XLOADS vref agnd refp refn tout phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_outputs

XDUT vdd_pin 0 range vref agnd refp refn tout paitra
