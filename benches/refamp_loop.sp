* refamp_loop: phase margin of the REFP (loop=0) or REFN (loop=1) buffer with tree and loads, from an ideal V09
.include ../cells/refamp.spice
.include ../cells/reftree.spice
.include fixtures.spice
.param rng=0 bias=1u loop=0 decap_side=80u

VSUPPLY supply_src 0 dc {vdd}
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

* ideal V09 and bias currents
V09 v09 0 dc 0.9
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

* both buffers with one loop opened by Tian's probe
.subckt buffers_open vdd vss v09 range refp refn ib_refp ib_refn loop=0 decap_side=80u
.if (loop == 0)
XREFP vdd vss v09 drive refp ib_refp refamp
VPROBE drive fb dc 0 ac 0
ITIAN vss fb dc 0 ac 0
VBACK back fb dc 0
XREFN vdd vss tapn refn refn ib_refn refamp
.else
XREFP vdd vss v09 fb refp ib_refp refamp
XREFN vdd vss tapn drive refn ib_refn refamp
VPROBE drive refn dc 0 ac 0
ITIAN vss refn dc 0 ac 0
VBACK back refn dc 0
.endif
XTREE vdd vss refp range fb tapn reftree
CWREFP refp vss 50f
CWFB fb vss 20f
CWTAPN tapn vss 20f
XCDREFP refp vss cap_cmim w={decap_side} l={decap_side}
XCDREFN refn vss cap_cmim w={decap_side} l={decap_side}
.ends
XDUT vdd_pin 0 v09 range refp refn ib_refp ib_refn buffers_open loop={loop} decap_side={decap_side}

.nodeset v(refp)={1.100+0.2*rng} v(refn)={0.700-0.2*rng} v(xdut.fb)=0.9 v(xdut.tapn)={0.700-0.2*rng}

.control
set loop_return = xdut.back
set loop_drive = xdut.drive
.endc
.include tian.spice
.end
