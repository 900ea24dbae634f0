* model: the core with its next stages, the noise density at VBG at 125 C to 100 MHz
.include header.spice
.include cells.spice

VSUPPLY vdd 0 dc {vdd} ac 1
.include benches/model/core_block.spice

* The start-up makes zero current no DC solution, but Newton still needs guesses near the powered
* core: the model bench writes every node's value at the end of core_listing.sp's power-up.
.include core_noise_nodeset.spice

* At 125 C Newton fails from those guesses and gmin stepping finds the operating point, in half the
* time without the failed first attempt.
.option noopiter

.control
set wr_singlescale
set wr_vecnames
option temp=125
op
echo "vbg v09" > core_noise_op.dat
echo "$&v(vbg) $&v(v09)" >> core_noise_op.dat
noise v(vbg) vsupply dec 20 1 100meg
setplot noise1
wrdata core_noise onoise_spectrum
.endc
.end
