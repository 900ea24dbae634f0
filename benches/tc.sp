* tc: VREF against temperature, one power-up transient at each temperature
* A DC sweep of temperature needs an operating point at its first temperature, and ngspice found
* none there at some corners and supplies. A power-up from zero supply always converges.
.include ../cells/paitra.spice
.include fixtures.spice

VSUPPLY supply_src 0 PWL(0 0 1u 0 2u {vdd})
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

.control
save v(vref)
echo "temperature vref vref_early" > tc.dat
foreach temperature -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$temperature
  tran 1n 180u 0 100n
  meas tran vref_early find v(vref) at=170u
  meas tran vref_late find v(vref) at=180u
  echo "$temperature $&vref_late $&vref_early" >> tc.dat
  destroy all
end
.endc
.end
