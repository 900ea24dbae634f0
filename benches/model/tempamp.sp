* model: the temperature amplifier, TOUT against VPTAT at each temperature
.include header.spice
.include cells.spice

VDD vdd 0 {vdd}
VPTAT vptat 0 0.4
XTEMP vdd 0 vptat tout tout ib tempamp

* IREF from the bias block, PTAT, about 1 uA at 27 C
IBIAS ib 0 dc 1u

.control
set wr_singlescale
set wr_vecnames
foreach temperature -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$temperature
  let bias = 1e-6 * ($temperature + 273.15) / 300.15
  alter ibias dc = bias
  dc vptat 0.25 0.65 5m
  wrdata tempamp_$temperature v(tout)
  destroy all
end
.endc
.end
