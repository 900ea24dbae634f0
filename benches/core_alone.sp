* core_alone: the core with its load in the macro, VBG after a supply ramp from 0 V
.include ../cells/core.spice
.include ../cells/divider.spice
.include ../cells/bias.spice

VSUPPLY vdd 0 PWL(0 0 1u 0 5u {vdd})
XCORE vdd 0 vbg vbg vptat iref core
XDIVIDER vbg v09 0 divider

* VBG decap, 20 pF, and the gate of the VREF follower
XCVBG1 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG2 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG3 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG4 vbg 0 cap_cmim w=57.7u l=57.7u
CFOLLOWER vbg 0 50f

* IREF into the bias block's diode; its mirror outputs draw from the supply
XBIAS vdd 0 iref ib_agnd ib_vref ib_refp ib_refn ib_temp bias
VAGND vdd ib_agnd 0
VVREF vdd ib_vref 0
VREFP vdd ib_refp 0
VREFN vdd ib_refn 0
VTEMP vdd ib_temp 0

* The first step is kept at 1 ns, because the npn13G2 self-heating network can stall the first
* microsecond of a ramp at best-case hbt and 125 C.
.tran 1n 200u 0 200n
.control
save v(vbg) v(vptat) i(vsupply)
run
meas tran vbg_v avg v(vbg) from=190u to=200u
meas tran vptat_v avg v(vptat) from=190u to=200u
meas tran supply_a avg i(vsupply) from=190u to=200u
let vbg_mv = vbg_v * 1000
let vptat_mv = vptat_v * 1000
let supply_ua = -supply_a * 1e6
echo "vbg_mv = $&vbg_mv"
echo "vptat_mv = $&vptat_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
