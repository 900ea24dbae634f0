* The macro at rest: steady supply through the board path, clocks held in the sampling phase.
* The deck places the macro as XDUT between vdd_pin and 0. A transient powers it up from 0 V.
.param rng=1

VSUPPLY supply_src 0 dc {vdd} ac 0 PWL(0 0 1u 0 2u {vdd})
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

VPHI1 phi1_ideal 0 {vdd}
VPHI2 phi2_ideal 0 0
XI1 phi1_ideal phi1_gate_b supply_src 0 hv_inverter
XI2 phi1_gate_b phi1_gate supply_src 0 hv_inverter
XD2 phi2_ideal phi2_gate supply_src 0 logic_driver
VRANGE range_ideal 0 {rng*vdd}
XRANGE range_ideal range supply_src 0 logic_driver
XLOADS vref agnd refp refn tout phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_outputs
