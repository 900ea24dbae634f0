* startup_trip: the start-up's trip against the operating VBG, on two copies of the core
* XLOOP is the core in its loop, powered up, for the operating VBG. XFORCED has VBG and VSENSE
* both driven, so its pair, cascodes and start-up see exactly what they would at that VBG in the
* loop. VBG rises slowly from 0.3 V, and the trip is where startup_gate falls through half the
* supply, that is, where the copy of Q1's current overcomes the leak. Rising, startup_gate lags
* the ramp, so the trip reads late and the margin low. The branch current scales with VPTAT, so
* VPTAT at the trip over VPTAT in the loop is the trip's share of the operating current.
.include ../cells/core.spice
.include ../cells/divider.spice
.include ../cells/bias.spice

* IREF into a bias diode, every mirror output to the supply
.subckt core_bias vdd iref
XBIAS vdd 0 iref ib_agnd ib_vref ib_refp ib_refn ib_temp bias
VAGND vdd ib_agnd 0
VVREF vdd ib_vref 0
VREFP vdd ib_refp 0
VREFN vdd ib_refn 0
VTEMP vdd ib_temp 0
.ends

* VBG's loads in the macro: divider, decap, the follower's gate
.subckt core_load vbg
XDIVIDER vbg v09 0 divider
XCVBG1 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG2 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG3 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG4 vbg 0 cap_cmim w=57.7u l=57.7u
CFOLLOWER vbg 0 50f
.ends

VSUPPLY vdd 0 PWL(0 0 1u 0 21u {vdd})

* the core in its loop
XLOOP vdd 0 vbg_loop vbg_loop vptat_loop iref_loop core
XLOADLOOP vbg_loop core_load
XBIASLOOP vdd iref_loop core_bias

* the core at a forced VBG
VFORCE vbg_forced 0 PWL(0 0.3 150u 0.3 650u 1.4)
XFORCED vdd 0 vbg_forced vbg_forced vptat_forced iref_forced core
XBIASFORCED vdd iref_forced core_bias

.control
save v(vdd) v(vbg_loop) v(vptat_loop) v(vbg_forced) v(vptat_forced) v(xforced.startup_gate) v(xloop.startup_gate)
tran 1n 650u 0 200n
let half = v(vdd)[length(time) - 1] / 2
meas tran vbg_op_v avg v(vbg_loop) from=640u to=650u
meas tran vbg_early_v avg v(vbg_loop) from=600u to=610u
meas tran vptat_op_v avg v(vptat_loop) from=640u to=650u
meas tran gate_op_v max v(xloop.startup_gate) from=400u to=650u
meas tran trip_v find v(vbg_forced) when v(xforced.startup_gate)=$&half fall=last
meas tran vptat_trip_v find v(vptat_forced) when v(xforced.startup_gate)=$&half fall=last
let margin_mv = (vbg_op_v - trip_v) * 1000
let trip_share = vptat_trip_v / vptat_op_v
let drift_uv = abs(vbg_op_v - vbg_early_v) * 1e6
let vbg_op_mv = vbg_op_v * 1000
let trip_mv = trip_v * 1000
echo "margin_mv = $&margin_mv"
echo "trip_share = $&trip_share"
echo "vbg_op_mv = $&vbg_op_mv"
echo "trip_mv = $&trip_mv"
echo "gate_op_v = $&gate_op_v"
echo "drift_uv = $&drift_uv"
.endc
.end
