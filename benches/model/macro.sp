* model: the macro's VREF, VBG, VPTAT and TOUT against temperature, one power-up at each
* Run in the sign-off run folder, which holds header.spice, cells.spice and macro_top.spice.
.include header.spice
.include cells.spice
.include macro_top.spice
.include benches/fixtures.spice

* as in the tc bench: a DC sweep of temperature finds no operating point at some corners, and the
* power-ups take steps of at most 300 ns
VSUPPLY supply_src 0 PWL(0 0 1u 0 21u {vdd})
.include benches/held_macro.spice

.control
save v(vref) v(tout) v(xdut.vbg) v(xdut.xblocks.vptat)
* echo prints six digits, so VREF and VBG go out as microvolts from 1.2 V
echo "temperature vref_uv vbg_uv vptat tout" > macro.dat
foreach temperature -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$temperature
  tran 1n 180u 0 300n
  meas tran vref find v(vref) at=180u
  meas tran vbg find v(xdut.vbg) at=180u
  meas tran vptat find v(xdut.xblocks.vptat) at=180u
  meas tran tout find v(tout) at=180u
  let vref_uv = (vref - 1.2) * 1e6
  let vbg_uv = (vbg - 1.2) * 1e6
  echo "$temperature $&vref_uv $&vbg_uv $&vptat $&tout" >> macro.dat
  destroy all
end
.endc
.end
