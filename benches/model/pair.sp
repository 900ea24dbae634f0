* model: one npn13G2 unit of the Brokaw pair, its terminal currents against VBE
.include header.spice

* The cascodes hold both collectors 0.2 V above the bases.
.param collector_base=0.2
VBASE drive 0 0.7
VIB drive base 0
VCOLLECTOR collector drive {collector_base}
VEMITTER emitter 0 0
XQ collector base emitter 0 npn13G2

.control
set wr_singlescale
set wr_vecnames
foreach temperature -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$temperature
  * The window follows VBE down with temperature and is swept from the top. Swept upward from
  * near zero current, the self-heating network stopped it at hbt wcs.
  let low = 0.50 - 2.1m * ($temperature - 27)
  let high = low + 0.5
  dc vbase $&high $&low -0.5m
  let ic = -i(vcollector)
  let ib = i(vib)
  let ie = i(vemitter)
  wrdata pair_$temperature ic ib ie
  destroy all
end
.endc
.end
