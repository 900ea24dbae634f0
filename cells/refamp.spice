* reference buffer, two-stage Miller amplifier with class-AB output
.subckt refamp VDD VSS INP INN OUT IB

* bias input, 1 uA
* Every PMOS source copies 1u/2u fingers of the bias diode, so the ratios hold at narrow width.
XMB IB IB VDD VDD sg13_hv_pmos w=2u l=2u ng=2

* input stage, 5 uA tail
* W/L of 4 puts the pair in moderate inversion, so the Miller slew rate per unit of loop
* bandwidth is about twice that of a weak-inversion pair.
XMT tail IB VDD VDD sg13_hv_pmos w=10u l=2u ng=10
XMP1 mirror INN tail tail sg13_hv_pmos w=8u l=2u ng=2
XMP2 first INP tail tail sg13_hv_pmos w=8u l=2u ng=2

* mirror load, 5:7
* The class-AB control returns its 1 uA into the first-stage node, so the output side of the
* mirror sinks 3.5 uA against 2.5 uA. That current and the tail come from the same diode at
* similar VDS, which keeps the systematic offset below a millivolt.
XMN1 mirror mirror VSS VSS sg13_hv_nmos w=5u l=2u ng=5
XMN2 first mirror VSS VSS sg13_hv_nmos w=7u l=2u ng=7

* class-AB bias stacks, 0.5 uA each
* Each stack copies one finger of an output device in series with a copy of the floating
* device, so the translinear loop sets 16 times the stack current in either output device.
* The floating devices see 2 V more VDS than their copies, which lifts that to about 10 uA.
XMSN vbn IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XMNS2 vbn vbn nref VSS sg13_hv_nmos w=1u l=1u ng=1
XMNS1 nref nref VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMSS nsink IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XMNB nsink nsink VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMPS1 pref pref VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XMPS2 vbp vbp pref VDD sg13_hv_pmos w=3u l=1u ng=1
XMSP vbp nsink VSS VSS sg13_hv_nmos w=1u l=2u ng=1

* floating class-AB control, 1 uA
XMAB gate_p IB VDD VDD sg13_hv_pmos w=2u l=2u ng=2
XMFN gate_p vbn first VSS sg13_hv_nmos w=1u l=1u ng=1
XMFP first vbp gate_p VDD sg13_hv_pmos w=3u l=1u ng=1

* PMOS gate clamp
* The diode from VDD holds gate_p within about 1.1 V of VDD during the kick. Without it the
* floating control pulls gate_p to the first-stage node, and only its 1 uA brings it back.
XMCL VDD VDD gate_p VSS sg13_hv_nmos w=2u l=0.5u ng=1

* class-AB output, 10 uA quiescent
XMON OUT first VSS VSS sg13_hv_nmos w=16u l=0.5u ng=16
XMOP OUT gate_p VDD VDD sg13_hv_pmos w=48u l=0.5u ng=16

* Miller compensation, 0.29 pF
XRZ first comp VSS rppd w=1u l=60u
XCC comp OUT cap_cmim w=14u l=14u
.ends refamp
