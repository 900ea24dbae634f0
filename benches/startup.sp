* startup: supply ramp over tramp with the sampling clock held, VREF settling and npn13G2 VCE
.include ../cells/paitra.spice
.include fixtures.spice
.param tramp=1u

VSUPPLY supply_src 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

* clock held: switches open, capacitors discharged
XI1 0 phi1_gate_b supply_src 0 hv_inverter
XI2 phi1_gate_b phi1_gate supply_src 0 hv_inverter
XD2 supply_src phi2_gate supply_src 0 logic_driver
VRANGE range_ideal 0 0
XRANGE range_ideal range supply_src 0 logic_driver
XLOADS vref agnd refp refn tout phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_outputs

XDUT vdd_pin 0 range vref agnd refp refn tout paitra

.tran 1n {tramp+101u} 0 50n
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.xcore.collector1) v(xdut.xcore.collector2) v(xdut.vptat) v(xdut.xcore.emitter2)
run
let vce_q1 = v(xdut.xcore.collector1) - v(xdut.vptat)
let vce_q2 = v(xdut.xcore.collector2) - v(xdut.xcore.emitter2)
wrdata startup.dat v(vref) vce_q1 vce_q2
.endc
.end
