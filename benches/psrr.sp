* psrr: REFP against the VDD pin, AC from the supply source
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
.include nodeset.spice
XDUT vdd_pin 0 range vref agnd refp refn tout paitra
.include alive.spice
.control
set wr_singlescale
set wr_vecnames
alter @vsupply[acmag]=1
save v(refp) v(vdd_pin)
ac dec 20 100 10meg
wrdata psrr.dat v(refp) v(vdd_pin)
.endc
.end
