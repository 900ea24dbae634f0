* tc: VREF against temperature, one power-up transient at each temperature
* A DC sweep of temperature needs an operating point at its first temperature, and ngspice found
* none there at some corners and supplies, and a DC ramp of the supply stopped at 0.5 V at tt,
* -40 C, in the npn13G2 model. A power-up from zero supply always converges.
.include ../cells/paitra.spice
.include fixtures.spice

* The supply ramps in 20 us. With a 1 us ramp the npn13G2 temperature limiter took NaN at ff,
* 2.97 V, -10 C and stopped the run, and a 50 ns step only moved the failure to tt at 125 C.
* Keep the step limit at 300 ns: a 1 us limit let steps of 0.5 us into the ramp, which stopped
* the npn13G2 with timestep too small at tt 3.3 V and ff_hot 2.97 V. 300 ns read the same VREF
* as 100 ns at every temperature at tt, 3.3 V, and each corner's TC within 0.1 ppm/C, in about
* two thirds of the time.
VSUPPLY supply_src 0 PWL(0 0 1u 0 21u {vdd})
.include held_macro.spice

* 115 C is added to the 15 C grid: VREF has its minimum between 105 C and 115 C at tt and ff_hot,
* and 110 C alone read it 40 uV high at ff_hot.
.control
save v(vref) v(xdut.vbg) i(vsense)
echo "temperature vref vref_early vbg_v supply_ua" > tc.dat
foreach temperature -40 -25 -10 5 20 35 50 65 80 95 110 115 125
  option temp=$temperature
  tran 1n 180u 0 300n
  meas tran vref_early find v(vref) at=170u
  meas tran vref_late find v(vref) at=180u
  meas tran vbg_late find v(xdut.vbg) at=180u
  meas tran supply_late find i(vsense) at=180u
  let supply_ua = supply_late * 1e6
  echo "$temperature $&vref_late $&vref_early $&vbg_late $&supply_ua" >> tc.dat
  destroy all
end
.endc
.end
