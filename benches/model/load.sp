* model: one degenerated diode load of the Brokaw cell, its VSG against the branch current
.include header.spice

VDD vdd 0 {vdd}
XRload vdd source 0 rppd w=1u l=308u
XMload sense sense source vdd sg13_hv_pmos w=20u l=10u ng=4
IBRANCH sense 0 dc 2.5u

.control
set wr_singlescale
set wr_vecnames
foreach temperature -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$temperature
  dc ibranch 0.5u 6u 0.01u
  let drop = v(vdd) - v(sense)
  let degeneration = v(vdd) - v(source)
  wrdata load_$temperature drop degeneration
  destroy all
end
.endc
.end
