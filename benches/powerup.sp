* powerup: VREF 80 us after a supply ramp from 0 V and from -0.1 V, clocks held, loads idle
* A bandgap can hold a second stable state that only some supply histories reach. Both runs are
* transients from the stated start, and alterparam keeps the same circuit and mismatch sample.
* Both start from rest (uic) and hold the start for 1 us before the 2 us ramp: an operating point
* at -0.1 V stopped Newton at ss_cold in the npn13G2 self-heating network.
.include ../cells/paitra.spice
.include fixtures.spice
.param supply_start=0

VSUPPLY supply_src 0 PWL(0 {supply_start} 1u {supply_start} 3u {vdd})
.include held_macro.spice

.control
set wr_singlescale
set wr_vecnames
save v(supply_src) v(xdut.vbg) v(vref) i(vsense)

* from 0 V
tran 1n 81u 0 50n uic
wrdata powerup_zero.dat v(supply_src) v(xdut.vbg) v(vref) i(vsense)
destroy all

* from -0.1 V
alterparam supply_start=-0.1
reset
save v(supply_src) v(xdut.vbg) v(vref) i(vsense)
tran 1n 81u 0 50n uic
wrdata powerup_below.dat v(supply_src) v(xdut.vbg) v(vref) i(vsense)
.endc
.end
