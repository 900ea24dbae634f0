* reference buffer, two-stage Miller amplifier with class-AB output and a low-noise first stage
.subckt refamp VDD VSS INP INN OUT IB

* bias input, 1 uA
XMB IB IB VDD VDD sg13_hv_pmos w=2u l=2u ng=2
XCIB IB VDD cap_cmim w=25u l=25u

* input stage, 8 uA tail
* The pair runs near weak inversion for the most gm per microampere, because the loop's noise
* to 100 MHz scales with the pair's density times the crossover.
XMT tail IB VDD VDD sg13_hv_pmos w=16u l=2u ng=16
XMP1 mirror INN tail tail sg13_hv_pmos w=100u l=1u ng=10
XMP2 first INP tail tail sg13_hv_pmos w=100u l=1u ng=10

* mirror load, 1:1
* W/L of 4 keeps the mirror's VGS low enough for REFN's 0.5 V input at 125 C. At 4u/8u the pair
* lost its headroom there and REFN latched at ground.
XMN1 mirror mirror VSS VSS sg13_hv_nmos w=16u l=4u ng=2
XMN2 first mirror VSS VSS sg13_hv_nmos w=16u l=4u ng=2

* control current and its twin
XMAB gate_p IB VDD VDD sg13_hv_pmos w=4u l=4u ng=2
XMAB2 mirror IB VDD VDD sg13_hv_pmos w=4u l=4u ng=2

* class-AB bias stacks, 0.5 uA each
XMSN vbn IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XMNS2 vbn vbn nref VSS sg13_hv_nmos w=1u l=1u ng=1
XMNS1 nref nref VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMSS nsink IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XMNB nsink nsink VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMPS1 pref pref VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
XMPS2 vbp vbp pref VDD sg13_hv_pmos w=3u l=1u ng=1
XMSP vbp nsink VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XCBN vbn VSS cap_cmim w=30u l=30u
XCBP vbp VDD cap_cmim w=30u l=30u

* floating class-AB control
XMFN gate_p vbn first VSS sg13_hv_nmos w=1u l=1u ng=1
XMFP first vbp gate_p VDD sg13_hv_pmos w=3u l=1u ng=1

* PMOS gate clamps
* The NMOS diode holds gate_p within about 1.1 V of VDD through the kick. The weak PMOS diode adds
* a VDD-referred path that damps gate_p after the kick, so no Miller cap is needed on gate_p: one
* from gate_p to the output made the output PMOS follow every supply step and cost 25 dB of REFP's
* rejection at 1 MHz. It carries about 0.1 uA at rest, which moves REFP and REFN by under 1 mV.
XMCL VDD VDD gate_p VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMCLP gate_p gate_p VDD VDD sg13_hv_pmos w=1u l=2u ng=1

* class-AB output
XMON OUT first VSS VSS sg13_hv_nmos w=16u l=0.5u ng=16
XMOP OUT gate_p VDD VDD sg13_hv_pmos w=48u l=0.5u ng=16

* Miller compensation, 1.94 pF
* The loop crosses at 4 to 8 MHz over the corners, no wider than the settling needs, because the
* span's noise to 100 MHz goes as the pair's density times the crossover.
XRZ first comp VSS rppd w=1u l=80u
XCC comp OUT cap_cmim w=36u l=36u
.ends refamp
