* tc: VREF against temperature, swept down from 125 C to -40 C (the cold operating point converges only from a warm one)
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
.control
set wr_singlescale
set wr_vecnames
save v(vref)
dc temp 125 -40 -5
wrdata tc.dat v(vref)
.endc
.end
