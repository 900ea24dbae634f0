* dc: every output of the powered-up macro, one mismatch sample a run
* The operating point comes from a power-up transient: Newton from the nodesets found none in some
* mismatch samples at ngspice's default gmin, where the start-up always settles.
.include ../cells/paitra.spice
.include fixtures.spice

* The supply ramps in 20 us: with a 1 us ramp one mismatch sample of 200 stopped at 1.76 us with
* NaN in an npn13G2's temperature limiter. Steps of up to 300 ns read VREF as 100 ns did, to the
* microvolt, at tt in the nominal sample and eight others (2026-12-26).
VSUPPLY supply_src 0 PWL(0 0 1u 0 21u {vdd})
.include held_macro.spice

.control
save v(vref) v(agnd) v(refp) v(refn) v(tout) v(xdut.vbg) i(vsense)
tran 1n 180u 0 300n
meas tran vref_early find v(vref) at=170u
meas tran vref_late find v(vref) at=180u
meas tran vbg_v find v(xdut.vbg) at=180u
meas tran supply_a find i(vsense) at=180u
meas tran agnd_v find v(agnd) at=180u
meas tran refp_v find v(refp) at=180u
meas tran refn_v find v(refn) at=180u
meas tran tout_v find v(tout) at=180u
let vref_mv = vref_late * 1000
let agnd_mv = agnd_v * 1000
let refp_mv = refp_v * 1000
let refn_mv = refn_v * 1000
let span_mv = (refp_v - refn_v) * 1000
let tout_mv = tout_v * 1000
let supply_ua = supply_a * 1e6
print vref_mv
print agnd_mv
print refp_mv
print refn_mv
print span_mv
print tout_mv
print supply_ua
echo "vbg_v supply_ua" > alive.dat
echo "$&vbg_v $&supply_ua" >> alive.dat
echo "vref_early vref_late" > dc.dat
echo "$&vref_early $&vref_late" >> dc.dat
.endc
.end
