* listing: the static benches' macro powered up from 0 V, every node at the end, for tools/nodeset.py
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
XDUT vdd_pin 0 range vref agnd refp refn tout paitra

.control
set wr_singlescale
set wr_vecnames
tran 1n 200u 199u 100n
wrdata listing.dat all
let vref_mv = v(vref)[length(time) - 1] * 1000
print vref_mv
.endc
.end
