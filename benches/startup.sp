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
save v(vref) v(xdut.xblocks.xcore.collector1) v(xdut.xblocks.xcore.collector2) v(xdut.xblocks.vptat) v(xdut.xblocks.xcore.emitter2)
run
let vce_q1 = v(xdut.xblocks.xcore.collector1) - v(xdut.xblocks.vptat)
let vce_q2 = v(xdut.xblocks.xcore.collector2) - v(xdut.xblocks.xcore.emitter2)
wrdata startup.dat v(vref) vce_q1 vce_q2
.endc
.end
