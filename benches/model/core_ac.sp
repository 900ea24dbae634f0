* model: the core with its next stages, supply to VBG and V09 at the corner's temperature
.include header.spice
.include cells.spice

VSUPPLY vdd 0 dc {vdd} ac 1
XCORE vdd 0 vbg vbg vptat iref core
XBIAS vdd 0 iref vdd vdd vdd vdd vdd bias
XDIVIDER vbg v09 0 divider

* VBG decap, as in the macro
XCVBG1 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG2 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG3 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG4 vbg 0 cap_cmim w=57.7u l=57.7u

* The start-up makes zero current no DC solution, but Newton still needs a guess near the powered
* core: the model bench writes one from the error model's solution and the loads' block run.
.include core_nodeset.spice

.control
set wr_singlescale
set wr_vecnames
op
echo "vbg" > core_op.dat
echo "$&v(vbg)" >> core_op.dat
ac dec 20 100 10meg
wrdata core_psrr v(vbg) v(v09)
.endc
.end
