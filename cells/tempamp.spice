* temperature amplifier, two-stage Miller with class-AB output, TOUT = G x VPTAT
.subckt tempamp VDD VSS VPTAT TOUT SENSE IB

* bias input, 1 uA
* Every PMOS source copies 1u/2u fingers of the bias diode.
XPBIAS IB IB VDD VDD sg13_hv_pmos w=2u l=2u ng=2

* input stage, 1 uA tail
XPTAIL tail IB VDD VDD sg13_hv_pmos w=2u l=2u ng=2
XPFB mirror feedback tail tail sg13_hv_pmos w=20u l=1u ng=2
XPIN stage1 VPTAT tail tail sg13_hv_pmos w=20u l=1u ng=2

* mirror load, 1:3
* The class-AB control returns its 1 uA into stage1, so the output side sinks 1.5 uA against 0.5 uA.
XNMIR mirror mirror VSS VSS sg13_hv_nmos w=1u l=2u
XNOUT stage1 mirror VSS VSS sg13_hv_nmos w=3u l=2u ng=3

* class-AB bias stacks, 0.5 uA each
* Each stack is one finger of an output device under a copy of the floating device, so the
* translinear loop sets the output devices to 6 times the stack current, about 4 uA with the
* larger VDS of the floating devices.
XPSN vbn IB VDD VDD sg13_hv_pmos w=1u l=2u
XNSTACK2 vbn vbn nref VSS sg13_hv_nmos w=1u l=1u
XNSTACK1 nref nref VSS VSS sg13_hv_nmos w=1u l=0.5u
XPSS nsink IB VDD VDD sg13_hv_pmos w=1u l=2u
XNSINK nsink nsink VSS VSS sg13_hv_nmos w=1u l=2u
XPSTACK1 pref pref VDD VDD sg13_hv_pmos w=3u l=0.5u
XPSTACK2 vbp vbp pref VDD sg13_hv_pmos w=3u l=1u
XNSP vbp nsink VSS VSS sg13_hv_nmos w=1u l=2u

* floating class-AB control, 1 uA
XPAB gate_p IB VDD VDD sg13_hv_pmos w=2u l=2u ng=2
XNFLOAT gate_p vbn stage1 VSS sg13_hv_nmos w=1u l=1u
XPFLOAT stage1 vbp gate_p VDD sg13_hv_pmos w=3u l=1u

* PMOS gate clamp
* A kick pulls stage1 down and the floating control takes gate_p with it. The diode holds gate_p
* within about 1.1 V of VDD, so the pull-up is not left far on once TOUT has recovered.
XNCLAMP VDD VDD gate_p VSS sg13_hv_nmos w=2u l=0.5u

* class-AB output, 4 uA quiescent
* The pull-up sources about 100 uA during a kick, so TOUT is back before the switch opens even with
* 4 pF sampled at ss_cold. The class-A pull-up of 6 uA there could not return 3 pC in one phase.
XNDRIVE TOUT stage1 VSS VSS sg13_hv_nmos w=6u l=0.5u ng=6
XPDRIVE TOUT gate_p VDD VDD sg13_hv_pmos w=18u l=0.5u ng=6

* Miller compensation
XCC TOUT miller cap_cmim w=16u l=16u
XRZ miller stage1 VSS rppd w=0.5u l=100u

* gain network from SENSE, which the macro joins to TOUT, G = 2.248 at 27 C
* About a seventh of RF is rhigh, so G falls by about 200 ppm/K and takes out most of VPTAT's
* bow below 95 C, the TC of the pair's nf (tnf). rhigh spreads 25% over the corners
* against 10% for rppd, which moves G by +1.2% at ss_cold and -1.5% at ff_hot, so G sits 0.4%
* above the nominal law to centre TOUT's error between them.
* The feedforward cap cancels the pole of the 440 kohm tap with the pair and
* the poly's own capacitance, which cost about 30 degrees of margin.
XCFF SENSE feedback cap_cmim w=16u l=16u
XRF1 SENSE top1 VSS rppd w=0.5u l=185.9u
XRF2 top1 top2 VSS rppd w=0.5u l=185.9u
XRF3 top2 top3 VSS rppd w=0.5u l=185.9u
XRF4 top3 top4 VSS rppd w=0.5u l=185.9u
XRF5 top4 top5 VSS rppd w=0.5u l=185.9u
XRF6 top5 top6 VSS rppd w=0.5u l=185.9u
XRF7 top6 top7 VSS rppd w=0.5u l=185.9u
XRF8 top7 top8 VSS rppd w=0.5u l=185.9u
XRF9 top8 top9 VSS rppd w=0.5u l=185.9u
XRHIGH top9 feedback VSS rhigh w=0.5u l=48u
XRG1 feedback bottom1 VSS rppd w=0.5u l=198.1u
XRG2 bottom1 bottom2 VSS rppd w=0.5u l=198.1u
XRG3 bottom2 bottom3 VSS rppd w=0.5u l=198.1u
XRG4 bottom3 bottom4 VSS rppd w=0.5u l=198.1u
XRG5 bottom4 bottom5 VSS rppd w=0.5u l=198.1u
XRG6 bottom5 bottom6 VSS rppd w=0.5u l=198.1u
XRG7 bottom6 bottom7 VSS rppd w=0.5u l=198.1u
XRG8 bottom7 VSS VSS rppd w=0.5u l=198.1u

.ends tempamp
