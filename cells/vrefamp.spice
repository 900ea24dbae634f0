* VREF follower, two-stage Miller amplifier with class-AB output and a low-noise first stage
.subckt vrefamp VDD VSS INP INN OUT IB

* bias input, 0.5 uA
* The cap holds the diode's and the bias block's noise off the control source near the crossover.
XMB IB IB VDD VDD sg13_hv_pmos w=2u l=2u ng=2
XCIB IB VDD cap_cmim w=36.5u l=36.5u

* input stage, 4 uA tail
* The pair runs in weak inversion for the most gm per microampere (pair noise about 29 nV/rtHz at
* 125 C), and its 200 um2 a side keeps its share of the offset near 0.45 mV.
XMT tail IB VDD VDD sg13_hv_pmos w=16u l=2u ng=16
XMP1 mirror INN tail tail sg13_hv_pmos w=200u l=1u ng=20
XMP2 first INP tail tail sg13_hv_pmos w=200u l=1u ng=20

* mirror load, 1:1
* Long and narrow, so its gm is under a third of the pair's. At the refamp's 2 um length the
* mirror gave more noise and offset than the pair itself.
XMN1 mirror mirror VSS VSS sg13_hv_nmos w=8u l=16u ng=2
XMN2 first mirror VSS VSS sg13_hv_nmos w=8u l=16u ng=2

* control current and its twin
* The floating control returns its current into the first-stage node. A matched source puts the
* same current into the mirror diode, so the two cancel and the bias diode's own error and noise
* drop out of the offset.
XMAB gate_p IB VDD VDD sg13_hv_pmos w=8u l=8u ng=2
XMAB2 mirror IB VDD VDD sg13_hv_pmos w=8u l=8u ng=2

* class-AB bias stacks, 0.25 uA each
* The translinear devices are 1 um and longer, because their mismatch sets the quiescent current
* (supply sigma still about 1.6 uA at tt).
* Both gate lines carry a cap to their rail, because their noise reaches the output devices
* directly and the loop has no gain left to remove it near 1 MHz.
XMSN vbn IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XMNS2 vbn vbn nref VSS sg13_hv_nmos w=4u l=4u ng=1
XMNS1 nref nref VSS VSS sg13_hv_nmos w=6u l=1u ng=3
XMSS nsink IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XMNB nsink nsink VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMPS1 pref pref VDD VDD sg13_hv_pmos w=36u l=1u ng=3
XMPS2 vbp vbp pref VDD sg13_hv_pmos w=6u l=4u ng=1
XMSP vbp nsink VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XCBN vbn VSS cap_cmim w=50u l=50u
XCBP vbp VDD cap_cmim w=50u l=50u

* floating class-AB control
XMFN gate_p vbn first VSS sg13_hv_nmos w=4u l=4u ng=1
XMFP first vbp gate_p VDD sg13_hv_pmos w=6u l=4u ng=1

* PMOS gate clamp
XMCL VDD VDD gate_p VSS sg13_hv_nmos w=2u l=0.5u ng=1

* class-AB output
* About 8.5 uA at tt. The width keeps both devices near weak inversion, so their gm puts the
* output pole near 1.1 MHz on the 55 pF decap.
XMON OUT first VSS VSS sg13_hv_nmos w=54u l=0.5u ng=54
XMOP OUT gate_p VDD VDD sg13_hv_pmos w=216u l=0.5u ng=54

* Miller compensation, 12 pF
* 20 kohm sets the zero near the output pole, which holds the margin above 80 degrees and
* returns VREF from the sampling kick without overshoot at the switch opening.
XRZ first comp VSS rppd w=1u l=76u
XCC comp OUT cap_cmim w=89.4u l=89.4u
.ends vrefamp
