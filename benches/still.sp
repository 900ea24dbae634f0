* still: the macro after a power-up from 0 V, clocks held, 400 us; VREF and VBG must sit still
* A start-up that turns back on near the operating point makes the core oscillate at tens of kHz,
* so the last 150 us are watched for any movement.
.include ../cells/paitra.spice
.include fixtures.spice

VSUPPLY supply_src 0 PWL(0 0 1u 0 21u {vdd})
.include held_macro.spice

.control
save v(vref) v(xdut.vbg) v(tout)
tran 1n 400u 0 200n
meas tran vref_high max v(vref) from=250u to=400u
meas tran vref_low min v(vref) from=250u to=400u
meas tran vbg_high max v(xdut.vbg) from=250u to=400u
meas tran vbg_low min v(xdut.vbg) from=250u to=400u
meas tran tout_high max v(tout) from=250u to=400u
meas tran tout_low min v(tout) from=250u to=400u
let vref_pp_mv = (vref_high - vref_low) * 1000
let vbg_pp_mv = (vbg_high - vbg_low) * 1000
let tout_pp_mv = (tout_high - tout_low) * 1000
let vref_mv = vref_high * 1000
echo "vref_pp_mv = $&vref_pp_mv"
echo "vbg_pp_mv = $&vbg_pp_mv"
echo "tout_pp_mv = $&tout_pp_mv"
echo "vref_mv = $&vref_mv"
.endc
.end
