* Powered-up check: ngspice falls back to a transient operating point when Newton fails, and a
* short one can leave the bandgap off. The post script refuses a run whose VBG or supply current
* shows that.
.control
op
let vbg_v = v(xdut.vbg)
let supply_ua = i(vsense) * 1e6
echo "vbg_v supply_ua" > alive.dat
echo "$&vbg_v $&supply_ua" >> alive.dat
.endc
