* tc: VREF against temperature, one power-up transient at each temperature
* A DC sweep of temperature needs an operating point at its first temperature, and ngspice found
* none there at some corners and supplies. A power-up from zero supply always converges.
.include ../cells/paitra.spice
.include fixtures.spice

* The supply ramps in 20 us. With a 1 us ramp the npn13G2 temperature limiter took NaN at ff,
* 2.97 V, -10 C and stopped the run, and a 50 ns step only moved the failure to tt at 125 C.
VSUPPLY supply_src 0 PWL(0 0 1u 0 21u {vdd})
.include held_macro.spice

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
