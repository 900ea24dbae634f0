* model: the macro's VREF, VBG, VPTAT and TOUT against temperature, DC sweeps as in the tc bench
* Run in the sign-off run folder, which holds header.spice, cells.spice and macro_top.spice.
.include header.spice
.include cells.spice
.include macro_top.spice
.include benches/fixtures.spice

VSUPPLY supply_src 0 dc {vdd}
.include benches/held_macro.spice
.include benches/nodeset.spice

* Each sweep's first point may be ngspice's transient operating point, so the model bench drops it
* and holds the two sweeps to one VREF at 25 C.
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(tout) v(xdut.vbg) v(xdut.xblocks.vptat) i(vsense)
dc temp 30 -40 -5
wrdata macro_cold.dat v(vref) v(tout) v(xdut.vbg) v(xdut.xblocks.vptat) i(vsense)
dc temp 20 125 5
wrdata macro_hot.dat v(vref) v(tout) v(xdut.vbg) v(xdut.xblocks.vptat) i(vsense)
.endc
.end
