* model: the core with its next stages powered up from 0 V, every node at the end, for the
* model bench's operating-point guesses of core_ac.sp and core_noise.sp
.include header.spice
.include cells.spice

VSUPPLY vdd 0 dc {vdd} PWL(0 0 1u 0 21u {vdd})
XCORE vdd 0 vbg vbg vptat iref core
XBIAS vdd 0 iref vdd vdd vdd vdd vdd bias
XDIVIDER vbg v09 0 divider

* VBG decap, as in the macro
XCVBG1 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG2 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG3 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG4 vbg 0 cap_cmim w=57.7u l=57.7u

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
