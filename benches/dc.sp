* dc: every output of the powered-up macro at its operating point, one mismatch sample a run
.include ../cells/paitra.spice
.include fixtures.spice
VSUPPLY supply_src 0 dc {vdd}
.include held_macro.spice
.include nodeset.spice

* The supply steps up over its last 20 mV from the static benches' nodesets. Each point is Newton
* from the one before, so the last is a settled operating point even where the first fell back to
* ngspice's transient operating point, which can leave the bandgap in any state. A power-up
* transient of 180 us read the same VREF within 1 uV at tt (nominal and eight samples), ss_cold
* and ff_hot, in about five times the time (2026-12-26).
.csparam supply_first={vdd-0.02}
.csparam supply_last={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(agnd) v(refp) v(refn) v(tout) v(xdut.vbg) i(vsense)
dc vsupply $&supply_first $&supply_last 0.01
wrdata dc.dat v(vref) v(xdut.vbg) i(vsense)
let last = length(v(vref)) - 1
let vref_mv = v(vref)[last] * 1000
let agnd_mv = v(agnd)[last] * 1000
let refp_mv = v(refp)[last] * 1000
let refn_mv = v(refn)[last] * 1000
let span_mv = (v(refp)[last] - v(refn)[last]) * 1000
let tout_mv = v(tout)[last] * 1000
let supply_ua = i(vsense)[last] * 1e6
print vref_mv
print agnd_mv
print refp_mv
print refn_mv
print span_mv
print tout_mv
print supply_ua
.endc
.end
