* startup: supply ramp over tramp with the sampling clock held, VREF settling and npn13G2 VCE
.include ../cells/paitra.spice
.include fixtures.spice
.param tramp=1u

VSUPPLY supply_src 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
.include held_macro.spice

.tran 1n {tramp+101u} 0 50n
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.xcore.collector1) v(xdut.xcore.collector2) v(xdut.vptat) v(xdut.xcore.emitter2)
run
let vce_q1 = v(xdut.xcore.collector1) - v(xdut.vptat)
let vce_q2 = v(xdut.xcore.collector2) - v(xdut.xcore.emitter2)
wrdata startup.dat v(vref) vce_q1 vce_q2
.endc
.end
