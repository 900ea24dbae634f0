* model: the REFP refamp with its tree, V09 to REFP and its own supply rejection, both ranges
.include header.spice
.include cells.spice
.include corner.spice

.param rng=0 v09_ac=1 supply_ac=0
VSUPPLY vdd 0 dc {vdd} ac {supply_ac}
VV09 v09 0 dc 0.896 ac {v09_ac}
VRANGE range 0 dc {rng*vdd}
XREFP vdd 0 v09 fb refp ib refamp
XTREE vdd 0 refp range fb tapn reftree
XREFN vdd 0 tapn refn refn ib_refn refamp

* IREF from the bias block is PTAT, 1 uA at 27 C
IBIAS ib 0 dc {1u*(corner_temp+273.15)/300.15}
IBIASN ib_refn 0 dc {1u*(corner_temp+273.15)/300.15}

.nodeset v(refp)={1.100+0.2*rng} v(fb)=0.896 v(tapn)={0.700-0.2*rng}

.control
set wr_singlescale
set wr_vecnames
foreach range 0 1
  alterparam rng=$range
  alterparam v09_ac=1
  alterparam supply_ac=0
  reset
  ac dec 20 100 10meg
  wrdata refp_gain_$range v(refp)
  destroy all
  alterparam v09_ac=0
  alterparam supply_ac=1
  reset
  ac dec 20 100 10meg
  wrdata refp_supply_$range v(refp)
  destroy all
end
.endc
.end
