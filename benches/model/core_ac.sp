* model: the core with its next stages, supply to VBG and V09 at the corner's temperature
.include header.spice
.include cells.spice

VSUPPLY vdd 0 dc {vdd} ac 1
.include benches/model/core_block.spice

* The start-up makes zero current no DC solution, but Newton still needs guesses near the powered
* core: the model bench writes every node's value at the end of core_listing.sp's power-up.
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
