* refamp_noise: REFP, REFN and the span from 1 Hz to 100 MHz, buffers and tree from an ideal V09
.include ../cells/refamp.spice
.include ../cells/reftree.spice
.include fixtures.spice
.param rng=0 bias=1.3u decap_side=80u

* The bias block's PTAT currents are about 1.3 of typical at 125 C.

VSUPPLY supply_src 0 dc {vdd}
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

* ideal V09 and bias currents
V09 v09 0 dc 0.9 ac 1
IREFP ib_refp 0 dc {bias}
IREFN ib_refn 0 dc {bias}

* loads as the static macro benches hold them, switches closed
VPHI1 phi1_ideal 0 {vdd}
VPHI2 phi2_ideal 0 0
XI1 phi1_ideal phi1_gate_b supply_src 0 hv_inverter
XI2 phi1_gate_b phi1_gate supply_src 0 hv_inverter
XD2 phi2_ideal phi2_gate supply_src 0 logic_driver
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
op
print v(refp) v(refn) v(fb) v(tapn) i(vsense)
noise v(refp,refn) v09 dec 20 1 100meg 1
setplot noise1
wrdata refamp_noise_span.dat onoise_spectrum
setplot noise2
let span_uv = onoise_total * 1e6
print span_uv
print all > contributors_span.txt
noise v(refp) v09 dec 20 1 100meg
setplot noise3
wrdata refamp_noise_refp.dat onoise_spectrum
setplot noise4
let refp_uv = onoise_total * 1e6
print refp_uv
noise v(refn) v09 dec 20 1 100meg
setplot noise5
wrdata refamp_noise_refn.dat onoise_spectrum
setplot noise6
let refn_uv = onoise_total * 1e6
print refn_uv
.endc
.end
