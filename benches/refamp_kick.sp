* refamp_kick: REFP and REFN buffers with their tree and sampled loads, from an ideal V09
.include ../cells/refamp.spice
.include ../cells/reftree.spice
.include fixtures.spice
.param rng=1 bias=1u decap_side=80u

* The bias block's PTAT currents are 0.71 of typical at ss_cold, so run that corner with bias=0.71u.

VSUPPLY supply_src 0 dc {vdd}
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

* V09 and bias currents
V09 v09 0 dc 0.9
IREFP ib_refp 0 dc {bias}
IREFN ib_refn 0 dc {bias}

XCLOCKS phi1_gate phi1_gate_b phi2_gate supply_src 0 sampling_clocks start=2u
VRANGE range_ideal 0 dc {rng*vdd}
XRANGE range_ideal range supply_src 0 logic_driver
XLREFP refp phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_load
XLREFN refn phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_load

XREFP vdd_pin 0 v09 fb refp ib_refp refamp
XTREE vdd_pin 0 refp range fb tapn reftree
XREFN vdd_pin 0 tapn refn refn ib_refn refamp

* routing as in the macro
CWREFP refp 0 50f
CWFB fb 0 20f
CWTAPN tapn 0 20f

* output decaps as in the macro
XCDREFP refp 0 cap_cmim w={decap_side} l={decap_side}
XCDREFN refn 0 cap_cmim w={decap_side} l={decap_side}

.nodeset v(refp)={1.100+0.2*rng} v(refn)={0.700-0.2*rng} v(fb)=0.9 v(tapn)={0.700-0.2*rng}

.control
set wr_singlescale
set wr_vecnames
save v(phi1_gate) v(phi1_gate_b) v(refp) v(refn) v(tapn) v(fb) i(vsense) v(xrefp.first) v(xrefp.gate_p) v(xrefn.first) v(xrefn.gate_p) v(xrefp.comp)
tran 0.5n 8u 0 5n
wrdata refamp_kick.dat v(phi1_gate) v(phi1_gate_b) v(refp) v(refn) v(tapn) i(vsense) v(xrefp.first) v(xrefp.gate_p) v(xrefn.first) v(xrefn.gate_p) v(fb)
.endc
.end
