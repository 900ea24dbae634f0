* model: the core with its next stages powered up from 0 V, every node at the end, for the
* model bench's operating-point guesses of core_ac.sp and core_noise.sp
.include header.spice
.include cells.spice

VSUPPLY vdd 0 dc {vdd} PWL(0 0 1u 0 21u {vdd})
.include benches/model/core_block.spice

.control
set wr_singlescale
set wr_vecnames
foreach temperature -40 27 125
  option temp=$temperature
  tran 1n 150u 149u 100n
  wrdata core_listing_$temperature all
  destroy all
end
.endc
.end
