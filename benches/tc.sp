* tc: VREF against temperature, DC sweeps from near 25 C out to -40 C and to 125 C
.include ../cells/paitra.spice
.include fixtures.spice
VSUPPLY supply_src 0 dc {vdd}
.include held_macro.spice
.include nodeset.spice

* Each sweep starts from the static benches' nodesets and steps 5 C at a time, every point solved
* by Newton from the one before. ngspice falls back to a transient operating point when Newton
* fails at a sweep's first point, so the post script drops that point, refuses a point whose VBG or
* supply current is not the powered macro's, and holds the two sweeps to one VREF at 25 C.
* A power-up transient at each temperature read the same VREF within 30 uV, the sweeps' being the
* settled ones, in a sixth of the time.
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vbg) i(vsense)
dc temp 30 -40 -5
wrdata tc_cold.dat v(vref) v(xdut.vbg) i(vsense)
dc temp 20 125 5
wrdata tc_hot.dat v(vref) v(xdut.vbg) i(vsense)
.endc
.end
