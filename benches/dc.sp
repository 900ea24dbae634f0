* dc: operating point of the macro, one mismatch sample a run
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
XDUT vdd_pin 0 range vref agnd refp refn tout paitra
.include alive.spice
.control
op
let vref_mv = v(vref) * 1000
let supply_ua = i(vsense) * 1e6
print vref_mv
print supply_ua
.endc
.end
